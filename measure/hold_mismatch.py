# Hold of the input latches: one input's delay chain against the shared latch close, one mismatch sample
#
#   python3 measure/hold_mismatch.py hold.dat --vdd 0.85 --fclk 20e6 --cycles 3
#
# reads the wrdata file of benches/blocks/hold.sp (CLK, latch_open, latch_open_b and the chain's output) and
# prints the hold margin at each rising edge: the time from the close (the later of latch_open falling and
# latch_open_b rising through VDD/2) to the chain's output crossing VDD/2, the first crossing after the edge
# and before the next one. hold_margin_ns is the least of the run's edges, hold_rise_ns and hold_fall_ns the
# least where the input rose and where it fell. signoff takes their mean and sigma over the samples.
# The bench starts from its initial conditions (uic), and the clock driver's output settles in the first
# tens of picoseconds, through VDD/2 in some samples: crossings in the first quarter period are not edges.

import argparse
import sys

from wrdata import InputError, check_high, crossings, load

PIN = "d0"
COLUMNS = ["clk", "latch_open", "latch_open_b", f"{PIN}_delay"]


def first_after(time, wave, level, rising, start, stop, what):
    """The first crossing of level in (start, stop], in the given direction (None: either); there must be one."""
    found = crossings(time, wave, level, rising=rising)
    found = found[(found > start) & (found <= stop)]
    if found.size == 0:
        edge = {True: "rise", False: "fall", None: "cross"}[rising]
        raise InputError(f"{what} does not {edge} through {level:.4g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def margins(waves, vdd, per, cycles):
    """[(margin in s, input rose)] at every rising clock edge, in order.

    Cycle k's clock rises at (k + 0.5) per; the input must change at every edge, in turn up and down, starting
    from low.
    """
    time = waves["scale"]
    check_high(waves["clk"], vdd, "CLK")
    rises = crossings(time, waves["clk"], vdd / 2, rising=True)
    rises = rises[rises > 0.25 * per]
    if rises.size != cycles:
        raise InputError(f"CLK rises {rises.size} times through VDD/2, not {cycles}: the run is short or the stimulus wrong")
    late = [edge for edge, rise in enumerate(rises) if abs(rise - (edge + 0.5) * per) > 0.25 * per]
    if late:
        raise InputError(f"CLK's rise {late[0]} is not within a quarter period of {(late[0] + 0.5) * per * 1e9:.3f} ns")
    ends = list(rises[1:]) + [time[-1]]
    found = []
    for edge, (rise, stop) in enumerate(zip(rises, ends)):
        close = max(first_after(time, waves["latch_open"], vdd / 2, False, rise, stop, f"latch_open after edge {edge}"),
                    first_after(time, waves["latch_open_b"], vdd / 2, True, rise, stop, f"latch_open_b after edge {edge}"))
        rose = edge % 2 == 0
        arrival = first_after(time, waves[f"{PIN}_delay"], vdd / 2, rose, rise, stop, f"{PIN}_delay after edge {edge}")
        found.append((arrival - close, rose))
    return found


def figures(found):
    """{name: ns} of the least margin in all, where the input rose, and where it fell."""
    rises = [value for value, rose in found if rose]
    falls = [value for value, rose in found if not rose]
    if not rises or not falls:
        raise InputError("the run has no rising or no falling input edge")
    return {"hold_margin_ns": min(rises + falls) * 1e9, "hold_rise_ns": min(rises) * 1e9,
            "hold_fall_ns": min(falls) * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--fclk", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        if not 0.3 < args.vdd < 2.0:
            raise InputError(f"--vdd {args.vdd} V is not a supply of this macro")
        if not 1e6 <= args.fclk <= 1e9:
            raise InputError(f"--fclk {args.fclk} Hz is not a clock of this macro")
        if args.cycles < 2:
            raise InputError(f"--cycles {args.cycles}: the bench needs a rising and a falling input")
        found = margins(load(args.path, COLUMNS), args.vdd, 1 / args.fclk, args.cycles)
        result = figures(found)
    except (InputError, OSError) as error:
        print(f"hold_mismatch: {error}", file=sys.stderr)
        return 1
    for edge, (value, rose) in enumerate(found):
        print(f"hold: edge {edge}, input {'rises' if rose else 'falls'}: margin {value * 1e9:.4f} ns")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
