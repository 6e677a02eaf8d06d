# macro_window read-back and input timing at the pins

import argparse
import sys

import numpy as np

from pattern import BITS, PINS, PatternError, read_expect
from readback import count_errors
from wrdata import InputError, add_timing_arguments, check_high, crossings, load, timing_arguments

INPUTS = [pin.lower() for pin in PINS[1:]]
COLUMNS = ["clk"] + INPUTS + [f"q{bit}" for bit in range(BITS)]
# an input's changes this close to a rising edge (in periods) are its window's: the window's ends lie within
# the setup (at most 4.6 ns) before the edge and the hold after it, the stimulus's returns to the other level
# half a period from it, give or take the pins' skew (about 0.1 ns); so 2.0 ns of setup is seen up to 225 MHz
NEAR = 0.45


def pin_window(waves, cycles, per, vdd):
    """The widest input window seen at the pins: (setup, pin, cycle) and (hold, pin, cycle).

    Each input changes exactly twice within NEAR periods of every rising edge, as the windowed stimulus
    makes it: once as its window opens and once as it closes. Setup is CLK's rising crossing less the
    first, hold the second less the edge, both at vdd/2. A window that closes before the edge at the pins,
    as a fast driver edge against a slow clock edge can make it, gives a negative hold. The falling edges,
    wherever the high phase puts them, play no part.
    """
    time = waves["scale"]
    rises = crossings(time, waves["clk"], vdd / 2, rising=True)
    setup, hold = (-np.inf, "", -1), (-np.inf, "", -1)
    for cycle in range(cycles):
        near = rises[np.abs(rises - (cycle + 0.5) * per) < 0.25 * per]
        if near.size != 1:
            raise InputError(f"CLK has {near.size} rising crossings near the edge of cycle {cycle}, not 1")
        edge = near[0]
        for pin in INPUTS:
            changes = crossings(time, waves[pin], vdd / 2)
            around = changes[np.abs(changes - edge) < NEAR * per]
            if around.size != 2:
                raise InputError(f"cycle {cycle}: {pin.upper()} changes {around.size} times within {NEAR:g} period"
                                 " of the edge, not twice")
            opens, closes = around
            if opens > edge:
                raise InputError(f"cycle {cycle}: {pin.upper()} opens its window after the edge")
            setup = max(setup, (edge - opens, pin, cycle))
            hold = max(hold, (closes - edge, pin, cycle))
    return setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wrong bits of macro_window and its widest input window at the pins.")
    parser.add_argument("waves", help="wrdata file of v(clk), the inputs WE, A0..A3, D0..D15 and v(q0)..v(q15), in that order")
    parser.add_argument("expect", help="the pattern's .expect file")
    add_timing_arguments(parser)
    args = parser.parse_args(argv)
    try:
        per, vdd = timing_arguments(args)
        reads, header = read_expect(args.expect)
        cycles = header.get("cycles", [0])[0]
        if cycles < 1:
            raise InputError(f"{args.expect}: no cycle count")
        waves = load(args.waves, COLUMNS)
        check_high(waves["clk"], vdd, "CLK")
        errors, wrong = count_errors(waves, reads, per, vdd)
        setup, hold = pin_window(waves, cycles, per, vdd)
    except (InputError, PatternError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 2
    for cycle, address, expected, got in wrong:
        print(f"window: cycle {cycle} address {address} expected 0x{expected:04X} got 0x{got:04X}", file=sys.stderr)
    print(f"window: widest setup {setup[1].upper()} in cycle {setup[2]}, widest hold {hold[1].upper()} in cycle {hold[2]}",
          file=sys.stderr)
    print(f"errors = {errors}")
    print(f"setup_at_pins_ns = {setup[0] * 1e9:.4f}")
    print(f"hold_at_pins_ns = {hold[0] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
