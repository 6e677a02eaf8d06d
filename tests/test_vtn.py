# Replica detector trip measurement tests

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import trip  # noqa: E402

VDD = 0.85
# subthreshold swing of the synthetic pass gates, V a decade
SWING = 0.08
# the cell's pass gates, W and L (um), written out here rather than taken from trip.py
SIZES = {"id_rw": (0.26, 0.16), "id_w": (0.30, 0.13)}


def sweep(trip_at=0.30, vtn_rw=0.45, vtn_w=0.50, high=None, vdd=VDD, stop=0.0):
    """Columns of an ideal bench: REPLICA falls from vdd to stop in 1 mV steps, HIGH falls through vdd/2
    at trip_at, and each pass gate's current passes 100 nA x W/L at its Vtn, exponential in the gate."""
    fall = np.arange(0, vdd - stop + 1e-9, 1e-3)
    replica = vdd - fall
    data = {"vdd": np.full_like(fall, vdd), "replica": replica}
    data["high"] = vdd / (1 + np.exp((trip_at - replica) / 0.01)) if high is None else high(replica)
    for column, vtn in (("id_rw", vtn_rw), ("id_w", vtn_w)):
        width, length = SIZES[column]
        data[column] = 100e-9 * width / length * 10 ** ((replica - vtn) / SWING)
    return fall, data


def write(path, fall, data, names=trip.COLUMNS):
    np.savetxt(path, np.column_stack([column for name in names for column in (fall, data[name])]), fmt="%.9e")


def run(tmp_path, capsys, fall, data, names=trip.COLUMNS):
    path = tmp_path / "detector.dat"
    write(path, fall, data, names)
    code = trip.main([str(path)])
    out = capsys.readouterr()
    print(out.err, end="")
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_known_trip_and_vtn(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, *sweep(trip_at=0.30, vtn_rw=0.45, vtn_w=0.50))
    assert code == 0
    assert list(figures) == ["trip_v", "vtn_v", "trip_margin_mv"]
    assert figures["trip_v"] == pytest.approx(0.30, abs=2e-4)
    assert figures["vtn_v"] == pytest.approx(0.45, abs=2e-4)
    assert figures["trip_margin_mv"] == pytest.approx(150.0, abs=0.2)


def test_vtn_current_scales_with_each_gates_w_over_l(tmp_path, capsys):
    # both gates carry 100 nA x (their own W/L) at 0.45 V: a current of 100 nA flat, or the other gate's
    # W/L, would move the figure by 12 mV or more at 80 mV a decade
    code, figures, err = run(tmp_path, capsys, *sweep(vtn_rw=0.45, vtn_w=0.45))
    assert code == 0
    assert figures["vtn_v"] == pytest.approx(0.45, abs=2e-4)
    assert "PG_rw 0.45000 V, PG_w 0.45000 V" in err


@pytest.mark.parametrize("vtn_rw, vtn_w", [(0.42, 0.47), (0.47, 0.42)])
def test_the_lower_pass_gate_is_taken_in_either_order(tmp_path, capsys, vtn_rw, vtn_w):
    code, figures, err = run(tmp_path, capsys, *sweep(trip_at=0.30, vtn_rw=vtn_rw, vtn_w=vtn_w))
    assert code == 0
    assert figures["vtn_v"] == pytest.approx(0.42, abs=2e-4)
    assert figures["trip_margin_mv"] == pytest.approx(120.0, abs=0.2)
    assert f"PG_rw {vtn_rw:.5f} V, PG_w {vtn_w:.5f} V" in err


def test_a_trip_above_vtn_gives_a_negative_margin(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, *sweep(trip_at=0.48, vtn_rw=0.45, vtn_w=0.50))
    assert code == 0
    assert figures["trip_v"] == pytest.approx(0.48, abs=2e-4)
    assert figures["trip_margin_mv"] == pytest.approx(-30.0, abs=0.2)


def test_a_high_supply_moves_the_half_level(tmp_path, capsys):
    # HIGH falls linearly from 1.32 V at REPLICA = 0.5 V to 0 at 0.3 V: it crosses 0.66 V at 0.4 V
    def high(replica):
        return np.clip((replica - 0.3) / 0.2, 0, 1) * 1.32
    code, figures, _ = run(tmp_path, capsys, *sweep(high=high, vdd=1.32))
    assert code == 0
    assert figures["trip_v"] == pytest.approx(0.40, abs=2e-4)


@pytest.mark.parametrize("level", [0.9, 0.1])
def test_a_high_that_never_crosses_half_vdd_fails(tmp_path, capsys, level):
    fall, data = sweep(high=lambda replica: np.full_like(replica, level * VDD))
    code, figures, err = run(tmp_path, capsys, fall, data)
    assert code == 2 and not figures
    assert "does not fall through VDD/2" in err


def test_a_high_that_crosses_twice_fails(tmp_path, capsys):
    # a dip below VDD/2 between 0.6 and 0.55 V before the real trip at 0.3 V
    def high(replica):
        dip = (replica < 0.6) & (replica > 0.55)
        return np.where(dip, 0.2, VDD / (1 + np.exp((0.3 - replica) / 0.01)))
    code, _, err = run(tmp_path, capsys, *sweep(high=high))
    assert code == 2
    assert "HIGH crosses 0.425 3 times" in err


def test_a_gate_that_never_reaches_its_current_fails(tmp_path, capsys):
    fall, data = sweep()
    data["id_w"] = np.full_like(fall, 1e-9)
    code, _, err = run(tmp_path, capsys, fall, data)
    assert code == 2
    assert "PG_w carries" in err


def test_a_sweep_cut_short_fails(tmp_path, capsys):
    # the run stopped with REPLICA still at 0.2 V
    code, _, err = run(tmp_path, capsys, *sweep(stop=0.2))
    assert code == 2
    assert "not from VDD" in err


def test_a_sweep_in_the_wrong_direction_fails(tmp_path, capsys):
    fall, data = sweep()
    data = {name: column[::-1] for name, column in data.items()}
    code, _, err = run(tmp_path, capsys, fall, data)
    assert code == 2
    assert "does not fall steadily" in err


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert trip.main([str(tmp_path / "none.dat")]) == 2
    assert "no such file" in capsys.readouterr().err
    assert run(tmp_path, capsys, *sweep(), names=trip.COLUMNS[:-1])[0] == 2
    garbled = tmp_path / "garbled.dat"
    write(garbled, *sweep())
    lines = garbled.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert trip.main([str(garbled)]) == 2
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    assert trip.main([str(empty)]) == 2


def test_the_command_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "measure/trip.py"), str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


def test_pass_gate_sizes_match_the_cell_and_the_deck():
    cell = (ROOT / "cells/hdcell.spice").read_text()
    deck = (ROOT / "benches/blocks/detector.sp").read_text()
    for device, (name, width, length) in (("XPGRW", trip.PASS_GATES["id_rw"]), ("XPGW", trip.PASS_GATES["id_w"])):
        size = rf"^{device} .* sg13_lv_nmos w={width:.2f}u l={length:.2f}u$"
        assert re.search(size, cell, re.MULTILINE), f"{name} in cells/hdcell.spice"
        assert re.search(size, deck, re.MULTILINE), f"{name} in benches/blocks/detector.sp"
