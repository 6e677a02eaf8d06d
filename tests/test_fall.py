# Fall-sequence and replica-race measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import fall  # noqa: E402

VDD = 0.85
PER = 20e-9
VTN = 0.50
STEP = 5e-12
# ramp length (0 to 100 %) of the control nodes and of the wordlines
EDGE = 50e-12
WL_EDGE = 400e-12
WORDLINES = ["wlrw0", "wlw0"]


def level(time, changes, start):
    """A wave that starts at `start` and ramps linearly to each (t50, new level, ramp length) in turn."""
    wave = np.full_like(time, start, dtype=float)
    old = start
    for t50, new, width in changes:
        share = np.clip((time - (t50 - width / 2)) / width, 0, 1)
        wave = np.where(time >= t50 - width / 2, old + (new - old) * share, wave)
        old = new
    return wave


def waves(first=None, second=None, falls_ns=(20, 40)):
    """Two cycles of a write (both wordlines) and a read (WL_rw alone), CLK rising at 10 and 30 ns and falling
    at falls_ns (20 and 40 ns). Each fall's events are 50 % times in ns after the fall, overridable per fall."""
    events = [dict(wl_rw=0.6, wl_w=0.5, enable=1.5, pch=1.8, lo=1.6, lob=1.9),
              dict(wl_rw=0.7, wl_w=None, enable=1.4, pch=1.9, lo=1.5, lob=2.0)]
    events[0].update(first or {})
    events[1].update(second or {})
    time = np.arange(0, 2.5 * PER, STEP)
    ns = 1e-9
    rises, falls = [10 * ns, 30 * ns], [when * ns for when in falls_ns]
    data = {"clk": level(time, [(rises[0], VDD, EDGE), (falls[0], 0, EDGE), (rises[1], VDD, EDGE), (falls[1], 0, EDGE)], 0)}
    ups, downs = [], []
    for rise, fall_at, event in zip(rises, falls, events):
        ups.append(rise)
        downs.append(fall_at)
    data["pch_b"] = level(time, [c for r, f, e in zip(rises, falls, events)
                                  for c in ((r + 0.1 * ns, VDD, EDGE), (f + e["pch"] * ns, 0, EDGE))], 0)
    data["latch_open"] = level(time, [c for r, f, e in zip(rises, falls, events)
                                       for c in ((r + 0.1 * ns, 0, EDGE), (f + e["lo"] * ns, VDD, EDGE))], VDD)
    data["latch_open_b"] = level(time, [c for r, f, e in zip(rises, falls, events)
                                         for c in ((r + 0.2 * ns, VDD, EDGE), (f + e["lob"] * ns, 0, EDGE))], 0)
    data["wen"] = level(time, [(rises[0] + 0.4 * ns, VDD, EDGE), (falls[0] + events[0]["enable"] * ns, 0, EDGE)], 0)
    data["ole"] = level(time, [(rises[1] + 0.4 * ns, VDD, EDGE), (falls[1] + events[1]["enable"] * ns, 0, EDGE)], 0)
    data["wlrw0"] = level(time, [c for r, f, e in zip(rises, falls, events)
                                  for c in ((r + 0.5 * ns, VDD, WL_EDGE), (f + e["wl_rw"] * ns, 0, WL_EDGE))], 0)
    data["wlw0"] = level(time, [(rises[0] + 0.8 * ns, VDD, WL_EDGE), (falls[0] + events[0]["wl_w"] * ns, 0, WL_EDGE)], 0)
    return time, data


def below_vtn(t50):
    """Where a linear wordline fall centred on t50 (ns) crosses VTN, in ns."""
    return t50 + WL_EDGE * 1e9 * (0.5 - VTN / VDD)


def vtn_sweep(value=VTN, vdd=VDD):
    gate = np.arange(0, vdd + 1e-9, 5e-3)
    data = {"vdd": np.full_like(gate, vdd), "gate": gate}
    for column, (width, length), offset in (("id_rw", (0.26, 0.16), 0.0), ("id_w", (0.30, 0.13), 0.05)):
        data[column] = 100e-9 * width / length * 10 ** ((gate - value - offset) / 0.08)
    return gate, data


