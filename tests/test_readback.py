# Read-back error count tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests"))

import pattern  # noqa: E402
from wavefile import write_waves  # noqa: E402
import readback  # noqa: E402

PER, VDD, NS = 50e-9, 0.85, 1e-9
CYCLES = [("w", 0, 0x5555), ("w", 1, 0xAAAA), ("r", 0), ("r", 1), ("w", 1, 0x5555), ("r", 1), ("n",)]
# Q takes a read's word late in the cycle after it, so a sample taken a half period early sees the old word
Q_DELAY = 0.8 * PER


def step(points, when, old, new, ramp=0.1 * NS):
    """Append a linear ramp from old to new, centred on when."""
    points += [(when - ramp / 2, old), (when + ramp / 2, new)]


def macro_waves(cycles, gaps=None, flips=None, late_row=None):
    """Q, PCH_B and far-end WL_w of an ideal macro; gaps[k] is PCH_B fall minus WL_w fall after write k, ns."""
    gaps, flips = gaps or {}, flips or {}
    stop = len(cycles) * PER
    q = {bit: [(0, 0.0)] for bit in range(16)}
    pch = [(0, 0.0)]
    wlw = {row: [(0, 0.0)] for row in range(16)}
    word = 0
    reads = {cycle: value for cycle, _, value in pattern.expected_reads(cycles)}
    for cycle, (kind, *fields) in enumerate(cycles):
        rise, fall = (cycle + 0.5) * PER, (cycle + 1) * PER
        step(pch, rise + 0.2 * NS, 0, VDD)
        wordline_fall = fall + 0.5 * NS
        if kind == "w":
            step(wlw[fields[0]], rise + 0.5 * NS, 0, VDD)
            step(wlw[fields[0]], wordline_fall, VDD, 0)
            if late_row is not None and cycle == late_row[0]:
                step(wlw[late_row[1]], rise + 0.5 * NS, 0, VDD)
                step(wlw[late_row[1]], wordline_fall + late_row[2] * NS, VDD, 0)
                wordline_fall += late_row[2] * NS
        step(pch, wordline_fall + gaps.get(cycle, 1.0) * NS, VDD, 0)
        if kind == "r":
            new = reads[cycle] ^ flips.get(cycle, 0)
            for bit in range(16):
                step(q[bit], rise + Q_DELAY, VDD * (word >> bit & 1), VDD * (new >> bit & 1))
            word = new
    signals = {f"q{bit}": q[bit] + [(stop, q[bit][-1][1])] for bit in range(16)}
    signals["pch_b"] = pch + [(stop, pch[-1][1])]
    signals |= {f"wlw{row}": wlw[row] + [(stop, 0.0)] for row in range(16)}
    return signals


def run(tmp_path, signals, cycles=CYCLES, *options, names=readback.COLUMNS):
    waves, expect = tmp_path / "rw.txt", tmp_path / "rw.expect"
    write_waves(waves, signals, names)
    expect.write_text(pattern.expect_text(cycles, "check"))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "readback.py"), str(waves), str(expect),
                           "--per", str(PER), "--vdd", str(VDD), *options], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def test_clean_read_back(tmp_path):
    code, figures, _ = run(tmp_path, macro_waves(CYCLES))
    assert code == 0
    assert figures["errors"] == 0
    # WL_w ramps from vdd to 0 in 0.1 ns centred on its fall, so it passes 0.3 V 0.0147 ns later
    assert figures["wl_pch_gap_ns"] == pytest.approx(1.0 - (0.5 - 0.3 / VDD) * 0.1, abs=1e-3)


def test_wrong_bits_counted_and_listed(tmp_path):
    code, figures, log = run(tmp_path, macro_waves(CYCLES, flips={3: 0x0003, 5: 0x8000}), CYCLES, "--list")
    assert code == 0
    assert figures["errors"] == 3
    assert "cycle 3 address 1 expected 0xAAAA got 0xAAA9" in log
    assert "cycle 5 address 1 expected 0x5555 got 0xD555" in log


def test_whole_macro_rw_pattern(tmp_path):
    cycles = pattern.macro_rw()
    code, figures, _ = run(tmp_path, macro_waves(cycles, flips={50: 0x0100}), cycles)
    assert code == 0
    assert figures["errors"] == 1


@pytest.mark.parametrize("gaps", [{0: 1.5, 1: 0.4, 4: 2.0}, {0: 0.4, 1: 1.5, 4: 2.0}, {0: 2.0, 1: 1.5, 4: 0.4}])
def test_gap_is_least_over_writes(tmp_path, gaps):
    _, figures, _ = run(tmp_path, macro_waves(CYCLES, gaps))
    assert figures["wl_pch_gap_ns"] == pytest.approx(0.4 - 0.0147, abs=1e-3)


