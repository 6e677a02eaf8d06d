#!/usr/bin/env python3
# Reset test of the March C- self-test in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")
TIMEOUT_S = 60


class BenchError(Exception):
    pass


def unknown_outputs(text):
    """The one unknown_outputs figure of the bench's log."""
    found = [int(m.group(1)) for m in map(FIGURE.match, text.splitlines()) if m]
    if len(found) != 1:
        raise BenchError(f"{len(found)} unknown_outputs lines in the log, not 1")
    return found[0]


def run(command, log):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {TIMEOUT_S} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stdout.write(done.stdout + done.stderr)
        raise BenchError(f"{command[0]} exited with {done.returncode} (log {log})")
    return done.stdout


def main():
    work = (ROOT / os.environ.get("SIGNOFF_DIR", "build/bist/local/reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # compile and run the reset bench
    image = work / "tb_bist_reset.vvp"
    print("compiling the reset bench", flush=True)
    run(["iverilog", "-g2012", "-o", str(image), "tb/tb_bist_reset.sv", "rtl/bist_marchcm.sv"], work / "compile.log")
    text = run(["vvp", "-n", str(image)], work / "reset.log")

    # print the samples, then the figure once
    count = unknown_outputs(text)
    for line in text.splitlines():
        if ": outputs " in line:
            print(line)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bist_reset: {error}", file=sys.stderr)
        sys.exit(1)
