# Pass-gate threshold measurement tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import vtn  # noqa: E402
from wrdata import InputError  # noqa: E402

VDD = 0.85
# subthreshold swing of the synthetic pass gates, V a decade
SWING = 0.08
# the cell's pass gates, W and L (um), written out here rather than taken from vtn.py
SIZES = {"id_rw": (0.26, 0.16), "id_w": (0.30, 0.13)}


def sweep(vtn_rw=0.45, vtn_w=0.50, vdd=VDD, stop=None, step=5e-3):
    """Columns of an ideal sweep: the gate rises from 0 to vdd (or stop) in 5 mV steps, and each pass gate's
    current passes 100 nA x W/L at its Vtn, exponential in the gate."""
    gate = np.arange(0, (vdd if stop is None else stop) + 1e-9, step)
    data = {"vdd": np.full_like(gate, vdd), "gate": gate}
    for column, value in (("id_rw", vtn_rw), ("id_w", vtn_w)):
        width, length = SIZES[column]
        data[column] = 100e-9 * width / length * 10 ** ((gate - value) / SWING)
    return gate, data


def write(path, scale, data, names=vtn.COLUMNS):
    np.savetxt(path, np.column_stack([column for name in names for column in (scale, data[name])]), fmt="%.9e")
    return path


def test_known_vtn_of_each_gate(tmp_path):
    low, each, vdd = vtn.pass_gate_vtn(write(tmp_path / "v.dat", *sweep(vtn_rw=0.45, vtn_w=0.50)))
    assert vdd == pytest.approx(VDD)
    assert each["id_rw"] == pytest.approx(0.45, abs=2e-4)
    assert each["id_w"] == pytest.approx(0.50, abs=2e-4)
    assert low == pytest.approx(0.45, abs=2e-4)


@pytest.mark.parametrize("vtn_rw, vtn_w", [(0.40, 0.55), (0.55, 0.40)])
def test_the_lower_pass_gate_is_taken_in_either_order(tmp_path, vtn_rw, vtn_w):
    low, _, _ = vtn.pass_gate_vtn(write(tmp_path / "v.dat", *sweep(vtn_rw=vtn_rw, vtn_w=vtn_w)))
    assert low == pytest.approx(0.40, abs=2e-4)


def test_the_current_scales_with_each_gates_w_over_l(tmp_path):
    # both gates carry 100 nA flat at 0.45 V: PG_rw (W/L 1.6) reaches 162 nA later, PG_w (W/L 2.3) later still
    gate, data = sweep()
    for column in ("id_rw", "id_w"):
        data[column] = 100e-9 * 10 ** ((gate - 0.45) / SWING)
    _, each, _ = vtn.pass_gate_vtn(write(tmp_path / "v.dat", gate, data))
    assert each["id_rw"] == pytest.approx(0.45 + SWING * np.log10(0.26 / 0.16), abs=3e-4)
    assert each["id_w"] == pytest.approx(0.45 + SWING * np.log10(0.30 / 0.13), abs=3e-4)


def test_a_high_supply_is_read_from_the_file(tmp_path):
    _, _, vdd = vtn.pass_gate_vtn(write(tmp_path / "v.dat", *sweep(vdd=1.32)))
    assert vdd == pytest.approx(1.32)


def test_a_gate_that_never_reaches_its_current_fails(tmp_path):
    with pytest.raises(InputError, match="not through"):
        vtn.pass_gate_vtn(write(tmp_path / "v.dat", *sweep(vtn_w=1.2)))


def test_a_sweep_cut_short_or_run_backwards_fails(tmp_path):
    with pytest.raises(InputError, match="not from 0 to VDD"):
        vtn.pass_gate_vtn(write(tmp_path / "v.dat", *sweep(stop=0.6)))
    gate, data = sweep()
    backwards = {name: values[::-1] for name, values in data.items()}
    with pytest.raises(InputError, match="does not rise steadily"):
        vtn.pass_gate_vtn(write(tmp_path / "b.dat", gate, backwards))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        vtn.pass_gate_vtn(tmp_path / "none.dat")
    with pytest.raises(InputError, match="columns"):
        vtn.pass_gate_vtn(write(tmp_path / "short.dat", *sweep(), names=vtn.COLUMNS[:-1]))
    garbled = write(tmp_path / "garbled.dat", *sweep())
    lines = garbled.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        vtn.pass_gate_vtn(garbled)


def test_pass_gate_sizes_match_the_cell_and_the_deck():
    cell = (ROOT / "cells/hdcell.spice").read_text()
    deck = (ROOT / "benches/blocks/fall.sp").read_text()
    for device, (name, width, length) in (("XPGRW", vtn.PASS_GATES["id_rw"]), ("XPGW", vtn.PASS_GATES["id_w"])):
        size = rf"^{device} .* sg13_lv_nmos w={width:.2f}u l={length:.2f}u$"
        assert re.search(size, cell, re.MULTILINE), f"{name} in cells/hdcell.spice"
        assert re.search(size, deck, re.MULTILINE), f"{name} in benches/blocks/fall.sp"
