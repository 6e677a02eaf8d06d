#!/usr/bin/env python3
"""Block benches at the specification's crossings

Runs the blocks' short benches (block_column, block_control) and the array's and bitcell's own (array_leakage,
cell_margins) with `signoff sim` at the five crossings of process, temperature and supply that bound the
specification, at most two runs at a time, each into build/crossings/BENCH_CROSSING, and writes doc/crossings.md
from what the runs left there. It is `make crossings`, outside `make test` and CI.

    python3 benches/crossings.py            run every bench at every crossing, then write the table
    python3 benches/crossings.py --table    write the table from the runs already in build/crossings
    python3 benches/crossings.py --only 'block_control_*'    run again only these, then write the whole table

Each run is one simulation with nominal devices: signoff sim takes --samples 0 (it refuses 1), which leaves out
the 200-sample margin rows and runs cell_margins once without a mismatch draw. A run passes when signoff sim
exited 0, ngspice ran to the end with no error and no start state on a missing node, the bench printed every one
of its figures, and those figures pass the bench's test below. The exit status is 1 when any run fails.
"""
import argparse
import concurrent.futures
import fnmatch
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sram16x16.toml"
RUNS = Path("build/crossings")
TABLE = Path("doc/crossings.md")
# the other cores of the machine are busy: two ngspice runs at a time, one thread each (signoff sets that)
AT_ONCE = 2


