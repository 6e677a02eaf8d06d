# Committed generated files against their generators

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))

import cellstate  # noqa: E402
import gen_netlists  # noqa: E402
import gen_stimulus  # noqa: E402
import pattern  # noqa: E402


@pytest.mark.parametrize("name, generator, args", [
    ("rowdec", "rowdec", []), ("rowslice", "rowdec", ["rowslice"]), ("predec", "rowdec", ["predec"]),
    ("ctrl", "ctrl", []),
])
def test_typed_out_blocks_match_generator(name, generator, args):
    done = subprocess.run([sys.executable, str(ROOT / "cells" / f"gen_{generator}.py"), *args],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert (ROOT / "cells" / f"{name}.spice").read_text() == done.stdout


def test_netlists_match_generator():
    assert (ROOT / "cells" / "array.spice").read_text() == gen_netlists.array()
    assert (ROOT / "cells" / "sram16x16.spice").read_text() == gen_netlists.top()


@pytest.mark.parametrize("name", sorted(gen_stimulus.STARTS))
def test_stimulus_matches_generator(tmp_path, name):
    gen_stimulus.write(name, tmp_path)
    for suffix in ("pwl", "expect", "ic"):
        committed = (ROOT / "benches" / f"{name}.{suffix}").read_text()
        assert committed == (tmp_path / f"{name}.{suffix}").read_text(), f"{name}.{suffix} is stale"


def test_array_is_cells_and_precharge_only():
    text = gen_netlists.array()
    assert text.count(" hdcell\n") == 256
    assert text.count(" precharge\n") == 16
    assert "XC15_15 BLRW15 BLW15 WLRW15 WLW15 VDD VSS hdcell" in text
    assert not [line for line in text.splitlines() if line[:1] in ("C", "R")]


def test_start_state_flat_names_for_the_extracted_array():
    lines = cellstate.ic_lines("xdut.xarray", [0x8000] * 16, flat=True)
    assert "v(xdut.xarray.xc0_0_s)={vdd} v(xdut.xarray.xc0_0_sb)=0" in lines[0]
    assert "v(xdut.xarray.xc15_15_s)=0 v(xdut.xarray.xc15_15_sb)={vdd}" in lines[-1]


def test_start_state_polarity():
    lines = cellstate.ic_lines("x", [0x0001] + [0] * 15)
    assert "v(x.xc0_0.s)=0 v(x.xc0_0.sb)={vdd}" in lines[0]
    assert "v(x.xc0_1.s)={vdd} v(x.xc0_1.sb)=0" in lines[0]
    with pytest.raises(ValueError):
        cellstate.ic_lines("x", [0x10000] + [0] * 15)
    with pytest.raises(ValueError):
        cellstate.ic_lines("x", [0] * 15)


def test_fall_bench_stimulus_matches_generator():
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import gen_fall  # noqa: E402

    assert (ROOT / "benches" / "blocks" / "fall.pwl").read_text() == gen_fall.pwl_text()
    assert (ROOT / "benches" / "blocks" / "fall.ic").read_text() == gen_fall.ic_text()


def test_hold_bench_matches_generator():
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import gen_hold  # noqa: E402

    assert (ROOT / "benches" / "blocks" / "hold.sp").read_text() == gen_hold.deck_text()


def test_hold_bench_takes_ctrl_sizes():
    # the bench's sampled path and latch clocks are ctrl's own device lines
    deck = (ROOT / "benches" / "blocks" / "hold.sp").read_text().splitlines()
    ctrl = (ROOT / "cells" / "ctrl.spice").read_text().splitlines()
    for name in ("XLATCHN0", "XLATCHP0", "XLATCHBN", "XLATCHBP", "XD0N1A", "XD0P2B", "XD0TN", "XD0TP", "XD0BN", "XD0BP",
                 "XCLOCKN"):
        assert [line for line in deck if line.startswith(name + " ")] == [line for line in ctrl if line.startswith(name + " ")]
