# Bitcell margin tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import margins  # noqa: E402

STEPS = 400


def write_pairs(path, scale, columns):
    """A wrdata file: the scale before every column."""
    np.savetxt(path, np.column_stack([part for column in columns for part in (scale, column)]), fmt="%.9e")


def butterfly(folder, curve_a, curve_b, vdd=1.0):
    """Curve A: SB as a piecewise-linear function of forced S; curve B: S of forced SB; vertices in units of vdd."""
    forced = np.linspace(0, 1, STEPS + 1)
    supply = np.full_like(forced, vdd)
    free_a = np.interp(forced, *zip(*curve_a))
    free_b = np.interp(forced, *zip(*curve_b))
    write_pairs(folder / "butterfly_a", forced, [supply, forced * vdd, free_a * vdd])
    write_pairs(folder / "butterfly_b", forced, [supply, free_b * vdd, forced * vdd])


def write_sweeps(folder, fall=0.6, rise=0.75, vdd=0.9, start_fall=1.0, start_rise=0.0):
    """Wordline sweeps 0 to 2 vdd in which S moves in a 20 mV wordline step centred on the flip voltage."""
    for name, flip, start in (("write_fall", fall, start_fall), ("write_rise", rise, start_rise)):
        ratio = np.linspace(0, 2, 2001)
        wordline = ratio * vdd
        final = 1.0 - round(start)
        share = np.clip((wordline - flip + 0.01) / 0.02, 0, 1)
        node = vdd * (start + (final - start) * share)
        write_pairs(folder / name, ratio, [wordline, np.full_like(ratio, vdd), node, vdd - node])


def run(folder):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "margins.py"), str(folder)], capture_output=True, text=True)
    lines = done.stdout.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert len(lines) == len(figures)
    return done.returncode, figures, done.stderr


# Steep inverters, vdd = 1: A falls from 1 to 0 over S = 0.49..0.51; B falls from 1 to a read bump of 0.2
# over SB = 0.59..0.61. The largest read-side square has its lower-left corner on B's corner (0.2, 0.61) and its
# upper-right one on A's edge y = 1 - 50 (x - 0.49): 0.61 + s = 1 - 50 (0.2 + s - 0.49), so s = 14.89 / 51.
OPEN_A = [(0, 1), (0.49, 1), (0.51, 0), (1, 0)]
OPEN_B = [(0, 1), (0.59, 1), (0.61, 0.2), (1, 0.2)]


def test_open_lobe(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(14.89 / 51 * 1e3, abs=0.05)


def test_open_lobe_scales_with_supply(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B, vdd=0.85)
    write_sweeps(tmp_path)
    assert run(tmp_path)[1]["rsnm_mv"] == pytest.approx(0.85 * 14.89 / 51 * 1e3, abs=0.05)


def test_closed_lobe(tmp_path):
    # A is the line S + SB = 1 and B the line S + SB = 1.1 above SB = 0.1: parallel, 0.1 apart along the
    # diagonal, so the lobe is closed by a square of side 0.05
    butterfly(tmp_path, [(0, 1), (1, 0)], [(0, 1), (0.1, 1), (1, 0.1)])
    write_sweeps(tmp_path)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(-50.0, abs=0.05)


def test_mirrored_butterfly_reports_closed_read_side(tmp_path):
    # A falls over S = 0.39..0.41; B has a read bump of 0.5 (past A's trip point) and falls over SB = 0.69..0.71.
    # Only the write-side lobe (S high) is open, about 0.58 wide. On the read side the curves come closest on the
    # 45-degree line from B's corner (0.5, 0.71) to A's edge y = 1 - 50 (x - 0.39): t = (0.71 + 4.5) / 51.
    butterfly(tmp_path, [(0, 1), (0.39, 1), (0.41, 0), (1, 0)], [(0, 1), (0.69, 1), (0.71, 0.5), (1, 0.5)])
    write_sweeps(tmp_path)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(-5.21 / 51 * 1e3, abs=0.05)


def test_garbled_butterfly_fails(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path)
    path = tmp_path / "butterfly_b"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [" ".join(lines[100].split()[:5])] + lines[101:]) + "\n")
    code, figures, log = run(tmp_path)
    assert code == 2 and not figures
    assert "columns" in log


def test_swapped_butterfly_files_fail(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path)
    (tmp_path / "butterfly_a").rename(tmp_path / "swap")
    (tmp_path / "butterfly_b").rename(tmp_path / "butterfly_a")
    (tmp_path / "swap").rename(tmp_path / "butterfly_b")
    code, figures, _ = run(tmp_path)
    assert code == 2 and not figures


def test_missing_file_fails(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    code, figures, log = run(tmp_path)
    assert code == 2 and not figures
    assert "write_fall" in log
    assert run(tmp_path / "absent")[0] == 2


def test_known_flip_voltage(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path, fall=0.6, rise=0.8, vdd=0.9)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["wm_mv"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("fall, rise", [(0.62, 0.71), (0.71, 0.62)])
def test_worse_direction_taken(tmp_path, fall, rise):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path, fall=fall, rise=rise, vdd=0.9)
    assert run(tmp_path)[1]["wm_mv"] == pytest.approx(190.0, abs=0.1)


def test_flip_above_supply_is_negative(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path, fall=0.6, rise=1.05, vdd=0.9)
    assert run(tmp_path)[1]["wm_mv"] == pytest.approx(-150.0, abs=0.1)


@pytest.mark.parametrize("start_fall, start_rise", [(0.0, 0.0), (1.0, 1.0), (0.5, 0.0)])
def test_wrong_start_state_fails(tmp_path, start_fall, start_rise):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path, start_fall=start_fall, start_rise=start_rise)
    code, figures, log = run(tmp_path)
    assert code == 2 and not figures
    assert "start state" in log


def test_no_flip_by_twice_supply_fails(tmp_path):
    butterfly(tmp_path, OPEN_A, OPEN_B)
    write_sweeps(tmp_path, fall=0.6, rise=1.85, vdd=0.9)
    code, figures, log = run(tmp_path)
    assert code == 2 and not figures
    assert "does not flip" in log