class Crossing(NamedTuple):
    name: str
    process: str
    temp: float  # C
    vdd: float  # V
    fclk: float  # Hz, for the clocked benches

    def __str__(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


class Bench(NamedTuple):
    figures: tuple  # printed by the deck (run.log) or its post script (post.log)
    zero: tuple = ()  # must be 0
    positive: tuple = ()  # must be above 0
    clocked: bool = False  # takes the crossing's fclk
    test: str = ""


# the low-supply corners at the temperature that slows them most, the fast corner at both supply ends, and the
# stretch supply at the corner whose input latches closed last there
CROSSINGS = [
    Crossing("ss_m40c_0v85", "ss", -40, 0.85, 20e6),
    Crossing("ff_85c_0v85", "ff", 85, 0.85, 20e6),
    Crossing("sf_m40c_0v85", "sf", -40, 0.85, 20e6),
    Crossing("fs_85c_0v85", "fs", 85, 0.85, 20e6),
    Crossing("ff_85c_1v32", "ff", 85, 1.32, 100e6),
    Crossing("sf_m40c_0v75", "sf", -40, 0.75, 10e6),
]

BENCHES = {
    "block_control": Bench(
        ("errors", "wl_errors", "enable_errors", "data_errors", "order_errors", "t_clk_wlen_ns", "t_clk_wl_ns",
         "pch_wl_gap_ns", "wl_pch_gap_ns", "enable_gap_ns", "wl_glitch_mv"),
        zero=("errors",), positive=("t_clk_wlen_ns", "t_clk_wl_ns", "pch_wl_gap_ns", "wl_pch_gap_ns", "enable_gap_ns"),
        clocked=True, test="no wrong wordline, enable or latched bit, and every phase gap above 0 (measure/control.py)"),
    "block_column": Bench(
        ("errors", "write1_ns", "write0_ns", "bl_low_mv", "pch_ns", "pch_restore_pct", "read1_ns", "read0_ns",
         "q_high_pct", "q_low_pct", "blrw_droop_mv", "read_bump_mv"),
        zero=("errors",), positive=("write1_ns", "write0_ns", "pch_ns", "read1_ns", "read0_ns"),
        clocked=True, test="no wrong state or output, and every write, precharge and read delay above 0"),
    "array_leakage": Bench(
        ("leak_all0_na_per_bit", "leak_all1_na_per_bit", "leak_na_per_bit"),
        positive=("leak_all0_na_per_bit", "leak_all1_na_per_bit"),
        test="both leakages above 0 (a sign slip shows); the 2 nA row is signoff's and sets its exit status"),
    "cell_margins": Bench(
        ("rsnm_mv", "wm_mv"), positive=("rsnm_mv", "wm_mv"),
        test="read and write margins of the nominal cell above 0; the 200-sample rows are signoff run's"),
}

# ngspice lines that void a run, and a start state on a node that is not there
STOPS = re.compile(r"^.*(timestep too small|simulation\(s\) aborted|^\s*(error|fatal)\b|"
                   r"ic on non-existent node|no such vector).*$", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


def command(bench, crossing, out):
    words = ["signoff", "sim", CONFIG, bench, "--corner", crossing.process,
             "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}"]
    words += ["--at", f"fclk={crossing.fclk:.0f}"] * BENCHES[bench].clocked
    return words + ["--samples", "0", "-j", "1", "--out", str(out)]


def simulate(bench, crossing, runs):
    """Run one bench at one crossing; record signoff's output, exit status and CPU time beside its folders."""
    out = runs / f"{bench}_{crossing.name}"
    words = command(bench, crossing, out)
    started = time.time()
    process = subprocess.Popen(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    process.stdout.close()
    # wait4 gives the CPU time of signoff and of every process it waited for: extraction, ngspice, post script
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(output)
    (out / "crossing.txt").write_text(
        "# one run of benches/crossings.py\n"
        f"command = {' '.join(words)}\nexit = {process.returncode}\n"
        f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}\nwall_s = {time.time() - started:.1f}\n")
    print(f"crossings: {out.name}: exit {process.returncode}, {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU min",
          file=sys.stderr, flush=True)


def read_values(text):
    """{name: last value} of the lines 'name = value'; a value that is no number is nan."""
    found = {}
    for name, word in VALUE.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            found[name] = math.nan
    return found


def result(bench, out):
    """(passed, result text, run text) of one run folder."""
    settings = BENCHES[bench]
    record = out / "crossing.txt"
    if not record.is_file():
        return False, "FAIL: not run (no crossing.txt)", out.name
    facts = read_values(record.read_text())
    if "exit" not in facts or "cpu_s" not in facts:
        return False, f"FAIL: {record.name} is garbled", out.name
    folders = sorted((out / "spec" / bench).glob("*/run.log"))
    if len(folders) != 1:
        return False, f"FAIL: {len(folders)} run logs in {out / 'spec' / bench}", out.name
    log = folders[0]
    run = (f"{out.name}/{log.parent.name}, {time.strftime('%Y-%m-%d %H:%M', time.localtime(log.stat().st_mtime))},"
           f" {facts['cpu_s'] / 60:.2f} CPU min")
    text = log.read_text(errors="replace")
    post = log.with_name("post.log")
    values = read_values(text + "\n" + (post.read_text(errors="replace") if post.is_file() else ""))
    misses = [f"ngspice: {match[0].strip()[:100]}" for match in STOPS.finditer(text)][:2]
    if facts["exit"] != 0:
        said = (out / "sim.log").read_text(errors="replace") if (out / "sim.log").is_file() else ""
        reason = next((line for line in said.splitlines() if re.search(r"fail|miss|ngspice|error", line, re.I)), "")
        misses.append(f"signoff sim exited {facts['exit']:g}" + (f": {reason.strip()[:160]}" if reason else ""))
    shown = {name: values[name] for name in settings.figures if not math.isnan(values.get(name, math.nan))}
    misses += [f"printed no {name}" for name in settings.figures if name not in shown]
    misses += [f"{name} = {shown[name]:g}" for name in settings.zero if name in shown and shown[name] != 0]
    misses += [f"{name} = {shown[name]:.4g}, not above 0" for name in settings.positive if name in shown and not shown[name] > 0]
    figures = ", ".join(f"{name} {value:.4g}" for name, value in shown.items())
    if misses:
        return False, "FAIL: " + "; ".join(misses) + (f". {figures}" if figures else ""), run
    return True, "PASS: " + figures, run


def table(runs, crossings=CROSSINGS, benches=BENCHES):
    """The text of doc/crossings.md and whether every run passed."""
    lines = [f"Generated by benches/crossings.py (make crossings) from the runs in {RUNS}; edit the script, not this file.",
             "", "# Block benches at the specification's crossings", "",
             "One `signoff sim` run of each bench at each crossing, nominal devices (no mismatch draw), the drawn array",
             "extracted (capacitance only) wherever a bench holds it. A run passes when signoff sim exits 0, ngspice runs",
             "to the end with no error, the bench prints every figure and:", ""]
    lines += [f"- {name}: {bench.test}" for name, bench in benches.items()]
    lines += ["", "The clocked benches run at 20 MHz at 0.85 V, 10 MHz at 0.75 V and 100 MHz at 1.32 V, with inputs changing",
              "0.05 ns after each rising clock edge, the stated hold. Each figure is defined where it is",
              "printed (benches/blocks/column.sp, measure/control.py, the array and cell decks). CPU minutes are those of",
              "the whole signoff sim (extraction, ngspice and post script).", "",
              "| Block bench | Crossing | Result | Run |", "|---|---|---|---|"]
    passed = True
    for name, bench in benches.items():
        for crossing in crossings:
            ok, text, run = result(name, runs / f"{name}_{crossing.name}")
            passed &= ok
            where = str(crossing) + (f", {crossing.fclk / 1e6:g} MHz" if bench.clocked else "")
            lines.append(f"| {name} | {where} | {text.replace('|', '/')} | {run} |")
    return "\n".join(lines) + "\n", passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the specification's crossings; write doc/crossings.md.")
    parser.add_argument("--table", action="store_true", help="only write the table from the runs in build/crossings")
    parser.add_argument("--only", nargs="+", metavar="PATTERN", help="run only the runs BENCH_CROSSING that match")
    parser.add_argument("--at-once", type=int, default=AT_ONCE, help=f"runs side by side (default {AT_ONCE})")
    args = parser.parse_args(argv)
    if not args.table:
        # the control runs are the longest: start them first
        jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS
                if not args.only or any(fnmatch.fnmatch(f"{bench}_{crossing.name}", only) for only in args.only)]
        with concurrent.futures.ThreadPoolExecutor(args.at_once) as pool:
            for done in [pool.submit(simulate, bench, crossing, RUNS) for bench, crossing in jobs]:
                done.result()
    text, passed = table(ROOT / RUNS)
    (ROOT / TABLE).write_text(text)
    print(f"crossings: wrote {TABLE}; {'every run passed' if passed else 'some runs FAILED'}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
