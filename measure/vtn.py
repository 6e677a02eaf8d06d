# Replica detector trip point against Vtn

import argparse
import sys

import numpy as np

from wrdata import InputError, crossings, load, supply

COLUMNS = ["vdd", "replica", "high", "id_rw", "id_w"]
# the hdcell pass gates (W, L in um), as in cells/hdcell.spice and benches/blocks/detector.sp
PASS_GATES = {"id_rw": ("PG_rw", 0.26, 0.16), "id_w": ("PG_w", 0.30, 0.13)}
# constant-current threshold: 100 nA per square at 50 mV drain to source
AMPS_PER_SQUARE = 100e-9


def one_crossing(replica, wave, level, what, path):
    """The REPLICA voltage at which the wave crosses level; exactly one crossing is allowed."""
    found = crossings(replica, wave, level)
    if found.size != 1:
        raise InputError(f"{path}: {what} crosses {level:.4g} {found.size} times over the sweep, not once")
    return float(found[0])


def check_sweep(data, path):
    """VDD, after checking that REPLICA falls from VDD to 0 through the file."""
    vdd = supply(data, "vdd", path)
    replica = data["replica"]
    if np.any(np.diff(replica) >= 0):
        raise InputError(f"{path}: REPLICA does not fall steadily through the sweep")
    if abs(replica[0] - vdd) > 0.01 * vdd or abs(replica[-1]) > 0.01 * vdd:
        raise InputError(f"{path}: REPLICA runs from {replica[0]:.4g} to {replica[-1]:.4g} V, not from VDD = {vdd:.4g} V to 0")
    return vdd


def trip_point(data, vdd, path):
    """REPLICA where HIGH crosses VDD/2: HIGH must start high, end low and cross once."""
    high = data["high"]
    if not (high[0] > vdd / 2 > high[-1]):
        raise InputError(f"{path}: HIGH runs from {high[0]:.4g} to {high[-1]:.4g} V and does not fall through VDD/2 = {vdd / 2:.4g} V")
    return one_crossing(data["replica"], high, vdd / 2, "HIGH", path)


def threshold(data, column, path):
    """The gate voltage at which a pass gate carries 100 nA x W/L."""
    name, width, length = PASS_GATES[column]
    target = AMPS_PER_SQUARE * width / length
    current = data[column]
    if not (current[0] > target > current[-1]):
        raise InputError(f"{path}: {name} carries {current[0]:.4g} to {current[-1]:.4g} A, not through {target:.4g} A")
    return one_crossing(data["replica"], current, target, f"{name}'s current", path)


def figures(path):
    """trip_v, vtn_v and trip_margin_mv from the detector bench's wrdata file, with each gate's Vtn."""
    data = load(path, COLUMNS)
    vdd = check_sweep(data, path)
    trip = trip_point(data, vdd, path)
    each = {column: threshold(data, column, path) for column in PASS_GATES}
    vtn = min(each.values())
    return {"trip_v": trip, "vtn_v": vtn, "trip_margin_mv": 1000 * (vtn - trip)}, each


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip point of replica_detector against the pass gates' Vtn (benches/blocks/detector.sp).")
    parser.add_argument("waves", help="wrdata file of " + " ".join(f"v({name})" for name in COLUMNS[:3]) + " id_rw id_w over the DC sweep")
    args = parser.parse_args(argv)
    try:
        found, each = figures(args.waves)
    except InputError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.5f}" if name.endswith("_v") else f"{name} = {value:.2f}")
    print("trip: Vtn " + ", ".join(f"{PASS_GATES[column][0]} {value:.5f} V" for column, value in each.items()), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
