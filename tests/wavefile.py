# Piecewise-linear test waveforms written as ngspice wrdata files

import numpy as np


def write_waves(path, signals, names):
    """A wrdata file (t v1 t v2 ...) of piecewise-linear signals given as [(time, volts), ...]."""
    time = np.unique(np.concatenate([[point[0] for point in signals[name]] for name in names]))
    columns = []
    for name in names:
        points = np.array(signals[name])
        columns += [time, np.interp(time, points[:, 0], points[:, 1])]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
