#!/usr/bin/env python3
"""Datasheet sweeps: the checkerboard pass/fail map, the highest clock, the minimum clock phases and read access

    python3 benches/sweeps.py shmoo       macro_rw (checkerboard and inverse, 16 words, 20 MHz) at the sf corner
                                          over supply (0.60 to 1.00 V) and temperature: doc/data/shmoo.csv (make shmoo)
    python3 benches/sweeps.py fmax        macro_window (writes and reads with the inputs valid only over the stated
                                          setup and hold) at 0.85 V, every corner at -40 and 85 C: the highest clock
                                          that reads 0 wrong bits, by bisection: doc/data/fmax.csv (make fmax)
    python3 benches/sweeps.py phases      macro_window at ss, -40 C at 0.85 V (20 MHz), 1.08 and 1.32 V (100 MHz) with
                                          the clock's high phase thigh moved: t_CH,min and t_CL,min, by bisection:
                                          doc/data/phases.csv (make phases)
    python3 benches/sweeps.py access      macro_access over supply at each corner's own temperature (and ss at
                                          85 C, the access row's other end): doc/data/access.csv (make access-sweep)
    python3 benches/sweeps.py model       model_check at each corner's own supply and temperature:
                                          doc/data/model.csv, and the margin sweeps of doc/img/margins.png
    python3 benches/sweeps.py SWEEP --table    write the CSV again from the runs already in build/sweeps/SWEEP
    python3 benches/sweeps.py SWEEP --keep     run only the points that have no run in build/sweeps/SWEEP yet
    python3 benches/sweeps.py fmax --corner ss --temp -40 --clock 60e6    one fmax point alone, no search

Each point is one `signoff sim` run of the bench, nominal devices, extracted array, into
build/sweeps/SWEEP/POINT, at most --at-once runs side by side (one ngspice thread each), and at most SLOTS runs
on the machine over every sweep started side by side (each run holds one of the lock files in
build/sweeps/.slots while it runs). The CSV records every point, failures and stopped runs too, with the run
folder, its date and the commit it ran on, and says in its header which bench and figure it comes from. The exit
status is 1 when a point has no figure (a stopped simulation or a missing figure), or when a search ends without
a pass and a fail beside it one grid step apart: the table records it, and says why.

The shmoo runs at sf, the corner of the weakest write margin (sf, -40 C) and of the 0.75 V failures of run C,
down to 0.60 V, the model's supply floor for the cell there (mean minus four sigma of its weaker margin at zero),
so that the map shows whether the periphery or the cell sets the macro's floor.

The fmax figure is the macro_window bench's wrong bits (macro_window.errors, 0 for a pass): seven cycles, two
writes and four reads with every input valid only from the stated setup before the rising edge to the stated
hold after it, so the clock's limit includes the inputs' way through the latches and the decoder at the stated
setup (the checkerboard bench, macro_rw, holds its inputs over the whole low phase and costs about seven times the
CPU time a run). The search bisects the clock on a 5 MHz grid from 50 MHz upward at each of the ten points
(five corners, -40 and 85 C, 0.85 V). Both ends are run first: 50 MHz, since the datasheet shows that it
passes, and 230 MHz, the fastest clock at which the bench still sees its own window (its inputs open 1.85 ns
before each rising edge and return to the other level half a period from it, and measure/window.py tells the
two apart within 0.45 of a period; at 270 MHz the stimulus itself runs out of time). A pass at 230 MHz ends the
search there, with no failing clock within the bench's reach. Where the search fails below it, the two writes
are the first to fail (their words read back as before them): the half-cycle high phase no longer holds a write,
3.45 ns at ss, -40 C, 145 MHz.
A run with no figure (a stopped transient, a time-out, a refused readback) is no pass, and the search runs once
more one step above it, for a run that fails.

The phases search the clock's high phase thigh (a parameter of the deck, per/2 unless set; the clock rises at
the cycle's start and falls thigh later) at the supply's stated clock, on a 0.1 ns grid: t_CH,min is the
shortest thigh that reads 0 wrong bits, t_CL,min the shortest per - thigh. They run at ss, -40 C, the slowest
corner (--corner and --temp choose another). Each search starts from a bracket set by the circuit, both ends
taken as pass and fail and run only when the search ends on them: the low phase must hold the fall sequence
(CLK's fall to PCH_B low and both latches open, 1.85 ns at ss, -40 C, 0.85 V: a shorter one fails), and
then the bitlines' precharge and the inputs' way through the latches and decoder before the rise; the high
phase must hold the write and the read (the read access, CLK to Q, is 3.4 ns at ss, -40 C, 0.85 V and 1.6 ns
at 1.08 V; a write too short leaves the cells as they were). A bracket end that turns out wrong widens the
search, to per/2 on the pass side and 0.1 ns on the fail side. A run at per/2, should a search reach it, serves
both searches of its supply.

With more runs at once than searches under way, each search splits its bracket into more parts; a search
starts its next runs as soon as its last one ends, the searches with the fewest runs first. Runs already in
build/sweeps/SWEEP count, so an interrupted search goes on where it stopped (make fmax and make phases empty
the folder first).
"""
import argparse
import concurrent.futures
import csv
import fcntl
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
SLOTS = 4  # runs at once on the machine, over every sweep started side by side
SLOT_POLL_S = 0.1  # a run that waits for a slot looks again this often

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
    # points chosen by the searches; phases' points carry the high phase thigh (s) as a fifth field
    "fmax": ("macro_window", "errors", []),
    "phases": ("macro_window", "errors", []),
}
ABOUT = {
    "shmoo": "wrong bits of the checkerboard and its inverse in all 16 words (0 passes)",
    "access": "read access from CLK's rise to the last Q crossing",
    "model": "the model's read access against the transistor macro's",
    "fmax": "wrong bits of two writes and four reads with every input valid only over the stated setup and hold "
            "(0 passes), against the clock at 0.85 V, half-cycle high phase",
    "phases": "wrong bits of two writes and four reads with every input valid only over the stated setup and "
              "hold (0 passes), against the clock's high phase thigh (tlow = per - thigh) at the supply's clock",
}
FIELDS = ["process", "temp_c", "vdd_v", "fclk_hz", "figure", "value", "result", "cpu_min", "run", "date", "commit"]
PHASE_FIELDS = FIELDS[:4] + ["thigh_ns", "tlow_ns"] + FIELDS[4:]

