#!/usr/bin/env python3
# March C- self-test bench on the model

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CASES = [
    "fault_free",
    "fault_free_0v85",
    "stuck_at_0",
    "stuck_at_1",
    "no_rise",
    "coupling_up",
    "coupling_down",
    "alias",
    "low_supply",
]

CHECK = re.compile(r"^check (\S+) (\S+): (ok|FAIL) \(")
SUMMARY = re.compile(r"^case (\S+): (\d+) checks, (\d+) failed$")
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def summarise(text, case):
    """(checks, failed) of one case's log; its summary must agree with its check lines."""
    lines = text.splitlines()
    results = [m.groups() for m in map(CHECK.match, lines) if m]
    summaries = [m.groups() for m in map(SUMMARY.match, lines) if m]
    if len(summaries) != 1:
        raise BenchError(f"case {case}: {len(summaries)} summary lines, not 1")
    name, checks, failed = summaries[0][0], int(summaries[0][1]), int(summaries[0][2])
    if name != case:
        raise BenchError(f"case {case}: summary names case {name}")
    if any(result[0] != case for result in results):
        raise BenchError(f"case {case}: a check line names another case")
    if checks == 0 or checks != len(results):
        raise BenchError(f"case {case}: summary counts {checks} checks, the log has {len(results)}")
    if failed != sum(result[2] == "FAIL" for result in results):
        raise BenchError(f"case {case}: summary counts {failed} failed checks, the log has another number")
    return checks, failed


def run(command, log, timeout=TIMEOUT_S):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {timeout} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise BenchError(f"{command[0]} exited with {done.returncode} (log {log})")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model/sram16x16_model.sv")
    parser.add_argument("--params", default="model/params_tt.txt")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/bist/local/sim"))
    args = parser.parse_args()

    work = (ROOT / args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for path in (args.model, args.params):
        if not (ROOT / path).is_file():
            raise BenchError(f"missing {path}")

    # compile bench, self-test and model
    image = work / "tb_bist.vvp"
    print(f"compiling {args.model} with the self-test", flush=True)
    run(["iverilog", "-g2012", "-o", str(image), "tb/tb_bist.sv", "rtl/bist_marchcm.sv", args.model],
        work / "compile.log")

    # run each case
    total = 0
    for case in CASES:
        text = run(["vvp", "-n", str(image), f"+case={case}", f"+sram_params={args.params}"],
                   work / f"{case}.log")
        for line in text.splitlines():
            if line.startswith("check ") and not line.split(": ", 1)[1].startswith("ok"):
                print(line)
        checks, failed = summarise(text, case)
        print(f"case {case}: {checks} checks, {failed} failed", flush=True)
        total += failed

    print(f"failures = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bist_sim: {error}", file=sys.stderr)
        sys.exit(1)
