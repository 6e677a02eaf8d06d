# macro_keeper read-back over a long high phase and bitline droop

import argparse
import sys

import numpy as np

from pattern import BITS, PatternError, read_expect
from wrdata import InputError, add_timing_arguments, check_high, crossings, load, positive, timing_arguments

COLUMNS = ["clk"] + [f"q{bit}" for bit in range(BITS)] + [f"blrw{bit}" for bit in range(BITS)]
# a sample this share of a period before CLK falls ends each read's window
END_BEFORE_FALL = 0.02


def high_phases(waves, vdd):
    """(rise, fall) of every complete high phase of CLK, at vdd/2."""
    time = waves["scale"]
    rises = crossings(time, waves["clk"], vdd / 2, rising=True)
    falls = crossings(time, waves["clk"], vdd / 2, rising=False)
    phases = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            phases.append((rise, later[0]))
    return phases


def window(time, wave, start, stop):
    """The wave's samples between start and stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    return np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])


def check_reads(waves, reads, per, vdd):
    """Wrong bits over the reads and the long read's (high time, worst droop, column).

    Each read's Q must hold its word from half a period after CLK rises until just before CLK falls; a bit
    that leaves its level anywhere in that window counts once. The long read is the one with the longest
    high phase, and its droop is the largest fall of any BL_rw below vdd in that window.
    """
    time, phases = waves["scale"], high_phases(waves, vdd)
    errors, wrong, long_read = 0, [], None
    for cycle, address, expected in reads:
        if cycle >= len(phases):
            raise InputError(f"read cycle {cycle}: CLK has only {len(phases)} high phases")
        rise, fall = phases[cycle]
        stop = fall - END_BEFORE_FALL * per
        start = min(rise + per / 2, stop)
        bad = 0
        for bit in range(BITS):
            samples = window(time, waves[f"q{bit}"], start, stop)
            if np.any((samples > vdd / 2) != bool(expected >> bit & 1)):
                bad |= 1 << bit
        if bad:
            errors += bin(bad).count("1")
            wrong.append((cycle, address, expected, bad))
        high = fall - rise
        if long_read is None or high > long_read[0]:
            droops = [vdd - window(time, waves[f"blrw{bit}"], start, stop).min() for bit in range(BITS)]
            worst = int(np.argmax(droops))
            long_read = (high, droops[worst], worst)
    return errors, wrong, long_read


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wrong bits of macro_keeper and BL_rw droop over its long read.")
    parser.add_argument("waves", help="wrdata file of v(clk), v(q0)..v(q15) and the BL_rw nets 0..15, in that order")
    parser.add_argument("expect", help="the pattern's .expect file")
    add_timing_arguments(parser)
    parser.add_argument("--min-high", type=float, required=True, help="least high time of the long read, s")
    args = parser.parse_args(argv)
    try:
        per, vdd = timing_arguments(args)
        least = positive(args.min_high, "--min-high")
        reads, _ = read_expect(args.expect)
        waves = load(args.waves, COLUMNS)
        check_high(waves["clk"], vdd, "CLK")
        errors, wrong, (high, droop, column) = check_reads(waves, reads, per, vdd)
        if high < least:
            raise InputError(f"the longest read's high phase is {high * 1e6:.3f} us, shorter than {least * 1e6:.3f} us")
    except (InputError, PatternError) as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 2
    for cycle, address, expected, bad in wrong:
        print(f"keeper: cycle {cycle} address {address} expected 0x{expected:04X}, wrong bits 0x{bad:04X}", file=sys.stderr)
    print(f"keeper: worst droop on BL_rw{column}", file=sys.stderr)
    print(f"errors = {errors}")
    print(f"long_high_us = {high * 1e6:.4f}")
    print(f"blrw_droop_mv = {droop * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
