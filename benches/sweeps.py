#!/usr/bin/env python3
"""Datasheet sweeps: the checkerboard pass/fail map, the highest clock and read access against supply

    python3 benches/sweeps.py shmoo       macro_rw (checkerboard and inverse, 16 words, 20 MHz) at the sf corner
                                          over supply (0.60 to 1.00 V) and temperature: doc/data/shmoo.csv (make shmoo)
    python3 benches/sweeps.py fmax        macro_rw at 0.85 V, ss and sf at -40 C: the highest clock that passes,
                                          by bisection: doc/data/fmax.csv (make fmax)
    python3 benches/sweeps.py access      macro_access over supply at each corner's own temperature (and ss at
                                          85 C, the access row's other end): doc/data/access.csv (make access-sweep)
    python3 benches/sweeps.py model       model_check at each corner's own supply and temperature:
                                          doc/data/model.csv, and the margin sweeps of doc/img/margins.png
    python3 benches/sweeps.py SWEEP --table    write the CSV again from the runs already in build/sweeps/SWEEP
    python3 benches/sweeps.py SWEEP --keep     run only the points that have no run in build/sweeps/SWEEP yet
    python3 benches/sweeps.py fmax --corner ss --clock 60e6    one fmax point alone, no search

Each point is one `signoff sim` run of the bench, nominal devices, extracted array, into
build/sweeps/SWEEP/POINT, at most --at-once runs side by side (one ngspice thread each). The CSV records every
point, failures and stopped runs too, with the run folder, its date and the commit it ran on. The exit status is
1 when a point has no figure (a stopped simulation or a missing figure), or when the fmax search ends at a corner
without a pass and a fail above it 5 MHz apart: the table records it, and says why.

The shmoo runs at sf, the corner of the weakest write margin (sf, -40 C) and of the 0.75 V failures of run C,
down to 0.60 V, the model's supply floor for the cell there (mean minus four sigma of its weaker margin at zero),
so that the map shows whether the periphery or the cell sets the macro's floor.

The fmax search bisects the clock on a 5 MHz grid between the specification's 20 MHz at 0.85 V and the 100 MHz
that the macro runs at from 1.08 V. Each round runs one clock a corner, both corners side by side, so the bracket
of 80 MHz closes in four rounds: 8 runs and four run lengths of wall time (about 1.5 h), where a ladder at the
same step would cost 17 runs a corner. The two ends are taken as pass and fail and run only when the search ends
on them; a pass at 100 MHz carries the search on up to 200 MHz. With more runs at once than corners, each round
splits the bracket into more parts. A run with no figure (a stopped transient, a time-out, a refused readback)
is no pass, and the search runs once more one step above it, for a run that fails. Runs already in
build/sweeps/fmax count, so an interrupted search goes on where it stopped (make fmax empties the folder first).
"""
import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import STOPS, read_values  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sram16x16.toml"
RUNS = Path("build/sweeps")
DATA = Path("doc/data")
AT_ONCE = 3

SWEEPS = {
    # name: (bench, figure, [(process, temp, vdd, fclk), ...])
    "shmoo": ("macro_rw", "errors",
              [("sf", temp, vdd, 20e6) for temp in (-40, 27, 85)
               for vdd in (0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 1.00)]),
    # 20 MHz, the clock that the specification sets at 0.85 V: at 100 MHz a read at ss, -40 C, 0.85 V did
    # not reach Q (Q0 did not switch; the cause was not analysed), so one clock of 20 MHz serves every supply
    "access": ("macro_access", "t_access_ns",
               [(process, temp, vdd, 20e6)
                for process, temp in (("ss", -40), ("ss", 85), ("sf", -40), ("tt", 27), ("fs", 85), ("ff", 85))
                for vdd in (0.85, 1.00, 1.08, 1.20, 1.32)]),
    # the model's check at each corner's own supply and temperature: its margin sweeps draw doc/img/margins.png
    "model": ("model_check", "access_error_pct",
              [("tt", 27, 1.2, 100e6), ("ss", -40, 1.08, 100e6), ("ff", 85, 1.32, 100e6), ("sf", -40, 1.08, 100e6),
               ("fs", 85, 1.32, 100e6)]),
    # points chosen by the search
    "fmax": ("macro_rw", "errors", []),
}
FIELDS = ["process", "temp_c", "vdd_v", "fclk_hz", "figure", "value", "result", "cpu_min", "run", "date", "commit"]

