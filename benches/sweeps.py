#!/usr/bin/env python3
"""Datasheet sweeps: the checkerboard pass/fail map and read access against supply

    python3 benches/sweeps.py shmoo       macro_rw (checkerboard and inverse, 16 words, 20 MHz) at the sf corner
                                          over supply and temperature: doc/data/shmoo.csv (make shmoo)
    python3 benches/sweeps.py access      macro_access over supply at each corner's own temperature (and ss at
                                          85 C, the access row's other end): doc/data/access.csv (make access-sweep)
    python3 benches/sweeps.py model       model_check at each corner's own supply and temperature:
                                          doc/data/model.csv, and the margin sweeps of doc/img/margins.png
    python3 benches/sweeps.py SWEEP --table    write the CSV again from the runs already in build/sweeps/SWEEP

Each point is one `signoff sim` run of the bench, nominal devices, extracted array, into
build/sweeps/SWEEP/POINT, at most --at-once runs side by side (one ngspice thread each). The CSV records every
point, failures and stopped runs too, with the run folder, its date and the commit it ran on. The exit status is
1 when a point has no figure (a stopped simulation or a missing figure): the map records it, and says why.

The shmoo runs at sf, the corner of the weakest write margin (sf, -40 C) and of the 0.75 V failures of run C.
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
    # name: (bench, figure, fclk, [(process, temp, vdd), ...])
    "shmoo": ("macro_rw", "errors", 20e6,
              [("sf", temp, vdd) for temp in (-40, 27, 85) for vdd in (0.70, 0.75, 0.80, 0.85, 1.00)]),
    # 20 MHz, the clock that the specification sets at 0.85 V: at 100 MHz a read at ss, -40 C, 0.85 V did
    # not reach Q (Q0 did not switch; the cause was not analysed), so one clock of 20 MHz serves every supply
    "access": ("macro_access", "t_access_ns", 20e6,
               [(process, temp, vdd)
                for process, temp in (("ss", -40), ("ss", 85), ("sf", -40), ("tt", 27), ("fs", 85), ("ff", 85))
                for vdd in (0.85, 1.00, 1.08, 1.20, 1.32)]),
}
# the model's check at each corner's own supply and temperature: its margin sweeps draw doc/img/margins.png
SWEEPS["model"] = ("model_check", "access_error_pct", 100e6,
                   [("tt", 27, 1.2), ("ss", -40, 1.08), ("ff", 85, 1.32), ("sf", -40, 1.08), ("fs", 85, 1.32)])
FIELDS = ["process", "temp_c", "vdd_v", "fclk_hz", "figure", "value", "result", "cpu_min", "run", "date", "commit"]


def point_name(process, temp, vdd):
    return f"{process}_{temp:g}C_{vdd:.2f}V"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "") if done.returncode == 0 else "unknown"


def simulate(sweep, point, out):
    """One signoff sim run; its output, exit status, CPU time and commit go to out/point.txt."""
    bench, _, fclk, _ = SWEEPS[sweep]
    process, temp, vdd = point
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
    bench, figure, fclk, _ = SWEEPS[sweep]
    process, temp, vdd = point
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
    # a deck's log is run.log; a command bench's is command.log
    logs = sorted((ROOT / out / "spec" / bench).glob("*/run.log")) or \
        sorted((ROOT / out / "spec" / bench).glob("*/command.log"))
    if len(logs) != 1:
        row["result"] = f"no run log ({len(logs)} found)"
        return row
    row["date"] = time.strftime("%Y-%m-%d", time.localtime(logs[0].stat().st_mtime))
    log = logs[0].read_text(errors="replace")
    post = logs[0].with_name("post.log")
    said = log + "\n" + (post.read_text(errors="replace") if post.is_file() else "")
    value = read_values(said).get(figure, math.nan)
    stops = [match[0].strip() for match in STOPS.finditer(log)]
    where = re.search(r"timestep too small;\s*time\s*=\s*([\d.e+-]+)", log, re.I)
    if stops or math.isnan(value):
        row["result"] = ("stopped" + (f" at {float(where.group(1)) * 1e9:.0f} ns" if where else "")
                         + (f": {stops[0][:80]}" if stops else ": no figure printed"))
        return row
    row["value"] = f"{value:g}"
    if figure == "errors":
        row["result"] = "pass" if value == 0 else f"fail, {value:g} wrong bits"
    else:
        row["result"] = "measured"  # judged by its row in signoff run, not here
    return row


def write_csv(sweep, rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/sweeps.py {sweep} from the runs in {RUNS / sweep}; "
                     "edit the script, not this file\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet sweeps over supply and temperature.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--table", action="store_true", help="only write the CSV from the runs already made")
    parser.add_argument("--at-once", type=int, default=AT_ONCE, help=f"runs side by side (default {AT_ONCE})")
    args = parser.parse_args(argv)
    points = SWEEPS[args.sweep][3]
    folder = RUNS / args.sweep
    if not args.table:
        with concurrent.futures.ThreadPoolExecutor(args.at_once) as pool:
            for done in [pool.submit(simulate, args.sweep, point, folder / point_name(*point)) for point in points]:
                done.result()
    rows = [result(args.sweep, point, folder / point_name(*point)) for point in points]
    write_csv(args.sweep, rows, ROOT / DATA / f"{args.sweep}.csv")
    missing = [row for row in rows if row["value"] == "nan"]
    print(f"sweeps: wrote {DATA / args.sweep}.csv; {len(rows) - len(missing)} of {len(rows)} points with a figure",
          file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
