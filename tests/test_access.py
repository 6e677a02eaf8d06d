# Read access time tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests"))

import access  # noqa: E402
import pattern  # noqa: E402
from wavefile import write_waves  # noqa: E402

PER, VDD, NS = 10e-9, 1.08, 1e-9
# CLK reaches the macro pin 0.3 ns late, with a 0.2 ns ramp
CLOCK_DELAY = 0.3 * NS


def step(points, when, old, new, ramp=0.1 * NS):
    points += [(when - ramp / 2, old), (when + ramp / 2, new)]


def clock(cycles):
    points = [(0, 0.0)]
    for cycle in range(cycles):
        step(points, (cycle + 0.5) * PER + CLOCK_DELAY, 0, VDD, 0.2 * NS)
        step(points, (cycle + 1) * PER + CLOCK_DELAY, VDD, 0, 0.2 * NS)
    return points + [(cycles * PER, 0.0)]


def macro_waves(cycles, delays, glitches=()):
    """CLK and Q; delays(cycle, bit, rising) gives each changing bit's delay after CLK, ns.

    glitches: (cycle, bit, ns) dips a bit that holds its level to the other rail for 0.2 ns."""
    signals = {"clk": clock(len(cycles))}
    q = {bit: [(0, 0.0)] for bit in range(16)}
    word = 0
    for cycle, _, new in pattern.expected_reads(cycles):
        edge = (cycle + 0.5) * PER + CLOCK_DELAY
        for bit in range(16):
            old_level, new_level = word >> bit & 1, new >> bit & 1
            if old_level != new_level:
                step(q[bit], edge + delays(cycle, bit, bool(new_level)) * NS, VDD * old_level, VDD * new_level)
        for glitch_cycle, bit, when in glitches:
            if glitch_cycle == cycle:
                level = VDD * (new >> bit & 1)
                step(q[bit], edge + when * NS, level, VDD - level)
                step(q[bit], edge + (when + 0.2) * NS, VDD - level, level)
        word = new
    signals |= {f"q{bit}": q[bit] + [(len(cycles) * PER, q[bit][-1][1])] for bit in range(16)}
    return signals


def run(tmp_path, signals, cycles, names=access.COLUMNS, vdd=VDD):
    waves, expect = tmp_path / "access.txt", tmp_path / "access.expect"
    write_waves(waves, signals, names)
    expect.write_text(pattern.expect_text(cycles, "check"))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "access.py"), str(waves), str(expect),
                           "--fclk", str(1 / PER), "--vdd", str(vdd)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def by_bit(rise, fall):
    return lambda cycle, bit, rising: (rise if rising else fall) + 0.05 * bit


@pytest.mark.parametrize("rise, fall", [(1.0, 1.6), (1.6, 1.0)])
def test_worst_of_both_edges(tmp_path, rise, fall):
    cycles = pattern.macro_access()
    code, figures, _ = run(tmp_path, macro_waves(cycles, by_bit(rise, fall)), cycles)
    assert code == 0
    assert figures["t_access_rise_ns"] == pytest.approx(rise + 0.75, abs=2e-3)
    assert figures["t_access_fall_ns"] == pytest.approx(fall + 0.75, abs=2e-3)
    assert figures["t_access_ns"] == pytest.approx(max(rise, fall) + 0.75, abs=2e-3)


def test_last_crossing_of_a_glitching_bit(tmp_path):
    cycles = pattern.macro_access()
    # Q5 rises at 0.8 ns, dips at 2.5 ns and is back at 2.7 ns
    signals = macro_waves(cycles, lambda cycle, bit, rising: 0.8, glitches=[(3, 5, 2.5)])
    code, figures, _ = run(tmp_path, signals, cycles)
    assert code == 0
    assert figures["t_access_rise_ns"] == pytest.approx(2.7, abs=2e-3)
    assert figures["t_access_fall_ns"] == pytest.approx(0.8, abs=2e-3)


def test_bits_that_hold_are_not_timed(tmp_path):
    cycles = [("w", 1, 0x0000), ("w", 2, 0x00FF), ("w", 3, 0x0F0F), ("r", 1), ("r", 2), ("r", 3), ("n",)]
    # Q0 holds 1 from the second read to the third and dips at 3 ns
    signals = macro_waves(cycles, lambda cycle, bit, rising: 1.0 + 0.1 * (cycle == 5 and not rising), glitches=[(5, 0, 3.0)])
    code, figures, _ = run(tmp_path, signals, cycles)
    assert code == 0
    assert figures["t_access_ns"] == pytest.approx(1.1, abs=2e-3)
    assert figures["t_access_fall_ns"] == pytest.approx(1.1, abs=2e-3)


def test_only_rising_edges_fail(tmp_path):
    cycles = [("w", 1, 0x0000), ("w", 2, 0xFFFF), ("r", 1), ("r", 2), ("n",)]
    code, figures, log = run(tmp_path, macro_waves(cycles, by_bit(1.0, 1.0)), cycles)
    assert code == 2 and not figures
    assert "0 falling" in log


def test_bit_that_never_switches_fails(tmp_path):
    cycles = pattern.macro_access()
    signals = macro_waves(cycles, by_bit(1.0, 1.0))
    signals["q7"] = [(0, 0.0), (len(cycles) * PER, 0.0)]
    code, figures, log = run(tmp_path, signals, cycles)
    assert code == 2 and not figures
    assert "Q7" in log


def test_missing_clock_edge_fails(tmp_path):
    cycles = pattern.macro_access()
    signals = macro_waves(cycles, by_bit(1.0, 1.0))
    signals["clk"] = [point for point in signals["clk"] if not 3.2 * PER < point[0] < 4.2 * PER]
    code, figures, _ = run(tmp_path, signals, cycles)
    assert code == 2 and not figures


def test_missing_file_fails(tmp_path):
    expect = tmp_path / "access.expect"
    expect.write_text(pattern.expect_text(pattern.macro_access(), "check"))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "access.py"), str(tmp_path / "none.txt"), str(expect),
                           "--per", str(PER), "--vdd", str(VDD)], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


def test_garbled_file_fails(tmp_path):
    cycles = pattern.macro_access()
    code, figures, log = run(tmp_path, macro_waves(cycles, by_bit(1.0, 1.0)), cycles, names=access.COLUMNS[1:])
    assert code == 2 and not figures
    assert "columns" in log
    waves = tmp_path / "access.txt"
    run(tmp_path, macro_waves(cycles, by_bit(1.0, 1.0)), cycles)
    waves.write_text(waves.read_text().replace("e-", "x-", 1))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "access.py"), str(waves), str(tmp_path / "access.expect"),
                           "--per", str(PER), "--vdd", str(VDD)], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


def test_wrong_supply_fails(tmp_path):
    cycles = pattern.macro_access()
    code, figures, _ = run(tmp_path, macro_waves(cycles, by_bit(1.0, 1.0)), cycles, vdd=0.85 * VDD / 2)
    assert code == 2 and not figures