# fmax corners, grid and bounds
FMAX_CORNERS = [("ss", -40, 0.85), ("sf", -40, 0.85)]
FMAX_STEP = 5e6
FMAX_LOW, FMAX_HIGH, FMAX_CEILING = 20e6, 100e6, 200e6
FMAX_RUNS = 10  # a corner's most runs, should stopped runs keep the bracket open

# a result's kind: pass, fail, none (run, but no figure), not run, or measured (a figure with no verdict here)
KINDS = [(re.compile(pattern), name) for pattern, name in (
    (r"pass$", "pass"), (r"fail, [\d.e+]+ wrong bits$", "fail"), (r"stopped( at \d+ ns)?: ", "none"),
    (r"timed out after [\d.]+ minutes$", "none"), (r"no figure( printed$|: )", "none"),
    (r"no run log \(\d+ found\)$", "none"), (r"not run$", "not run"), (r"measured$", "measured"))]


def kind(result):
    """The kind of a row's result; an unknown result is an error."""
    found = next((name for pattern, name in KINDS if pattern.match(result)), None)
    if found is None:
        raise ValueError(f"unknown result '{result}'")
    return found


def corner_label(process, temp, vdd=None):
    """A corner as a reader names it: 'ss, -40 C' or 'ss, -40 C, 0.85 V'."""
    label = f"{process}, {float(temp):g} C"
    return label if vdd is None else f"{label}, {float(vdd):.2f} V"


def point_name(sweep, point):
    process, temp, vdd, fclk = point
    name = f"{process}_{temp:g}C_{vdd:.2f}V"
    return f"{name}_{fclk / 1e6:g}MHz" if sweep == "fmax" else name


POINT_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(-?[\d.]+)C_([\d.]+)V_([\d.]+)MHz$")


def fmax_points(folder):
    """The fmax points whose run folders are under folder, by corner and clock."""
    found = [POINT_NAME.match(path.name) for path in Path(folder).glob("*") if path.is_dir()]
    points = [(m[1], float(m[2]), float(m[3]), float(m[4]) * 1e6) for m in found if m]
    return sorted(points, key=lambda point: (point[:3], point[3]))


def run_point(folder):
    """(process, temp, vdd, fclk) of a run, from the command in its point.txt."""
    record = Path(folder) / "point.txt"
    if not record.is_file():
        raise ValueError(f"{folder}: no point.txt")
    line = re.search(r"^command = (.*)$", record.read_text(), re.M)
    words = line.group(1).split() if line else []
    settings = dict(word.split("=", 1) for word, before in zip(words[1:], words) if before == "--at" and "=" in word)
    process = words[words.index("--corner") + 1] if "--corner" in words[:-1] else None
    if process is None or not {"temp", "vdd"} <= set(settings):
        raise ValueError(f"{record}: no --corner, --at temp= and --at vdd= in its command")
    return process, float(settings["temp"]), float(settings["vdd"]), float(settings.get("fclk", "nan"))


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "") if done.returncode == 0 else "unknown"


def simulate(sweep, point, out):
    """One signoff sim run; its output, exit status, CPU time and commit go to out/point.txt."""
    bench = SWEEPS[sweep][0]
    process, temp, vdd, fclk = point
    words = ["signoff", "sim", CONFIG, bench, "--corner", process, "--at", f"vdd={vdd:g}",
             "--at", f"temp={temp:g}", "--at", f"fclk={fclk:.0f}", "--samples", "0", "-j", "1", "--out", str(out)]
    started, checked_out = time.time(), commit()
    child = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = child.stdout.read()
    child.stdout.close()
    _, status, usage = os.wait4(child.pid, 0)
    out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(output)
    (out / "point.txt").write_text(
        "# one run of benches/sweeps.py\n"
        f"command = {' '.join(words)}\nexit = {os.waitstatus_to_exitcode(status)}\n"
        f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\nwall_s = {time.time() - started:.1f}\n"
        f"commit = {checked_out}\n")
    print(f"sweeps: {out.name}: exit {os.waitstatus_to_exitcode(status)}, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU min", file=sys.stderr, flush=True)