def write(path, scale, data, names):
    np.savetxt(path, np.column_stack([column for name in names for column in (scale, data[name])]), fmt="%.12e")
    return path


def run(tmp_path, capsys, wave=None, names=None, sweep=None, vdd=VDD, extra=()):
    wave = waves() if wave is None else wave
    names = fall.CONTROL + WORDLINES if names is None else names
    path = write(tmp_path / "fall.dat", *wave, names)
    argv = [str(path), "--wordlines", ",".join(WORDLINES), "--vdd", str(vdd), *extra]
    if sweep is not False:
        argv += ["--vtn", str(write(tmp_path / "vtn.dat", *(sweep or vtn_sweep()), ["vdd", "gate", "id_rw", "id_w"]))]
    code = fall.main(argv)
    out = capsys.readouterr()
    print(out.err, end="")
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, out.err


def test_known_sequence_and_race(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys)
    assert code == 0
    assert list(figures) == ["fall_sequence_ns", "vtn_v", "trip_margin_ns", "trip_margin_mv"]
    # the read's fall: latch_open_b at 2.0 ns is the last event; the write's ends at 1.9 ns
    assert figures["fall_sequence_ns"] == pytest.approx(2.0, abs=2e-3)
    assert figures["vtn_v"] == pytest.approx(VTN, abs=3e-4)
    # the write: trip at WEN's 1.5 ns, the later wordline (WL_rw at 0.6 ns) below Vtn at below_vtn(0.6);
    # the read: trip at OLE's 1.4 ns, WL_rw below Vtn at below_vtn(0.7): the read is the tighter
    assert figures["trip_margin_ns"] == pytest.approx(1.4 - below_vtn(0.7), abs=2e-3)
    assert figures["trip_margin_mv"] == pytest.approx(1000 * VTN, abs=0.5)


@pytest.mark.parametrize("last", ["pch", "lo", "lob"])
def test_the_last_of_the_three_opening_events_ends_the_sequence(tmp_path, capsys, last):
    second = dict(pch=1.6, lo=1.6, lob=1.6)
    second[last] = 2.4
    _, figures, _ = run(tmp_path, capsys, wave=waves(second=second))
    assert figures["fall_sequence_ns"] == pytest.approx(2.4, abs=2e-3)


@pytest.mark.parametrize("first", ["enable", "pch", "lo"])
def test_the_first_of_enable_precharge_and_latch_clock_is_the_trip(tmp_path, capsys, first):
    second = dict(enable=1.8, pch=1.9, lo=1.85, lob=2.0)
    second[first] = 1.2
    _, figures, _ = run(tmp_path, capsys, wave=waves(second=second))
    assert figures["trip_margin_ns"] == pytest.approx(1.2 - below_vtn(0.7), abs=2e-3)


@pytest.mark.parametrize("longer", [0, 1])
def test_the_worst_fall_is_taken_in_either_order(tmp_path, capsys, longer):
    slow = dict(pch=2.6, lob=2.5, enable=0.9)
    fast = dict(pch=1.7, lob=1.6, enable=1.5)
    first, second = (slow, fast) if longer == 0 else (fast, slow)
    _, figures, _ = run(tmp_path, capsys, wave=waves(first=first, second=second))
    assert figures["fall_sequence_ns"] == pytest.approx(2.6, abs=2e-3)
    tight = below_vtn(0.6) if longer == 0 else below_vtn(0.7)
    assert figures["trip_margin_ns"] == pytest.approx(0.9 - tight, abs=2e-3)


def test_the_later_wordline_of_a_write_sets_the_race(tmp_path, capsys):
    # WL_w falls after WL_rw in the write; the read keeps a wide margin
    _, figures, _ = run(tmp_path, capsys, wave=waves(first=dict(wl_rw=0.5, wl_w=1.0, enable=1.5), second=dict(enable=1.9)))
    assert figures["trip_margin_ns"] == pytest.approx(1.5 - below_vtn(1.0), abs=2e-3)


