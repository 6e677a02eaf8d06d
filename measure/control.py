# ctrl and rowdec block check

import argparse
import sys

import numpy as np

from pattern import BITS, WORDS, column_code, pin_levels
from wrdata import InputError, crossings, load, supply

# writes visit every row, each address far from the one before; a read follows every fourth write
ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
# a wordline is off below this level (below Vtn), the threshold of the wordline-to-precharge gap
WL_OFF = 0.3
COLUMNS = (["vdd", "clk", "pch_b", "wlen", "wen", "ole"] + [f"wlrw{row}" for row in range(WORDS)]
           + [f"wlw{row}" for row in range(WORDS)] + [f"dl{bit}" for bit in range(BITS)])


def cycles():
    """An idle read of row 0, then a write to every row with a read of an earlier row after every fourth."""
    found = [("n",)]
    for index, address in enumerate(ORDER):
        found.append(("w", address, column_code(address)))
        if index % 4 == 3:
            found.append(("r", ORDER[index - 1]))
    return found


def clock_edges(time, clock, vdd, count):
    """(rise, fall) of each of count clock cycles; the rises must be evenly spaced."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, clock, vdd / 2, rising=False)
    if rises.size != count:
        raise InputError(f"CLK rises {rises.size} times, the pattern has {count} cycles")
    per = np.diff(rises)
    if count > 1 and np.ptp(per) > 0.02 * per.mean():
        raise InputError(f"CLK rises are not evenly spaced ({per.min() * 1e9:.3f} to {per.max() * 1e9:.3f} ns)")
    edges = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            raise InputError(f"CLK does not fall after its rise at {rise * 1e9:.3f} ns")
        edges.append((rise, after[0]))
    return edges


def first(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    return inside[0] if inside.size else None


def last(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    return inside[-1] if inside.size else None


def check(waves, pattern_cycles):
    """Counts of wrong outputs and the timing figures (s) over all cycles, as one dict."""
    time = waves["scale"]
    vdd = supply(waves, "vdd", "control")
    edges = clock_edges(time, waves["clk"], vdd, len(pattern_cycles))
    levels = pin_levels(pattern_cycles)
    ends = [rise for rise, _ in edges[1:]] + [time[-1]]
    errors = {"wl_errors": 0, "enable_errors": 0, "data_errors": 0, "order_errors": 0}
    timing = {"t_clk_wlen": [], "t_clk_wl": [], "pch_wl_gap": [], "wl_pch_gap": [], "enable_gap": []}
    glitch = 0.0
    for cycle, ((rise, fall), end) in enumerate(zip(edges, ends)):
        window = (time >= rise) & (time < end)
        write = pattern_cycles[cycle][0] == "w"
        row = sum(levels[f"A{bit}"][cycle] << bit for bit in range(4))
        raised = []
        for kind in ("wlrw", "wlw"):
            for other in range(WORDS):
                wave = waves[f"{kind}{other}"]
                selected = other == row and (kind == "wlrw" or write)
                peak = wave[window].max()
                if (peak > vdd / 2) != selected:
                    errors["wl_errors"] += 1
                if selected:
                    raised.append(wave)
                else:
                    glitch = max(glitch, peak)
        for name, wanted in (("wen", write), ("ole", not write)):
            if (waves[name][window].max() > vdd / 2) != wanted:
                errors["enable_errors"] += 1
        for bit in range(BITS):
            latched = np.interp(fall, time, waves[f"dl{bit}"]) > vdd / 2
            if latched != bool(levels[f"D{bit}"][cycle]):
                errors["data_errors"] += 1
        wlen_up = first(crossings(time, waves["wlen"], vdd / 2, rising=True), rise, end)
        pch_up = first(crossings(time, waves["pch_b"], vdd / 2, rising=True), rise, end)
        pch_down = first(crossings(time, waves["pch_b"], vdd / 2, rising=False), fall, end)
        enable = "wen" if write else "ole"
        enable_down = first(crossings(time, waves[enable], vdd / 2, rising=False), fall, end)
        ups = [first(crossings(time, wave, WL_OFF, rising=True), rise, end) for wave in raised]
        wl_up = first(crossings(time, raised[0], vdd / 2, rising=True), rise, end) if raised else None
        downs = [last(crossings(time, wave, WL_OFF, rising=False), rise, end) for wave in raised]
        if not raised or None in (wlen_up, pch_up, pch_down, enable_down, wl_up, *ups, *downs):
            errors["order_errors"] += 1
            continue
        wl_down = max(downs)
        timing["t_clk_wlen"].append(wlen_up - rise)
        timing["t_clk_wl"].append(wl_up - rise)
        timing["pch_wl_gap"].append(min(ups) - pch_up)
        timing["wl_pch_gap"].append(pch_down - wl_down)
        timing["enable_gap"].append(enable_down - wl_down)
        if min(timing["pch_wl_gap"][-1], timing["wl_pch_gap"][-1], timing["enable_gap"][-1]) <= 0:
            errors["order_errors"] += 1
    figures = dict(errors)
    figures["errors"] = sum(errors.values())
    for name, values in timing.items():
        if values:
            figures[name] = max(values) if name.startswith("t_") else min(values)
    figures["wl_glitch"] = glitch
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode, latch and phase order of ctrl with rowdec (benches/blocks/control.sp).")
    parser.add_argument("waves", help="wrdata file of " + " ".join(f"v({name})" for name in COLUMNS[:6]) + " v(wlrw0..15) v(wlw0..15) v(dl0..15)")
    args = parser.parse_args(argv)
    try:
        figures = check(load(args.waves, COLUMNS), cycles())
    except InputError as error:
        print(f"control: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        if name.startswith("t_") or name.endswith("_gap"):
            print(f"{name}_ns = {value * 1e9:.4f}")
        elif name == "wl_glitch":
            print(f"wl_glitch_mv = {value * 1e3:.1f}")
        else:
            print(f"{name} = {value}")
    missing = [name for name in ("t_clk_wlen", "t_clk_wl", "pch_wl_gap", "wl_pch_gap", "enable_gap") if name not in figures]
    if missing:
        print(f"control: no cycle completed its order, so there is no {', '.join(missing)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
