# Long-read keeper bench measurement tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests"))

import pattern  # noqa: E402
from wavefile import write_waves  # noqa: E402
import keeper  # noqa: E402

PER, VDD, NS, US = 10e-9, 1.32, 1e-9, 1e-6
HIGH = 15 * US
RAMP = 0.05 * NS
START = [0x0000] + [0xFFFF] * 15


def step(points, when, old, new):
    points += [(when - RAMP / 2, old), (when + RAMP / 2, new)]


def keeper_waves(high=HIGH, droops=None, glitch=None, first=0xFFFF):
    """CLK with the second read's high phase stretched to `high`, Q of an ideal macro, and BL_rw.

    droops = {column: volts} sags BL_rw linearly over the long read; glitch = (bit, us) pulses Q high
    for 0.1 us that far into it; first is the word the first read returns.
    """
    stretch = high - PER / 2
    rises = [0.5 * PER, 1.5 * PER, 2.5 * PER + stretch]
    falls = [1.0 * PER, 2.0 * PER + stretch, 3.0 * PER + stretch]
    stop = 3.5 * PER + stretch
    clock = [(0, 0.0)]
    for rise, fall in zip(rises, falls):
        step(clock, rise, 0, VDD)
        step(clock, fall, VDD, 0)
    signals = {"clk": clock + [(stop, 0.0)]}
    for bit in range(16):
        q = [(0, 0.0)]
        one = first >> bit & 1
        step(q, rises[0] + 2 * NS, 0, VDD * one)
        step(q, rises[1] + 2 * NS, VDD * one, 0)
        if glitch and glitch[0] == bit:
            at = rises[1] + glitch[1] * US
            step(q, at, 0, VDD)
            step(q, at + 0.1 * US, VDD, 0)
        signals[f"q{bit}"] = q + [(stop, 0.0)]
    for bit in range(16):
        sag = (droops or {}).get(bit, 0.0)
        signals[f"blrw{bit}"] = [(0, VDD), (rises[1], VDD), (falls[1], VDD - sag), (falls[1] + 0.5 * NS, VDD), (stop, VDD)]
    return signals


def run(tmp_path, signals, names=keeper.COLUMNS, least=14 * US):
    waves, expect = tmp_path / "keeper.txt", tmp_path / "keeper.expect"
    write_waves(waves, signals, names)
    expect.write_text(pattern.expect_text(pattern.macro_keeper(), "check", start=START))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "keeper.py"), str(waves), str(expect),
                           "--per", str(PER), "--vdd", str(VDD), "--min-high", str(least)], capture_output=True, text=True)
    print(done.stderr, end="")
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_clean_long_read(tmp_path):
    code, figures = run(tmp_path, keeper_waves(droops={3: 0.040}))
    assert code == 0
    assert figures["errors"] == 0
    assert figures["long_high_us"] == pytest.approx(15.0, abs=1e-3)
    # the window ends 0.02 periods before CLK falls, when the sag has reached all but that share of 40 mV
    assert figures["blrw_droop_mv"] == pytest.approx(40.0 * (1 - 0.2e-9 / (HIGH - 0.2e-9)), abs=0.01)


@pytest.mark.parametrize("droops", [{2: 0.030, 9: 0.110}, {2: 0.110, 9: 0.030}])
def test_worst_column_droop_in_either_order(tmp_path, droops):
    code, figures = run(tmp_path, keeper_waves(droops=droops))
    assert code == 0
    assert figures["blrw_droop_mv"] == pytest.approx(110.0, abs=0.2)


def test_glitch_inside_the_long_read_counts(tmp_path):
    code, figures = run(tmp_path, keeper_waves(glitch=(7, 9.0)))
    assert code == 0
    assert figures["errors"] == 1


def test_wrong_first_read_counts(tmp_path):
    code, figures = run(tmp_path, keeper_waves(first=0xFFF0))
    assert code == 0
    assert figures["errors"] == 4


def test_short_high_phase_fails(tmp_path):
    code, _ = run(tmp_path, keeper_waves(high=3 * US))
    assert code == 2


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run(tmp_path, keeper_waves(), names=keeper.COLUMNS[:-2])[0] == 2
    broken = tmp_path / "broken.txt"
    broken.write_text("0 1 0 x\n")
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "keeper.py"), str(broken),
                           str(ROOT / "benches" / "macro_keeper.expect"), "--per", str(PER), "--vdd", str(VDD),
                           "--min-high", "1e-5"], capture_output=True, text=True)
    assert done.returncode == 2