def test_a_trip_before_the_wordline_is_off_gives_negative_margins(tmp_path, capsys):
    # OLE falls at 0.6 ns, while WL_rw, centred on 0.7 ns, is still at three quarters of VDD
    code, figures, _ = run(tmp_path, capsys, wave=waves(second=dict(enable=0.6, lo=1.5)))
    assert code == 0
    assert figures["trip_margin_ns"] == pytest.approx(0.6 - below_vtn(0.7), abs=2e-3)
    assert figures["trip_margin_ns"] < 0
    assert figures["trip_margin_mv"] == pytest.approx(1000 * (VTN - 0.75 * VDD), abs=3)


def test_without_the_sweep_only_the_sequence_is_printed(tmp_path, capsys):
    code, figures, _ = run(tmp_path, capsys, sweep=False)
    assert code == 0
    assert list(figures) == ["fall_sequence_ns"]
    assert figures["fall_sequence_ns"] == pytest.approx(2.0, abs=2e-3)


def test_a_latch_clock_that_never_opens_fails(tmp_path, capsys):
    time, data = waves()
    data["latch_open"] = np.zeros_like(time)
    code, _, err = run(tmp_path, capsys, wave=(time, data))
    assert code == 2 and "latch_open does not rise" in err


def test_swapped_latch_clocks_fail(tmp_path, capsys):
    time, data = waves()
    data["latch_open"], data["latch_open_b"] = data["latch_open_b"], data["latch_open"]
    code, _, err = run(tmp_path, capsys, wave=(time, data))
    assert code == 2 and "latch_open" in err


def test_both_enables_high_at_a_fall_fails(tmp_path, capsys):
    time, data = waves()
    data["ole"] = np.maximum(data["ole"], data["wen"])
    code, _, err = run(tmp_path, capsys, wave=(time, data))
    assert code == 2 and "of WEN and OLE are high" in err


def test_no_wordline_up_at_a_fall_fails(tmp_path, capsys):
    time, data = waves()
    data["wlrw0"] = np.zeros_like(time)
    data["wlw0"] = np.zeros_like(time)
    code, _, err = run(tmp_path, capsys, wave=(time, data))
    assert code == 2 and "no wordline is above Vtn" in err


def test_a_sweep_at_another_supply_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, sweep=vtn_sweep(vdd=1.2))
    assert code == 2 and "not at --vdd" in err


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert fall.main([str(tmp_path / "none.dat"), "--wordlines", "wlrw0", "--vdd", "0.85"]) == 2
    assert "no such file" in capsys.readouterr().err
    code, _, err = run(tmp_path, capsys, names=fall.CONTROL + WORDLINES[:1])
    assert code == 2 and "columns" in err
    path = write(tmp_path / "g.dat", *waves(), fall.CONTROL + WORDLINES)
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert fall.main([str(path), "--wordlines", "wlrw0,wlw0", "--vdd", "0.85"]) == 2
    assert fall.main([str(path), "--wordlines", ",", "--vdd", "0.85"]) == 2
    assert fall.main([str(path), "--wordlines", "wlrw0,wlw0", "--vdd", "12"]) == 2


def test_the_command_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "measure/fall.py"), str(tmp_path / "none.dat"), "--wordlines", "wlrw0",
                           "--vdd", "0.85"], capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == ""


@pytest.mark.parametrize("falls_ns", [(12.5, 39.0), (18.0, 33.0)])
def test_the_sequence_follows_the_real_falling_edges(tmp_path, capsys, falls_ns):
    # high phases of unequal length (2.5 and 9 ns, 8 and 3 ns): each fall's sequence counts from the fall
    # itself, not from the half period, so the figure stays the read's 2.0 ns
    code, figures, err = run(tmp_path, capsys, wave=waves(falls_ns=falls_ns), sweep=False)
    assert code == 0
    assert figures["fall_sequence_ns"] == pytest.approx(2.0, abs=2e-3)
    assert f"after the fall at {falls_ns[1]:.3f} ns" in err


def test_a_low_phase_shorter_than_the_sequence_fails(tmp_path, capsys):
    # the first fall at 28.5 ns leaves 1.5 ns before the next rise: PCH_B (1.8 ns) falls after it
    code, _, err = run(tmp_path, capsys, wave=waves(falls_ns=(28.5, 40)), sweep=False)
    assert code == 2 and "PCH_B does not fall" in err