def result(sweep, point, out):
    """The CSV row of one point; value is nan and result says why when the run gave no figure."""
    bench, figure, _ = SWEEPS[sweep]
    process, temp, vdd, fclk = point
    row = dict(process=process, temp_c=f"{temp:g}", vdd_v=f"{vdd:.2f}", fclk_hz=f"{fclk:.0f}", figure=figure,
               value="nan", result="", cpu_min="", run=str(out), date="", commit="")
    record = ROOT / out / "point.txt"
    if not record.is_file():
        row["result"] = "not run"
        return row
    text = record.read_text()
    facts = read_values(text)
    row["commit"] = re.search(r"^commit = (\S+)", text, re.M).group(1) if "commit =" in text else "unknown"
    row["cpu_min"] = f"{facts.get('cpu_s', math.nan) / 60:.1f}"
    signoff_log = ROOT / out / "sim.log"
    timed_out = re.search(r"had not finished after ([\d.]+) minutes",
                          signoff_log.read_text(errors="replace") if signoff_log.is_file() else "")
    # a deck's log is run.log; a command bench's is command.log
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log")) or \
        sorted((ROOT / out / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        row["result"] = (f"timed out after {timed_out.group(1)} minutes" if timed_out
                         else f"no run log ({len(logs)} found)")
        return row
    row["date"] = time.strftime("%Y-%m-%d", time.localtime(logs[0].stat().st_mtime))
    log = logs[0].read_text(errors="replace")
    post = logs[0].with_name("post.log")
    post_text = post.read_text(errors="replace") if post.is_file() else ""
    value = read_values(log + "\n" + post_text).get(figure, math.nan)
    stops = [match[0].strip() for match in STOPS.finditer(log)]
    where = re.search(r"timestep too small;\s*time\s*=\s*([\d.e+-]+)", log, re.I)
    if stops:
        row["result"] = ("stopped" + (f" at {float(where.group(1)) * 1e9:.0f} ns" if where else "")
                         + f": {stops[0][:80]}")
        return row
    if timed_out:
        row["result"] = f"timed out after {timed_out.group(1)} minutes"
        return row
    if math.isnan(value):
        said = [line.strip() for line in post_text.splitlines() if line.strip()]
        row["result"] = "no figure" + (f": {said[-1][:100]}" if said else " printed")
        return row
    row["value"] = f"{value:g}"
    exit_status = facts.get("exit", math.nan)
    if figure == "errors" and value == 0 and exit_status != 0:
        # signoff voided a run that counted no wrong bits: no pass
        row["value"] = "nan"
        row["result"] = f"no figure: 0 wrong bits, but signoff sim exited {exit_status:g}"
    elif figure == "errors":
        row["result"] = "pass" if value == 0 else f"fail, {value:g} wrong bits"
    else:
        row["result"] = "measured"  # judged by its row in signoff run, not here
    return row


def grid(low=FMAX_LOW, ceiling=FMAX_CEILING, step=FMAX_STEP):
    return [low + index * step for index in range(round((ceiling - low) / step) + 1)]


