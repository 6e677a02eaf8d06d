# The cell's pass gates' threshold voltage, from a DC sweep of their gate

import numpy as np

from wrdata import InputError, crossings, load, supply

# v(vdd), the gate voltage and the two drain currents, as benches/blocks/fall.sp writes them
COLUMNS = ["vdd", "gate", "id_rw", "id_w"]
# the hdcell pass gates (W, L in um), as in cells/hdcell.spice and benches/blocks/fall.sp
PASS_GATES = {"id_rw": ("PG_rw", 0.26, 0.16), "id_w": ("PG_w", 0.30, 0.13)}
# constant-current threshold: 100 nA per square at 50 mV drain to source
AMPS_PER_SQUARE = 100e-9


def check_sweep(data, path):
    """VDD, after checking that the gate rises steadily from 0 to VDD through the file."""
    vdd = supply(data, "vdd", path)
    gate = data["gate"]
    if np.any(np.diff(gate) <= 0):
        raise InputError(f"{path}: the gate does not rise steadily through the sweep")
    if abs(gate[0]) > 0.01 * vdd or abs(gate[-1] - vdd) > 0.01 * vdd:
        raise InputError(f"{path}: the gate runs from {gate[0]:.4g} to {gate[-1]:.4g} V, not from 0 to VDD = {vdd:.4g} V")
    return vdd


def threshold(data, column, path):
    """The gate voltage at which a pass gate carries 100 nA x W/L; it must cross that current once."""
    name, width, length = PASS_GATES[column]
    target = AMPS_PER_SQUARE * width / length
    current = data[column]
    if not (current[0] < target < current[-1]):
        raise InputError(f"{path}: {name} carries {current[0]:.4g} to {current[-1]:.4g} A, not through {target:.4g} A")
    found = crossings(data["gate"], current, target)
    if found.size != 1:
        raise InputError(f"{path}: {name}'s current crosses {target:.4g} A {found.size} times over the sweep, not once")
    return float(found[0])


def pass_gate_vtn(path):
    """(the lower Vtn, {column: Vtn}, VDD) from a wrdata file of COLUMNS."""
    data = load(path, COLUMNS)
    vdd = check_sweep(data, path)
    each = {column: threshold(data, column, path) for column in PASS_GATES}
    return min(each.values()), each, vdd
