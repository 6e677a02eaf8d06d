# macro_access read access time

import argparse
import sys

import numpy as np

from pattern import BITS, PatternError, read_expect
from wrdata import InputError, add_timing_arguments, check_high, crossings, load, timing_arguments

COLUMNS = ["clk"] + [f"q{bit}" for bit in range(BITS)]


def rising_edge(clock_rises, cycle, per):
    """CLK's one rising crossing within a quarter period of the edge of the cycle."""
    edges = clock_rises[np.abs(clock_rises - (cycle + 0.5) * per) < 0.25 * per]
    if edges.size != 1:
        raise InputError(f"CLK has {edges.size} rising crossings near the edge of cycle {cycle:g}, not 1")
    return edges[0]


def access_times(waves, reads, per, vdd):
    """(cycle, bit, delay, rising) for every Q bit that changes in a read, from CLK's rising 50 % crossing
    to the bit's last vdd/2 crossing before the next rising edge.

    The first read has no known word before it, so it is not timed.
    """
    time = waves["scale"]
    clock_rises = crossings(time, waves["clk"], vdd / 2, rising=True)
    found = []
    for (cycle, _, word), (_, _, previous) in zip(reads[1:], reads):
        start, stop = (rising_edge(clock_rises, cycle + offset, per) for offset in (0, 1))
        for bit in range(BITS):
            expected = word >> bit & 1
            if expected == previous >> bit & 1:
                continue
            wave = waves[f"q{bit}"]
            inside = crossings(time, wave, vdd / 2)
            inside = inside[(inside > start) & (inside < stop)]
            if inside.size == 0:
                raise InputError(f"read cycle {cycle}: Q{bit} does not switch")
            last = inside[-1]
            settled = np.interp(stop, time, wave) > vdd / 2
            if settled != expected:
                raise InputError(f"read cycle {cycle}: Q{bit} settles at {int(settled)}, expected {expected}")
            found.append((cycle, bit, last - start, bool(expected)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read access time of macro_access, both Q edges.")
    parser.add_argument("waves", help="wrdata file of v(clk) at the macro pin and v(q0)..v(q15), in that order")
    parser.add_argument("expect", help="the pattern's .expect file")
    add_timing_arguments(parser)
    args = parser.parse_args(argv)
    try:
        per, vdd = timing_arguments(args)
        reads, _ = read_expect(args.expect)
        waves = load(args.waves, COLUMNS)
        check_high(waves["clk"], vdd, "CLK")
        found = access_times(waves, reads, per, vdd)
        rises = [entry for entry in found if entry[3]]
        falls = [entry for entry in found if not entry[3]]
        if not rises or not falls:
            raise InputError(f"{len(rises)} rising and {len(falls)} falling Q edges; both are needed")
    except (InputError, PatternError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 2
    for name, edges in (("rise", rises), ("fall", falls)):
        cycle, bit, delay, _ = max(edges, key=lambda entry: entry[2])
        print(f"access: slowest Q {name}: Q{bit} in cycle {cycle}, {delay * 1e9:.4f} ns", file=sys.stderr)
    print(f"t_access_ns = {max(entry[2] for entry in found) * 1e9:.4f}")
    print(f"t_access_rise_ns = {max(entry[2] for entry in rises) * 1e9:.4f}")
    print(f"t_access_fall_ns = {max(entry[2] for entry in falls) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