# fmax points, grid and bounds
FMAX_CORNERS = [(process, temp, 0.85) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 85)]
FMAX_STEP = 5e6
FMAX_LOW, FMAX_HIGH = 50e6, 230e6
FMAX_RUNS = 12  # a point's most runs, should stopped runs keep the bracket open

# the phases' corner, grid and brackets: supply: (clock, {phase: (pass end, fail end)}), each end taken as
# pass or fail and run only when the search ends on it. The low phase must hold the fall sequence (1.85 ns
# at ss, -40 C, 0.85 V; 0.35 ns at ff, 85 C, 1.32 V) and the inputs' way through the opened latches and the
# decoder (at most the 2.0 ns setup); the high phase the write and the read (CLK to Q 3.4 ns at ss, -40 C,
# 0.85 V, 1.6 ns at 1.08 V).
PHASE_CORNER = ("ss", -40)
PHASE_STEP = 0.1e-9
PHASE_RUNS = 12  # a search's most runs
PHASES = {
    0.85: (20e6, {"high": (4.5e-9, 1.5e-9), "low": (4.0e-9, 1.8e-9)}),
    1.08: (100e6, {"high": (2.5e-9, 0.5e-9), "low": (3.0e-9, 0.8e-9)}),
    1.32: (100e6, {"high": (2.0e-9, 0.4e-9), "low": (2.5e-9, 0.5e-9)}),
}
PHASE_NAMES = {"high": "t_CH,min", "low": "t_CL,min"}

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
    process, temp, vdd, fclk = point[:4]
    name = f"{process}_{temp:g}C_{vdd:.2f}V"
    if sweep == "phases":
        return f"{name}_{fclk / 1e6:g}MHz_thigh{point[4] * 1e9:.1f}ns"
    return f"{name}_{fclk / 1e6:g}MHz" if sweep == "fmax" else name


