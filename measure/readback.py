# macro_rw read-back error count

import argparse
import sys

import numpy as np

from pattern import BITS, WORDS, PatternError, read_expect
from wrdata import InputError, add_timing_arguments, check_high, crossings, load, positive, timing_arguments

COLUMNS = [f"q{bit}" for bit in range(BITS)] + ["pch_b"] + [f"wlw{row}" for row in range(WORDS)]
SAMPLE_BEFORE_EDGE = 0.05


def sample_word(time, waves, when, vdd):
    """The Q word at one time, each bit 1 above vdd/2."""
    if not time[0] <= when <= time[-1]:
        raise InputError(f"sample time {when:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return sum(int(np.interp(when, time, waves[f"q{bit}"]) > vdd / 2) << bit for bit in range(BITS))


def count_errors(waves, reads, per, vdd):
    """Wrong bits over all reads, and the wrong reads as (cycle, address, expected, got)."""
    time, errors, wrong = waves["scale"], 0, []
    for cycle, address, expected in reads:
        got = sample_word(time, waves, (cycle + 1.5 - SAMPLE_BEFORE_EDGE) * per, vdd)
        if got != expected:
            errors += bin(got ^ expected).count("1")
            wrong.append((cycle, address, expected, got))
    return errors, wrong


def wordline_precharge_gap(waves, per, vdd, threshold):
    """Least time, over the falling CLK edges that end a write, from the last far-end WL_w fall to PCH_B fall."""
    time, gaps = waves["scale"], []
    cycles = int(np.floor(time[-1] / per - 1.5)) + 1
    pch_falls = crossings(time, waves["pch_b"], vdd / 2, rising=False)
    for cycle in range(cycles):
        start, stop = (cycle + 0.5) * per, (cycle + 1.5) * per
        high = (time >= start) & (time <= (cycle + 1) * per)
        raised = [row for row in range(WORDS) if waves[f"wlw{row}"][high].max(initial=0) > threshold]
        if not raised:
            continue
        falls = [crossings(time, waves[f"wlw{row}"], threshold, rising=False) for row in raised]
        falls = [edges[(edges > start) & (edges < stop)] for edges in falls]
        if any(edges.size == 0 for edges in falls):
            raise InputError(f"cycle {cycle}: a write wordline is still high at the next rising edge")
        precharge = pch_falls[(pch_falls > start) & (pch_falls < stop)]
        if precharge.size == 0:
            raise InputError(f"cycle {cycle}: PCH_B does not fall after the write")
        gaps.append(precharge[0] - max(edges[-1] for edges in falls))
    if not gaps:
        raise InputError("no write wordline rises in the waveform")
    return min(gaps)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wrong bits of macro_rw and the far-end WL_w to PCH_B gap.")
    parser.add_argument("waves", help="wrdata file of v(q0)..v(q15) v(pch_b) v(wlw0)..v(wlw15), in that order")
    parser.add_argument("expect", help="the pattern's .expect file")
    add_timing_arguments(parser)
    parser.add_argument("--threshold", type=float, default=0.3, help="WL_w falling threshold, V")
    parser.add_argument("--list", action="store_true", help="print each wrong read to stderr")
    args = parser.parse_args(argv)
    try:
        per, vdd = timing_arguments(args)
        threshold = positive(args.threshold, "--threshold")
        reads, _ = read_expect(args.expect)
        waves = load(args.waves, COLUMNS)
        check_high(waves["pch_b"], vdd, "PCH_B")
        print(f"readback: {len(reads)} reads, period {per * 1e9:.3f} ns, vdd {vdd} V", file=sys.stderr)
        errors, wrong = count_errors(waves, reads, per, vdd)
        try:
            gap = wordline_precharge_gap(waves, per, vdd, threshold)
        except InputError as error:
            # a write wordline that never rises or never falls in time is a failed cycle: with wrong
            # reads it is a failure to count; with every read right it is no figure at all
            if errors == 0:
                raise
            print(f"readback: {error}; no wl_pch_gap_ns", file=sys.stderr)
            gap = None
    except (InputError, PatternError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 2
    if args.list:
        for cycle, address, expected, got in wrong:
            print(f"readback: cycle {cycle} address {address} expected 0x{expected:04X} got 0x{got:04X}", file=sys.stderr)
    print(f"errors = {errors}")
    if gap is not None:
        print(f"wl_pch_gap_ns = {gap * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
