#!/usr/bin/env python3
# Reset test of the March C- self-test in Icarus

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bist_sim import ROOT, BenchError, run  # noqa: E402  (one way to run Icarus for both benches)

FIGURE = re.compile(r"^unknown_outputs = (\d+)$")
TIMEOUT_S = 60


def unknown_outputs(text):
    """The one unknown_outputs figure of the bench's log."""
    found = [int(m.group(1)) for m in map(FIGURE.match, text.splitlines()) if m]
    if len(found) != 1:
        raise BenchError(f"{len(found)} unknown_outputs lines in the log, not 1")
    return found[0]


def main():
    work = (ROOT / os.environ.get("SIGNOFF_DIR", "build/bist/local/reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # compile and run the reset bench
    image = work / "tb_bist_reset.vvp"
    print("compiling the reset bench", flush=True)
    run(["iverilog", "-g2012", "-o", str(image), "tb/tb_bist_reset.sv", "rtl/bist_marchcm.sv"], work / "compile.log", TIMEOUT_S)
    text = run(["vvp", "-n", str(image)], work / "reset.log", TIMEOUT_S)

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