def next_clocks(known, count=1, low=FMAX_LOW, high=FMAX_HIGH, ceiling=FMAX_CEILING, step=FMAX_STEP):
    """The next clocks to run at one corner, from {fclk: kind} of its runs so far; [] once the search is over.

    The bracket runs from the highest pass to the lowest run above it that is no pass, or to an assumed fail
    at high (ceiling once high has passed or has no figure); count clocks split it, on the grid.
    """
    clocks = grid(low, ceiling, step)
    on_grid = {round((clock - low) / step): what for clock, what in known.items()
               if abs((clock - low) / step - round((clock - low) / step)) < 1e-6}
    known = {number: what for number, what in on_grid.items() if 0 <= number < len(clocks)}
    top = round((high - low) / step)
    passes = [number for number, what in known.items() if what == "pass"]
    lower = max(passes) if passes else 0
    above = sorted(number for number, what in known.items() if number > lower and what != "pass")
    if above:
        upper = above[0]
    elif top > lower and top not in known:
        upper = top
    else:
        upper = len(clocks) - 1
    if lower >= upper:
        return []
    inside = [number for number in range(lower + 1, upper) if number not in known]
    if inside:
        chosen = []
        for part in range(1, count + 1):
            aim = lower + (upper - lower) * part / (count + 1)
            spare = [number for number in inside if number not in chosen]
            if spare:
                chosen.append(min(spare, key=lambda number: (abs(number - aim), number)))
        return [clocks[number] for number in sorted(chosen)]
    ends = [number for number in (lower, upper) if number not in known]
    if ends:
        return [clocks[number] for number in ends]
    if known[upper] == "fail" or not passes:
        return []

    # the bracket ends on a run with no figure: look one step above it for a failing run
    beyond = upper + 1
    return [clocks[beyond]] if beyond < len(clocks) and beyond not in known else []


def fmax_summary(rows, step=FMAX_STEP):
    """{(process, temp, vdd): (text, resolved)} from fmax rows: highest pass, lowest fail above, no result between."""
    corners = {}
    for row in rows:
        clock = float(row["fclk_hz"])
        if not clock > 0:
            raise ValueError(f"clock '{row['fclk_hz']}' is no positive number")
        corner = (row["process"], float(row["temp_c"]), float(row["vdd_v"]))
        what = kind(row["result"])
        if what == "measured":
            raise ValueError(f"'{row['result']}' is no pass or fail")
        corners.setdefault(corner, []).append((clock, "none" if what == "not run" else what, row["result"]))
    summary = {}
    for corner, runs in corners.items():
        runs.sort()
        passes = [clock for clock, what, _ in runs if what == "pass"]
        highest = max(passes) if passes else None
        fails = [clock for clock, what, _ in runs if what == "fail" and (highest is None or clock > highest)]
        lowest = min(fails) if fails else None
        between = [(clock, said) for clock, what, said in runs if what == "none"
                   and (highest is None or clock > highest) and (lowest is None or clock < lowest)]
        below = [(clock, said) for clock, what, said in runs if what in ("fail", "none")
                 and highest is not None and clock < highest]
        words = [f"passes at {mhz(highest)}" if highest is not None else "no passing clock"]
        words += [f"no result at {mhz(clock)} ({said.split(':')[0]})" for clock, said in between]
        words += [f"fails at {mhz(lowest)}" if lowest is not None else "no failing clock above"]
        words += [f"{'fails' if said.startswith('fail') else 'no result'} below it at {mhz(clock)}"
                  for clock, said in below]
        resolved = highest is not None and lowest is not None and not below and \
            lowest - highest <= step * (1 + len(between)) * 1.001
        text = f"{corner_label(*corner)}: " + ", ".join(words)
        summary[corner] = (text + ("" if resolved else f"; not resolved to {mhz(step)}"), resolved)
    return summary


def mhz(clock):
    return f"{clock / 1e6:g} MHz"


def write_csv(sweep, rows, path, runs=RUNS, notes=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/sweeps.py {sweep} from the runs in {runs / sweep}; "
                     "edit the script, not this file\n")
        handle.writelines(f"# {note}\n" for note in notes)
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def run_points(sweep, points, folder, at_once):
    with concurrent.futures.ThreadPoolExecutor(at_once) as pool:
        for done in [pool.submit(simulate, sweep, point, folder / point_name(sweep, point)) for point in points]:
            done.result()


