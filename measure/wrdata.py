# ngspice wrdata reader

import math
from pathlib import Path

import numpy as np


class InputError(Exception):
    """A missing, garbled or implausible input."""


def load(path, names):
    """Read a wrdata file of the vectors `names`, in that order, as {name: array} plus "scale".

    ngspice writes a scale column before every vector (t v1 t v2 ...); the scale columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise InputError(f"{path}:{number}: {len(words)} columns, expected {2 * len(names)} for {', '.join(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise InputError(f"{path}: NaN or infinite values")
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0):
            raise InputError(f"{path}: scale column {column + 1} differs from column 1")
    if np.any(np.diff(scale) < 0):
        raise InputError(f"{path}: the scale runs backwards")
    data = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    data["scale"] = scale
    return data


def crossings(time, wave, level, rising=None):
    """Times at which the wave crosses the level (rising, falling or either), linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def supply(data, name, path):
    """The supply column as one plausible voltage."""
    column = data[name]
    level = float(np.median(column))
    if not 0.3 < level < 5 or np.ptp(column) > 1e-3 * level:
        raise InputError(f"{path}: {name} is not a steady supply ({column.min():.4g} to {column.max():.4g} V)")
    return level


def positive(value, name):
    """A command-line quantity that must be a finite positive number."""
    if not (math.isfinite(value) and value > 0):
        raise InputError(f"{name} must be positive, got {value}")
    return value


def settled_high(wave, vdd):
    """The level a clock-like wave settles at when high: the median of its samples above vdd/2.

    A median ignores the brief coupling spikes at its neighbours' edges, which a peak would report.
    """
    high = wave[wave > vdd / 2]
    if high.size == 0:
        raise InputError(f"the wave never rises above vdd/2 = {vdd / 2} V")
    return float(np.median(high))


def check_high(wave, vdd, name):
    """Fail unless the wave settles high within 10 % of vdd, so a wrong --vdd is caught."""
    high = settled_high(wave, vdd)
    if not 0.9 * vdd < high < 1.1 * vdd:
        raise InputError(f"{name} settles high at {high:.3f} V, not near vdd = {vdd} V")


def add_timing_arguments(parser):
    """The clock period (--per or --fclk) and supply (--vdd) arguments of the macro measurements."""
    period = parser.add_mutually_exclusive_group(required=True)
    period.add_argument("--per", type=float, help="clock period, s")
    period.add_argument("--fclk", type=float, help="clock frequency, Hz")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")


def timing_arguments(args):
    """(period, vdd) from the parsed arguments, both checked positive."""
    per = positive(args.per if args.per is not None else 1 / positive(args.fclk, "--fclk"), "--per")
    return per, positive(args.vdd, "--vdd")