POINT_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(-?[\d.]+)C_([\d.]+)V_([\d.]+)MHz$")
PHASE_POINT_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(-?[\d.]+)C_([\d.]+)V_([\d.]+)MHz_thigh([\d.]+)ns$")


def fmax_points(folder):
    """The fmax points whose run folders are under folder, by corner and clock."""
    found = [POINT_NAME.match(path.name) for path in Path(folder).glob("*") if path.is_dir()]
    points = [(m[1], float(m[2]), float(m[3]), float(m[4]) * 1e6) for m in found if m]
    return sorted(points, key=lambda point: (point[:3], point[3]))


def phase_points(folder):
    """The phases points whose run folders are under folder, by corner, supply, clock and high phase."""
    found = [PHASE_POINT_NAME.match(path.name) for path in Path(folder).glob("*") if path.is_dir()]
    points = [(m[1], float(m[2]), float(m[3]), float(m[4]) * 1e6, round(float(m[5]) * 10) * 1e-10)
              for m in found if m]
    return sorted(points)


def search_points(sweep, folder):
    return phase_points(folder) if sweep == "phases" else fmax_points(folder)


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


def take_slot(folder):
    """An open lock file in folder that no other run holds, once one is free: the machine's share of runs."""
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(SLOTS):
            handle = open(folder / f"slot{number}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(SLOT_POLL_S)


def sim_words(sweep, point, out):
    """The signoff sim command of one point: corner, supply, temperature and clock in full, thigh for phases."""
    bench = SWEEPS[sweep][0]
    process, temp, vdd, fclk = point[:4]
    words = ["signoff", "sim", CONFIG, bench, "--corner", process, "--at", f"vdd={vdd:g}",
             "--at", f"temp={temp:g}", "--at", f"fclk={fclk:.0f}"]
    if len(point) == 5:
        words += ["--at", f"thigh={point[4]:.6g}"]
    return words + ["--samples", "0", "-j", "1", "--out", str(out)]


def simulate(sweep, point, out):
    """One signoff sim run; its output, exit status, CPU time and commit go to out/point.txt."""
    words = sim_words(sweep, point, out)
    slot = take_slot(ROOT / RUNS / ".slots")
    try:
        started, checked_out = time.time(), commit()
        child = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = child.stdout.read()
        child.stdout.close()
        _, status, usage = os.wait4(child.pid, 0)
    finally:
        slot.close()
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
    process, temp, vdd, fclk = point[:4]
    row = dict(process=process, temp_c=f"{temp:g}", vdd_v=f"{vdd:.2f}", fclk_hz=f"{fclk:.0f}")
    if sweep == "phases":
        row.update(thigh_ns=f"{point[4] * 1e9:.1f}", tlow_ns=f"{(1 / fclk - point[4]) * 1e9:.1f}")
    row.update(figure=figure, value="nan", result="", cpu_min="", run=str(out), date="", commit="")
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


def next_steps(known, count=1, low=0, high=1, top=1, bottom=0, run_low=False, run_high=False):
    """The next grid numbers to run in one search, from {number: kind} of its runs so far; [] once it is over.

    Numbers grow from the easy end (bottom) to the hard end (top): passes lie below fails. low and high are
    the bracket's ends, taken as pass and fail and run only when the search ends on them (at once, with
    run_low and run_high). A low end that is no pass moves the pass end to bottom; a high end that passes
    moves the fail end to top. The bracket runs from the highest pass to the lowest run above it that is no
    pass; count numbers split it. Where the bracket closes on a run with no figure, one more runs a step
    above it.
    """
    known = {number: what for number, what in known.items() if bottom <= number <= top}
    chosen = []
    for end, wanted in ((low, run_low), (high, run_high)):
        # the high end waits for nothing but a low end that is no pass
        if wanted and end not in known and count > 0 and (end == low or known.get(low, "pass") == "pass"):
            chosen.append(end)
            count -= 1
    if count <= 0:
        return chosen
    passes = [number for number, what in known.items() if what == "pass"]
    if passes:
        lower = max(passes)
    elif low not in known:
        lower = low
    elif bottom not in known:
        lower = bottom
    else:
        return []  # the easy end is no pass: nothing passes
    above = sorted(number for number, what in known.items() if number > lower and what != "pass")
    if above:
        upper = above[0]
    elif high > lower and high not in known:
        upper = high
    else:
        upper = top
    if lower >= upper:
        return chosen
    inside = [number for number in range(lower + 1, upper) if number not in known]
    if inside:
        for part in range(1, count + 1):
            aim = lower + (upper - lower) * part / (count + 1)
            spare = [number for number in inside if number not in chosen]
            if spare:
                chosen.append(min(spare, key=lambda number: (abs(number - aim), number)))
        return sorted(chosen)
    ends = [number for number in (lower, upper) if number not in known and number not in chosen]
    if ends or chosen:
        return sorted(chosen + ends)
    if known[upper] == "fail" or not passes:
        return []
    # the bracket ends on a run with no figure: look one step above it for a failing run
    beyond = upper + 1
    return [beyond] if beyond <= top and beyond not in known else []


def on_grid(value, origin, step, sign=1):
    """The grid number of value, counted from origin in steps (sign -1: downward), or None off the grid."""
    number = sign * (value - origin) / step
    return round(number) if abs(number - round(number)) < 1e-6 else None


def next_clocks(known, count=1, low=FMAX_LOW, high=FMAX_HIGH, step=FMAX_STEP):
    """The next clocks to run at one corner, from {fclk: kind} of its runs so far; [] once the search is over.

    low and high are run first, one a call when count is 1; a pass at high ends the search there.
    """
    numbers = {on_grid(clock, low, step): what for clock, what in known.items()}
    numbers.pop(None, None)
    top = on_grid(high, low, step)
    found = next_steps(numbers, count, 0, top, top, run_low=True, run_high=True)
    return [low + number * step for number in found]


class Search:
    """One bisection over the points of one sweep: which runs belong to it, and the points of its grid."""

    def __init__(self, label, number, point, low, high, top, run_ends=False):
        self.label, self.number, self.point = label, number, point
        self.low, self.high, self.top, self.run_ends = low, high, top, run_ends

    def known(self, kinds):
        found = {}
        for point, what in kinds.items():
            number = self.number(point)
            if number is not None and what != "not run":
                found[number] = what
        return found

    def next_points(self, kinds, count):
        found = next_steps(self.known(kinds), count, self.low, self.high, self.top, run_low=self.run_ends,
                           run_high=self.run_ends)
        return [self.point(number) for number in found]


def fmax_search(corner):
    def number(point):
        return on_grid(point[3], FMAX_LOW, FMAX_STEP) if len(point) == 4 and point[:3] == corner else None

    top = on_grid(FMAX_HIGH, FMAX_LOW, FMAX_STEP)
    return Search(corner_label(*corner), number, lambda number: (*corner, FMAX_LOW + number * FMAX_STEP),
                  0, top, top, run_ends=True)


def phase_of(which, per, thigh):
    """The phase that a search shortens: thigh itself, or the low phase per - thigh."""
    return thigh if which == "high" else per - thigh


def phase_search(process, temp, vdd, which, phases=PHASES, step=PHASE_STEP):
    """t_CH,min (which 'high') or t_CL,min ('low'): grid numbers count down from the half period."""
    fclk, ends = phases[vdd]
    per = 1 / fclk
    key = (process, float(temp), float(vdd), float(fclk))

    def number(point):
        if len(point) != 5 or tuple(point[:4]) != key:
            return None
        found = on_grid(phase_of(which, per, point[4]), per / 2, step, -1)
        return found if found is not None and found >= 0 else None

    def point(number):
        phase = per / 2 - number * step
        return (*key, round(phase_of(which, per, phase) / step) * step)

    pass_end, fail_end = ends[which]
    top = on_grid(step, per / 2, step, -1)
    label = f"{PHASE_NAMES[which]} {corner_label(process, temp, vdd)}, {mhz(fclk)}"
    return Search(label, number, point, on_grid(pass_end, per / 2, step, -1), on_grid(fail_end, per / 2, step, -1),
                  top)


def run_searches(sweep, searches, folder, at_once, cap):
    """Run the searches' next points, at most at_once side by side, each search's next as soon as its last
    has ended, until none has any left; a search stops at cap runs."""
    running = {}
    with concurrent.futures.ThreadPoolExecutor(at_once) as pool:
        while True:
            kinds = {point: kind(result(sweep, point, folder / point_name(sweep, point))["result"])
                     for point in search_points(sweep, folder)}
            busy = {search for search, _ in running.values()}
            flying = {point for _, point in running.values()}
            ready = [(search, search.next_points(kinds, 1)) for search in searches
                     if search not in busy and len(search.known(kinds)) < cap]
            # the searches with the fewest runs first, so that every search moves on
            ready = sorted((search for search, points in ready if points),
                           key=lambda search: len(search.known(kinds)))
            free = at_once - len(running)
            for index, search in enumerate(ready):
                if free <= 0:
                    break
                share = max(1, free // (len(ready) - index))
                for point in search.next_points(kinds, share)[:free]:
                    if point in flying:
                        continue
                    print(f"sweeps: {sweep} {search.label}: runs {point_name(sweep, point)}", file=sys.stderr,
                          flush=True)
                    future = pool.submit(simulate, sweep, point, folder / point_name(sweep, point))
                    running[future] = (search, point)
                    flying.add(point)
                    free -= 1
            if not running:
                return
            done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                del running[future]
                future.result()


def bracket_words(runs, step, show, beyond):
    """(words, resolved) of one search's runs [(x, kind, result)], passes expected at the lower x.

    The words: the highest pass, every run with no result between it and the lowest fail above it, that
    fail, and every fail or no result below the pass (`beyond` says where, as the reader's words for it).
    """
    runs = sorted(runs)
    passes = [x for x, what, _ in runs if what == "pass"]
    highest = max(passes) if passes else None
    fails = [x for x, what, _ in runs if what == "fail" and (highest is None or x > highest)]
    lowest = min(fails) if fails else None
    between = [(x, said) for x, what, said in runs if what == "none"
               and (highest is None or x > highest) and (lowest is None or x < lowest)]
    below = [(x, said) for x, what, said in runs if what in ("fail", "none") and highest is not None and x < highest]
    words = [f"passes at {show(highest)}" if highest is not None else f"no passing {beyond[0]}"]
    words += [f"no result at {show(x)} ({said.split(':')[0]})" for x, said in between]
    words += [f"fails at {show(lowest)}" if lowest is not None else f"no failing {beyond[0]} {beyond[1]}"]
    words += [f"{'fails' if said.startswith('fail') else 'no result'} {beyond[2]} at {show(x)}" for x, said in below]
    resolved = highest is not None and lowest is not None and not below and \
        lowest - highest <= step * (1 + len(between)) * 1.001
    return words, resolved


def row_kind(row):
    what = kind(row["result"])
    if what == "measured":
        raise ValueError(f"'{row['result']}' is no pass or fail")
    return "none" if what == "not run" else what


def fmax_summary(rows, step=FMAX_STEP):
    """{(process, temp, vdd): (text, resolved)} from fmax rows: highest pass, lowest fail above, no result between."""
    corners = {}
    for row in rows:
        clock = float(row["fclk_hz"])
        if not clock > 0:
            raise ValueError(f"clock '{row['fclk_hz']}' is no positive number")
        corner = (row["process"], float(row["temp_c"]), float(row["vdd_v"]))
        corners.setdefault(corner, []).append((clock, row_kind(row), row["result"]))
    summary = {}
    for corner, runs in corners.items():
        words, resolved = bracket_words(runs, step, mhz, ("clock", "above", "below it"))
        text = f"{corner_label(*corner)}: " + ", ".join(words)
        summary[corner] = (text + ("" if resolved else f"; not resolved to {mhz(step)}"), resolved)
    return summary


def ns(seconds):
    return f"{seconds * 1e9:.1f} ns"


def phase_summary(rows, step=PHASE_STEP):
    """{(process, temp, vdd, fclk, which): (text, resolved)} from phases rows: for each phase, the shortest
    that passes and the longest below it that fails, each run counted by the search whose side of the half
    period its thigh lies on."""
    searches = {}
    for row in rows:
        clock, thigh = float(row["fclk_hz"]), float(row["thigh_ns"]) * 1e-9
        per = 1 / clock if clock > 0 else math.nan
        if not (clock > 0 and 0 < thigh < per):
            raise ValueError(f"thigh '{row['thigh_ns']}' ns at '{row['fclk_hz']}' Hz is no phase of the period")
        corner = (row["process"], float(row["temp_c"]), float(row["vdd_v"]), clock)
        what = row_kind(row)
        for which in ("high", "low"):
            phase = phase_of(which, per, thigh)
            if phase <= per / 2 + step / 100:
                # a shorter phase is harder: the search's x is minus the phase, passes at the lower x
                searches.setdefault((*corner, which), []).append((-phase, what, row["result"]))
    summary = {}
    for key, runs in searches.items():
        words, resolved = bracket_words(runs, step, lambda x: ns(-x), ("phase", "shorter", "at a longer phase"))
        text = f"{PHASE_NAMES[key[4]]} {corner_label(*key[:3])}, {mhz(key[3])}: " + ", ".join(words)
        summary[key] = (text + ("" if resolved else f"; not resolved to {ns(step)}"), resolved)
    return summary


def mhz(clock):
    return f"{clock / 1e6:g} MHz"


def write_csv(sweep, rows, path, runs=RUNS, notes=()):
    bench, figure, _ = SWEEPS[sweep]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/sweeps.py {sweep} from the runs in {runs / sweep}; "
                     "edit the script, not this file\n")
        handle.write(f"# bench {bench}, figure {bench}.{figure}: {ABOUT[sweep]}\n")
        handle.writelines(f"# {note}\n" for note in notes)
        writer = csv.DictWriter(handle, PHASE_FIELDS if sweep == "phases" else FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def run_points(sweep, points, folder, at_once):
    with concurrent.futures.ThreadPoolExecutor(at_once) as pool:
        for done in [pool.submit(simulate, sweep, point, folder / point_name(sweep, point)) for point in points]:
            done.result()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet sweeps over supply, temperature, clock and phase.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--table", action="store_true", help="only write the CSV from the runs already made")
    parser.add_argument("--keep", action="store_true",
                        help="keep the runs already made and run only the points without one (not the searches)")
    parser.add_argument("--at-once", type=int, default=AT_ONCE, help=f"runs side by side (default {AT_ONCE})")
    parser.add_argument("--corner", choices=sorted({corner[0] for corner in FMAX_CORNERS}), action="append",
                        help="fmax: this corner only (repeat for more); phases: the corner (default "
                             f"{PHASE_CORNER[0]})")
    parser.add_argument("--temp", type=float, choices=sorted({corner[1] for corner in FMAX_CORNERS}),
                        action="append", help="fmax: this temperature only; phases: the temperature (default "
                                              f"{PHASE_CORNER[1]:g})")
    parser.add_argument("--clock", type=float, help="fmax: run this one clock, in Hz, with no search")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"folder of the sweeps' runs (default {RUNS})")
    parser.add_argument("--csv", type=Path, help="table to write (default doc/data/SWEEP.csv)")
    args = parser.parse_args(argv)
    searched = args.sweep in ("fmax", "phases")
    if not searched and (args.corner or args.temp):
        parser.error("--corner and --temp are for fmax and phases")
    if args.clock is not None and args.sweep != "fmax":
        parser.error("--clock is for fmax")
    if args.keep and (searched or args.table):
        parser.error("--keep is for a sweep that runs its points (the searches keep their runs anyway)")
    if args.at_once < 1:
        parser.error("--at-once needs at least 1")
    corners = [corner for corner in FMAX_CORNERS
               if (not args.corner or corner[0] in args.corner) and (not args.temp or corner[1] in args.temp)]
    if args.clock is not None and not (args.clock > 0 and len(corners) == 1):
        parser.error("--clock needs a clock above 0 and exactly one corner (--corner and --temp)")
    if args.sweep == "phases" and (len(args.corner or []) > 1 or len(args.temp or []) > 1):
        parser.error("phases runs at one corner and temperature")
    phase_corner = ((args.corner or [PHASE_CORNER[0]])[0], (args.temp or [PHASE_CORNER[1]])[0])
    folder = args.runs / args.sweep
    table = args.csv or ROOT / DATA / f"{args.sweep}.csv"
    searches = [fmax_search(corner) for corner in corners] if args.sweep == "fmax" else \
        [phase_search(*phase_corner, vdd, which) for vdd in PHASES for which in ("high", "low")]

    # runs
    if not args.table and args.clock is not None:
        run_points("fmax", [(*corners[0], args.clock)], folder, 1)
    elif not args.table and searched:
        run_searches(args.sweep, searches, folder, args.at_once, FMAX_RUNS if args.sweep == "fmax" else PHASE_RUNS)
    elif not args.table:
        points = SWEEPS[args.sweep][2]
        if args.keep:
            points = [point for point in points
                      if not (folder / point_name(args.sweep, point) / "point.txt").is_file()]
        run_points(args.sweep, points, folder, args.at_once)

    # table
    points = search_points(args.sweep, folder) if searched else SWEEPS[args.sweep][2]
    rows = [result(args.sweep, point, folder / point_name(args.sweep, point)) for point in points]
    notes, unresolved = [], []
    if args.sweep == "fmax":
        summary = fmax_summary(rows)
        notes = [f"fmax {text}" for _, (text, _) in sorted(summary.items())]
        unresolved = [corner for corner in corners if not summary.get(corner, ("", False))[1]]
        for corner in corners:
            print(f"sweeps: fmax {summary[corner][0] if corner in summary else corner_label(*corner) + ': not run'}",
                  file=sys.stderr)
    elif args.sweep == "phases":
        summary = phase_summary(rows)
        notes = [text for _, (text, _) in sorted(summary.items())]
        wanted = [(*phase_corner, vdd, PHASES[vdd][0], which) for vdd in PHASES for which in ("high", "low")]
        wanted = [(key[0], float(key[1]), float(key[2]), float(key[3]), key[4]) for key in wanted]
        unresolved = [key for key in wanted if not summary.get(key, ("", False))[1]]
        for key in wanted:
            said = summary[key][0] if key in summary else f"{PHASE_NAMES[key[4]]} {corner_label(*key[:3])}: not run"
            print(f"sweeps: {said}", file=sys.stderr)
    write_csv(args.sweep, rows, table, args.runs, notes)
    missing = [row for row in rows if row["value"] == "nan"]
    print(f"sweeps: wrote {table}; {len(rows) - len(missing)} of {len(rows)} points with a figure", file=sys.stderr)
    if args.clock is not None:
        return 1 if any(row["value"] == "nan" for row in rows if float(row["fclk_hz"]) == args.clock
                        and tuple(row[key] for key in ("process", "temp_c")) ==
                        (corners[0][0], f"{corners[0][1]:g}")) else 0
    return 1 if missing or unresolved or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