def search_fmax(corners, folder, at_once, cap=FMAX_RUNS):
    """Bisect the clock at each corner, the corners' runs side by side, until next_clocks has none left."""
    for round_number in range(1, 100):
        known = {corner: {} for corner in corners}
        for point in fmax_points(folder):
            what = kind(result("fmax", point, folder / point_name("fmax", point))["result"])
            if point[:3] in known and what != "not run":
                known[point[:3]][point[3]] = what
        active = [corner for corner in corners if len(known[corner]) < cap]
        share = max(1, at_once // max(1, len(active)))
        batch = [(*corner, clock) for corner in active for clock in next_clocks(known[corner], share)]
        if not batch:
            return
        print(f"sweeps: fmax round {round_number}: " + ", ".join(f"{corner_label(*point[:3])} {mhz(point[3])}"
                                                             for point in batch), file=sys.stderr, flush=True)
        run_points("fmax", batch, folder, at_once)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet sweeps over supply, temperature and clock.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--table", action="store_true", help="only write the CSV from the runs already made")
    parser.add_argument("--keep", action="store_true",
                        help="keep the runs already made and run only the points without one (not fmax)")
    parser.add_argument("--at-once", type=int, default=AT_ONCE, help=f"runs side by side (default {AT_ONCE})")
    parser.add_argument("--corner", choices=[corner[0] for corner in FMAX_CORNERS], action="append",
                        help="fmax: this corner only (repeat for more)")
    parser.add_argument("--clock", type=float, help="fmax: run this one clock, in Hz, with no search")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"folder of the sweeps' runs (default {RUNS})")
    parser.add_argument("--csv", type=Path, help="table to write (default doc/data/SWEEP.csv)")
    args = parser.parse_args(argv)
    if args.sweep != "fmax" and (args.corner or args.clock):
        parser.error("--corner and --clock are for fmax")
    if args.keep and (args.sweep == "fmax" or args.table):
        parser.error("--keep is for a sweep that runs its points (fmax keeps its runs anyway)")
    if args.clock is not None and not (args.clock > 0 and args.corner and len(args.corner) == 1):
        parser.error("--clock needs a clock above 0 and exactly one --corner")
    folder = args.runs / args.sweep
    table = args.csv or ROOT / DATA / f"{args.sweep}.csv"

    # runs
    corners = [corner for corner in FMAX_CORNERS if not args.corner or corner[0] in args.corner]
    if not args.table and args.clock is not None:
        run_points("fmax", [(*corners[0], args.clock)], folder, 1)
    elif not args.table and args.sweep == "fmax":
        search_fmax(corners, folder, args.at_once)
    elif not args.table:
        points = SWEEPS[args.sweep][2]
        if args.keep:
            points = [point for point in points
                      if not (folder / point_name(args.sweep, point) / "point.txt").is_file()]
        run_points(args.sweep, points, folder, args.at_once)

    # table
    points = fmax_points(folder) if args.sweep == "fmax" else SWEEPS[args.sweep][2]
    rows = [result(args.sweep, point, folder / point_name(args.sweep, point)) for point in points]
    notes, unresolved = [], []
    if args.sweep == "fmax":
        summary = fmax_summary(rows)
        notes = [f"fmax {text}" for _, (text, _) in sorted(summary.items())]
        unresolved = [corner for corner in corners if not summary.get(corner, ("", False))[1]]
        for corner in corners:
            print(f"sweeps: fmax {summary[corner][0] if corner in summary else corner_label(*corner) + ': not run'}",
                  file=sys.stderr)
    write_csv(args.sweep, rows, table, args.runs, notes)
    missing = [row for row in rows if row["value"] == "nan"]
    print(f"sweeps: wrote {table}; {len(rows) - len(missing)} of {len(rows)} points with a figure", file=sys.stderr)
    if args.clock is not None:
        return 1 if any(row["value"] == "nan" for row in rows if float(row["fclk_hz"]) == args.clock
                        and row["process"] == corners[0][0]) else 0
    return 1 if missing or unresolved or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
