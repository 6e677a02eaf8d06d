# Bitcell read-side SNM and write margin

import argparse
import sys
from pathlib import Path

import numpy as np

from wrdata import InputError, load, supply

ROOT_HALF = np.sqrt(0.5)

# sweep file: forced start state of S, in units of vdd
WRITES = {"write_fall": 1, "write_rise": 0}


def read_side_snm(curve_a, curve_b):
    """Signed side of the largest square in the read-side lobe (S low, SB high), in volts.

    curve_a: (S forced, SB), curve_b: (S, SB forced). The separation of the curves along the
    45-degree diagonal, A minus B, is positive inside the open lobe and stays defined when the
    lobe closes, so the figure turns negative smoothly.
    """
    (xa, ya), (xb, yb) = curve_a, curve_b
    ua, va = (xa - ya) * ROOT_HALF, (xa + ya) * ROOT_HALF
    ub, vb = (xb - yb) * ROOT_HALF, (xb + yb) * ROOT_HALF
    if not (np.all(np.diff(ua) > 0) and np.all(np.diff(ub) < 0)):
        raise InputError("a butterfly curve is not an inverting characteristic")
    low, high = max(ua[0], ub[-1]), min(ua[-1], ub[0])
    if not low < 0 < high:
        raise InputError("the butterfly curves do not span both lobes")

    # Separation on the read-side half, at every breakpoint of either curve
    u = np.concatenate([ua, ub, [low, 0.0]])
    u = np.unique(u[(u >= low) & (u <= 0)])
    separation = np.interp(u, ua, va) - np.interp(u, ub[::-1], vb[::-1])
    return float(separation.max()) * ROOT_HALF


def butterfly_curve(data, forced, path):
    """One butterfly curve as (S, SB), checked for a forced node swept rail to rail."""
    vdd = supply(data, "vdd", path)
    sweep, other = data[forced], data["sb" if forced == "s" else "s"]
    if not (np.all(np.diff(sweep) > 0) and sweep[0] < 0.05 * vdd and sweep[-1] > 0.95 * vdd):
        raise InputError(f"{path}: the forced node {forced} does not sweep from 0 to vdd")
    if not (other[0] > 0.9 * vdd and other[-1] < other[0] - 0.1 * vdd):
        raise InputError(f"{path}: the free node does not fall from vdd as the forced one rises")
    return (data["s"], data["sb"]), vdd


def flip_wordline(wordline, node, vdd, start, path):
    """Wordline voltage at which the stored node S crosses vdd/2, from a forced start state."""
    rails = {1: (vdd, 0.0), 0: (0.0, vdd)}[start]
    if abs(wordline[0]) > 0.01 * vdd:
        raise InputError(f"{path}: the wordline sweep starts at {wordline[0]:.3g} V, not 0")
    if abs(node["s"][0] - rails[0]) > 0.1 * vdd or abs(node["sb"][0] - rails[1]) > 0.1 * vdd:
        raise InputError(f"{path}: start state S={node['s'][0]:.3f} V, SB={node['sb'][0]:.3f} V, "
                         f"expected S={rails[0]:.2f} V, SB={rails[1]:.2f} V")
    crossed = node["s"] < vdd / 2 if start == 1 else node["s"] > vdd / 2
    if not crossed.any():
        raise InputError(f"{path}: the cell does not flip by a wordline of {wordline[-1]:.3f} V")
    index = int(np.argmax(crossed))
    before, after = node["s"][index - 1], node["s"][index]
    share = (vdd / 2 - before) / (after - before)
    return float(wordline[index - 1] + share * (wordline[index] - wordline[index - 1]))


def write_margin(folder):
    """Supply minus the flip wordline voltage, the worse of both write directions, in volts."""
    margins = []
    for name, start in WRITES.items():
        path = Path(folder) / name
        data = load(path, ["wl", "vdd", "s", "sb"])
        vdd = supply(data, "vdd", path)
        flip = flip_wordline(data["wl"], data, vdd, start, path)
        print(f"margins: {name}: flips at WL = {flip:.4f} V, vdd = {vdd:.4f} V", file=sys.stderr)
        margins.append(vdd - flip)
    return min(margins)


def read_margin(folder):
    curves, supplies = [], []
    for name, forced in (("butterfly_a", "s"), ("butterfly_b", "sb")):
        path = Path(folder) / name
        curve, vdd = butterfly_curve(load(path, ["vdd", "s", "sb"]), forced, path)
        curves.append(curve)
        supplies.append(vdd)
    if abs(supplies[0] - supplies[1]) > 1e-3 * supplies[0]:
        raise InputError(f"the butterfly curves ran at different supplies: {supplies}")
    return read_side_snm(*curves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read-side SNM and write margin from the cell_margins sweeps.")
    parser.add_argument("folder", help="the folder the deck ran in, holding write_fall, write_rise, butterfly_a, butterfly_b")
    args = parser.parse_args(argv)
    try:
        if not args.folder or not Path(args.folder).is_dir():
            raise InputError(f"no such folder: '{args.folder}'")
        rsnm = read_margin(args.folder)
        wm = write_margin(args.folder)
    except InputError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    print(f"rsnm_mv = {rsnm * 1e3:.2f}")
    print(f"wm_mv = {wm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
