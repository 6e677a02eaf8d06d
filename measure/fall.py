# The fall sequence after each falling clock edge, and the replica detector's race against the real wordlines

import argparse
import sys

import numpy as np

from vtn import PASS_GATES, pass_gate_vtn
from wrdata import InputError, crossings, load

# the control nodes, in the order of the wrdata file; the wordlines follow them
CONTROL = ["clk", "pch_b", "wen", "ole", "latch_open", "latch_open_b"]


def first_after(time, wave, level, rising, start, stop, what):
    """The first crossing of level in (start, stop]; there must be one."""
    found = crossings(time, wave, level, rising=rising)
    found = found[(found > start) & (found <= stop)]
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise InputError(f"{what} does not {edge} through {level:.4g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def clock_falls(time, clock, vdd):
    """CLK's falling crossings of VDD/2, each followed by a low phase that the file covers."""
    falls = crossings(time, clock, vdd / 2, rising=False)
    if falls.size == 0:
        raise InputError("CLK never falls through VDD/2")
    return falls


def one_fall(waves, wordlines, vdd, vtn, fall, stop):
    """Figures of the fall at time `fall`, with the next rising edge (or the file's end) at `stop`.

    sequence: CLK's fall to the last of PCH_B falling, latch_open rising and latch_open_b falling (VDD/2).
    trip: the first of WEN, OLE and PCH_B falling and latch_open rising through VDD/2; WEN or OLE, whichever
    was high at the fall, must fall. off: the last time a wordline that was above Vtn at the fall goes below
    it. margin_ns is trip less off; margin_mv is Vtn less the highest wordline at the trip.
    """
    time = waves["scale"]

    def at(name, when):
        return float(np.interp(when, time, waves[name]))

    open_time = max(first_after(time, waves["pch_b"], vdd / 2, False, fall, stop, "PCH_B"),
                    first_after(time, waves["latch_open"], vdd / 2, True, fall, stop, "latch_open"),
                    first_after(time, waves["latch_open_b"], vdd / 2, False, fall, stop, "latch_open_b"))
    if vtn is None:
        return {"sequence": open_time - fall}
    enables = [name for name in ("wen", "ole") if at(name, fall) > vdd / 2]
    if len(enables) != 1:
        raise InputError(f"at the fall at {fall * 1e9:.3f} ns {len(enables)} of WEN and OLE are high, not one")
    trip = min(first_after(time, waves[enables[0]], vdd / 2, False, fall, stop, enables[0].upper()),
               first_after(time, waves["pch_b"], vdd / 2, False, fall, stop, "PCH_B"),
               first_after(time, waves["latch_open"], vdd / 2, True, fall, stop, "latch_open"))
    raised = [name for name in wordlines if at(name, fall) > vtn]
    if not raised:
        raise InputError(f"no wordline is above Vtn = {vtn:.4g} V at the fall at {fall * 1e9:.3f} ns")
    off = max(first_after(time, waves[name], vtn, False, fall, stop, name.upper()) for name in raised)
    highest = max(at(name, trip) for name in wordlines)
    return {"sequence": open_time - fall, "margin_ns": trip - off, "margin_mv": 1000 * (vtn - highest),
            "raised": raised}


def figures(waves, wordlines, vdd, vtn):
    """The worst of every fall: the longest sequence and the least margins, with the fall each came from."""
    time = waves["scale"]
    falls = clock_falls(time, waves["clk"], vdd)
    rises = crossings(time, waves["clk"], vdd / 2, rising=True)
    found = []
    for fall in falls:
        later = rises[rises > fall]
        stop = float(later[0]) if later.size else float(time[-1])
        found.append((fall, one_fall(waves, wordlines, vdd, vtn, fall, stop)))
    longest = max(found, key=lambda item: item[1]["sequence"])
    result = {"fall_sequence_ns": (1e9 * longest[1]["sequence"], longest[0])}
    if vtn is not None:
        tightest = min(found, key=lambda item: item[1]["margin_ns"])
        lowest = min(found, key=lambda item: item[1]["margin_mv"])
        result["trip_margin_ns"] = (1e9 * tightest[1]["margin_ns"], tightest[0])
        result["trip_margin_mv"] = (lowest[1]["margin_mv"], lowest[0])
    return result, len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fall sequence and replica race from a transient of the control path.")
    parser.add_argument("waves", help="wrdata file of v(" + "), v(".join(CONTROL) + ") and then the wordlines")
    parser.add_argument("--wordlines", required=True, help="names of the wordline columns after the control nodes, comma separated")
    parser.add_argument("--vtn", help="wrdata file of v(vdd), the pass gates' gate voltage, id_rw and id_w over a DC sweep from 0 to VDD")
    parser.add_argument("--vdd", type=float, required=True, help="the supply (V)")
    args = parser.parse_args(argv)
    try:
        wordlines = [name.strip().lower() for name in args.wordlines.split(",") if name.strip()]
        if not wordlines:
            raise InputError("no wordline columns named")
        if not 0.3 < args.vdd < 5:
            raise InputError(f"--vdd {args.vdd} is not a plausible supply")
        waves = load(args.waves, CONTROL + wordlines)
        if args.vtn:
            vtn, each, swept = pass_gate_vtn(args.vtn)
            if abs(swept - args.vdd) > 0.01 * args.vdd:
                raise InputError(f"the Vtn sweep ran at {swept:.4g} V, not at --vdd {args.vdd:.4g} V")
        else:
            # without the DC sweep only the sequence is measured: the race needs Vtn
            vtn, each = None, {}
        found, count = figures(waves, wordlines, args.vdd, vtn)
    except InputError as error:
        print(f"fall: {error}", file=sys.stderr)
        return 2
    print(f"fall: {count} clock falls", file=sys.stderr)
    print(f"fall_sequence_ns = {found['fall_sequence_ns'][0]:.4f}")
    print(f"fall: longest sequence after the fall at {found['fall_sequence_ns'][1] * 1e9:.3f} ns", file=sys.stderr)
    if args.vtn:
        print(f"vtn_v = {vtn:.5f}")
        print(f"trip_margin_ns = {found['trip_margin_ns'][0]:.4f}")
        print(f"trip_margin_mv = {found['trip_margin_mv'][0]:.2f}")
        print("fall: Vtn " + ", ".join(f"{PASS_GATES[column][0]} {value:.5f} V" for column, value in each.items())
              + f"; least margin after the fall at {found['trip_margin_ns'][1] * 1e9:.3f} ns", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