def test_gap_negative_when_precharge_first(tmp_path):
    _, figures, _ = run(tmp_path, macro_waves(CYCLES, {1: -0.3}))
    assert figures["wl_pch_gap_ns"] == pytest.approx(-0.3 - 0.0147, abs=1e-3)


def test_gap_from_last_wordline(tmp_path):
    _, figures, _ = run(tmp_path, macro_waves(CYCLES, late_row=(4, 9, 0.6)))
    assert figures["wl_pch_gap_ns"] == pytest.approx(1.0 - 0.0147, abs=1e-3)
    signals = macro_waves(CYCLES, late_row=(4, 9, 0.6))
    signals["pch_b"] = macro_waves(CYCLES, {4: 0.2})["pch_b"]
    _, figures, _ = run(tmp_path, signals)
    assert figures["wl_pch_gap_ns"] == pytest.approx(0.2 - 0.6 - 0.0147, abs=1e-3)


def test_missing_file_fails(tmp_path):
    expect = tmp_path / "rw.expect"
    expect.write_text(pattern.expect_text(CYCLES, "check"))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "readback.py"), str(tmp_path / "none.txt"), str(expect),
                           "--per", str(PER), "--vdd", str(VDD)], capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""


def test_wrong_column_count_fails(tmp_path):
    code, figures, log = run(tmp_path, macro_waves(CYCLES), CYCLES, names=readback.COLUMNS[:-1])
    assert code == 2 and not figures
    assert "columns" in log


def test_garbled_number_fails(tmp_path):
    run(tmp_path, macro_waves(CYCLES))
    waves = tmp_path / "rw.txt"
    lines = waves.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    waves.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "readback.py"), str(waves), str(tmp_path / "rw.expect"),
                           "--per", str(PER), "--vdd", str(VDD)], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


def test_sample_past_end_fails(tmp_path):
    signals = macro_waves(CYCLES)
    cut = {name: [point for point in points if point[0] <= 6.3 * PER] for name, points in signals.items()}
    code, figures, log = run(tmp_path, cut)
    assert code == 2 and not figures
    assert "outside the waveform" in log


def test_no_read_fails(tmp_path):
    cycles = [("w", 0, 1), ("n",), ("n",)]
    code, figures, _ = run(tmp_path, macro_waves(cycles), cycles)
    assert code == 2 and not figures


def test_wrong_supply_fails(tmp_path):
    waves = tmp_path / "rw.txt"
    run(tmp_path, macro_waves(CYCLES))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "readback.py"), str(waves), str(tmp_path / "rw.expect"),
                           "--per", str(PER), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


def test_coupling_spike_on_precharge_accepted(tmp_path):
    signals = macro_waves(CYCLES)
    rise = 1.5 * PER
    signals["pch_b"] = sorted(signals["pch_b"] + [(rise + 5 * NS, VDD), (rise + 5.2 * NS, 1.12 * VDD),
                                                  (rise + 5.4 * NS, VDD)])
    code, figures, _ = run(tmp_path, signals)
    assert code == 0
    assert figures["errors"] == 0


def no_writes(signals):
    """The same waves with every write wordline held low, as a macro that never completes a cycle."""
    return signals | {f"wlw{row}": [(0, 0.0), (len(CYCLES) * PER, 0.0)] for row in range(16)}


def test_no_write_wordline_with_wrong_reads_counts_the_bits(tmp_path):
    code, figures, log = run(tmp_path, no_writes(macro_waves(CYCLES, flips={2: 0x00F0})))
    assert code == 0
    assert figures == {"errors": 4}
    assert "no write wordline rises" in log


def test_no_write_wordline_with_right_reads_has_no_figure(tmp_path):
    code, figures, log = run(tmp_path, no_writes(macro_waves(CYCLES)))
    assert code == 2 and figures == {}
    assert "no write wordline rises" in log


def test_wordline_still_high_with_wrong_reads_counts_the_bits(tmp_path):
    signals = macro_waves(CYCLES, flips={5: 0x0001})
    signals["wlw7"] = [(0, 0.0), (1.5 * PER, 0.0), (1.5 * PER + 0.1 * NS, VDD), (len(CYCLES) * PER, VDD)]
    code, figures, log = run(tmp_path, signals)
    assert code == 0 and figures == {"errors": 1}
    assert "still high at the next rising edge" in log
