# Stimulus pattern tests

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import pattern  # noqa: E402

PARAMS = {"per": 50e-9, "tedge": 0.2e-9, "thold": 0.7e-9, "vdd": 0.85}


def sources(text, params=None):
    """{pin: (times, volts)} of a PWL include, with the brace expressions evaluated."""
    params = PARAMS if params is None else params
    found = {}
    for name, node, body in re.findall(r"(?m)^V(\w+) (\w+) 0 PWL\(\n((?:\+ .*\n)*?)\+ \)", text):
        assert node == "p" + name.lower()
        words = " ".join(line[2:] for line in body.splitlines()).split()
        values = [eval(word.strip("{}"), {}, dict(params)) for word in words]
        found[name] = (np.array(values[0::2]), np.array(values[1::2]))
    return found


def level(source, when):
    times, volts = source
    assert np.all(np.diff(times) > 0)
    return np.interp(when, times, volts)


def test_checkerboard_alternates_along_rows_and_columns():
    words = [pattern.checkerboard(address) for address in range(16)]
    for address in range(15):
        assert words[address] ^ words[address + 1] == 0xFFFF
    for word in words:
        assert (word ^ word >> 1) & 0x7FFF == 0x7FFF
    assert [pattern.checkerboard(address, inverse=True) for address in range(16)] == [word ^ 0xFFFF for word in words]


def test_column_code_distinct_words_and_columns():
    words = [pattern.column_code(address) for address in range(16)]
    columns = [tuple(word >> column & 1 for word in words) for column in range(16)]
    assert len(set(words)) == 16
    assert len(set(columns)) == 16
    assert pattern.column_code(0) == 0x8000
    assert pattern.column_code(1) == 0x5555


def test_macro_rw_order():
    cycles = pattern.macro_rw()
    assert cycles[0] == ("n",) and cycles[-1] == ("n",)
    assert len(cycles) == 66
    reads = pattern.expected_reads(cycles)
    assert len(reads) == 32
    assert [read[2] for read in reads[:16]] == [pattern.checkerboard(address) for address in range(16)]
    assert [read[2] for read in reads[16:]] == [pattern.checkerboard(address, True) for address in range(16)]
    assert reads[0][0] == 17


def test_macro_words_order():
    cycles = pattern.macro_words()
    assert len(cycles) == 34
    reads = pattern.expected_reads(cycles)
    assert [read[1] for read in reads] == list(range(15, -1, -1))
    assert [read[2] for read in reads] == [pattern.column_code(address) for address in range(15, -1, -1)]
    assert reads[0][0] == 17


def test_expected_word_is_last_written():
    cycles = [("w", 3, 0x1234), ("w", 3, 0xBEEF), ("r", 3), ("w", 4, 1), ("n",), ("r", 4), ("r", 3)]
    assert pattern.expected_reads(cycles) == [(2, 3, 0xBEEF), (5, 4, 1), (6, 3, 0xBEEF)]


@pytest.mark.parametrize("cycles", [[("r", 2)], [("w", 16, 0)], [("w", 1, 0x10000)], [("x", 1)], [("w", 1)], []])
def test_bad_cycles_fail(cycles):
    with pytest.raises(pattern.PatternError):
        pattern.expected_reads(cycles)


def test_macro_access_moves_every_bit_both_ways():
    reads = pattern.expected_reads(pattern.macro_access())
    words = [read[2] for read in reads]
    assert len(pattern.macro_access()) <= 8
    assert any(before == 0x0000 and after == 0xFFFF for before, after in zip(words, words[1:]))
    assert any(before == 0xFFFF and after == 0x0000 for before, after in zip(words, words[1:]))


def test_macro_idd_steady_window():
    cycles = pattern.macro_idd()
    start, stop = pattern.idd_steady()
    assert (start, stop) == (2, 10)
    kinds = "".join(cycle[0] for cycle in cycles)
    assert kinds == "wrwrwrwrwrw"
    steady = [cycle for cycle in cycles[start:stop] if cycle[0] == "w"]
    assert [cycle[2] for cycle in steady] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]
    text = pattern.expect_text(cycles, "macro_idd", pattern.idd_steady())
    assert "# steady 2 10\n" in text


def test_pwl_clock_and_launch_times():
    cycles = [("w", 5, 0x00FF), ("w", 10, 0xFF00), ("r", 5), ("n",), ("r", 10), ("n",)]
    found = sources(pattern.pwl_text(cycles, "check"))
    assert sorted(found) == sorted(pattern.PINS)
    per, thold, vdd = PARAMS["per"], PARAMS["thold"], PARAMS["vdd"]

    # Check CLK: low at 0, rising at (k+0.5) per, falling at (k+1) per, 10-90 % in tedge
    clock = found["CLK"]
    assert level(clock, 0) == 0
    for cycle in range(len(cycles)):
        assert level(clock, (cycle + 0.5) * per) == pytest.approx(vdd / 2)
        assert level(clock, (cycle + 0.5) * per + 0.5 * PARAMS["tedge"]) == pytest.approx(0.9 * vdd)
        assert level(clock, (cycle + 0.75) * per) == vdd
        assert level(clock, (cycle + 1) * per) == pytest.approx(vdd / 2)
        assert level(clock, (cycle + 1.25) * per) == 0

    # Check that cycle k's inputs stand at its rising edge and change thold after the one before
    levels = pattern.pin_levels(cycles)
    for cycle in range(len(cycles)):
        for pin in ("WE", "A0", "A1", "A3", "D0", "D8"):
            assert level(found[pin], (cycle + 0.5) * per) == levels[pin][cycle] * vdd
            assert level(found[pin], (cycle - 0.5) * per + thold + 0.01e-9) == pytest.approx(
                vdd * (levels[pin][cycle] + levels[pin][max(cycle - 1, 0)]) / 2, abs=0.05)
    assert levels["D0"] == [1, 0, 0, 0, 0, 0]
    assert levels["A1"] == [0, 1, 0, 0, 1, 1]
    assert levels["WE"] == [1, 1, 0, 0, 0, 0]


def test_pwl_quiet_pin_has_no_breakpoints():
    cycles = [("w", 1, 0x0001), ("r", 1), ("n",), ("r", 1), ("n",)]
    found = sources(pattern.pwl_text(cycles, "quiet"))
    assert len(found["D15"][0]) == 1
    assert len(found["A0"][0]) == 1
    assert len(found["WE"][0]) == 3


def test_read_expect_round_trip(tmp_path):
    path = tmp_path / "rw.expect"
    path.write_text(pattern.expect_text(pattern.macro_rw(), "macro_rw"))
    reads, header = pattern.read_expect(path)
    assert reads == pattern.expected_reads(pattern.macro_rw())
    assert header["cycles"] == [66]
    assert path.read_text().startswith("# measure/pattern.py macro_rw\n")


@pytest.mark.parametrize("text", ["# measure/pattern.py x\n", "3 1 0xZZZZ\n", "3 1\n", "3 16 0x0001\n", "4 1 0x1\n3 2 0x2\n"])
def test_read_expect_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.expect"
    path.write_text(text)
    with pytest.raises(pattern.PatternError):
        pattern.read_expect(path)


def test_read_expect_missing_fails(tmp_path):
    with pytest.raises(pattern.PatternError):
        pattern.read_expect(tmp_path / "none.expect")


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "pattern.py"), "macro_idd", "--out-dir", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "cycles = 11" in done.stdout
    assert (tmp_path / "macro_idd.pwl").read_text().startswith("* macro_idd stimulus")
    assert ".param cycles=11\n" in (tmp_path / "macro_idd.pwl").read_text()
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "pattern.py"), "macro_none", "--out-dir", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0


WINDOW = dict(PARAMS, tsetup=0.3e-9, thold=0.5e-9, thigh=0.5 * PARAMS["per"])


def test_window_inputs_valid_only_between_setup_and_hold():
    cycles = [("w", 5, 0x3CA5), ("w", 6, 0x5A3C), ("r", 5), ("r", 6), ("n",)]
    found = sources(pattern.window_pwl_text(cycles, "window"), WINDOW)
    per, tsetup, thold, vdd = WINDOW["per"], WINDOW["tsetup"], WINDOW["thold"], WINDOW["vdd"]
    levels = pattern.pin_levels(cycles)
    for cycle in range(len(cycles)):
        edge = (cycle + 0.5) * per
        for pin in ("WE", "A0", "A1", "D0", "D2", "D15"):
            value = levels[pin][cycle] * vdd
            # valid from just after edge - tsetup to just before edge + thold
            for when in (edge - tsetup + 0.2e-9, edge, edge + thold - 0.2e-9):
                assert level(found[pin], when) == pytest.approx(value)
            # mid-swing at both ends of the window, and the complement just outside it
            assert level(found[pin], edge - tsetup) == pytest.approx(vdd / 2)
            assert level(found[pin], edge + thold) == pytest.approx(vdd / 2)
            for when in (edge - tsetup - 0.2e-9, edge + thold + 0.2e-9):
                assert level(found[pin], when) == pytest.approx(vdd - value)


def test_window_returns_to_the_other_level_at_the_falling_edge():
    # A0 is 1 in cycle 0 and 0 in cycles 1 and 2: outside window 0 it holds the complement 0, which is
    # window 1's value, so it must return to 1 at the falling edge for window 1 to start with an edge
    cycles = [("r", 1), ("r", 0), ("r", 0), ("n",)]
    found = sources(pattern.window_pwl_text(cycles, "window"), WINDOW)
    per, vdd = WINDOW["per"], WINDOW["vdd"]
    a0 = found["A0"]
    # cycle 0 holds 1, complement 0 after its window; cycle 1 wants 0, so A0 goes back up at the falling edge
    assert level(a0, 0.5 * per) == pytest.approx(vdd)
    assert level(a0, 0.75 * per) == pytest.approx(0)
    assert level(a0, 1.0 * per) == pytest.approx(vdd / 2)
    assert level(a0, 1.25 * per) == pytest.approx(vdd)
    assert level(a0, 1.5 * per) == pytest.approx(0)
    # cycle 2 wants 0 again: the same return at the next falling edge
    assert level(a0, 2.25 * per) == pytest.approx(vdd)
    assert level(a0, 2.5 * per) == pytest.approx(0)


def test_stretched_cycle_moves_its_falling_edge_and_later_edges():
    cycles = [("w", 0, 0x0001), ("r", 0), ("w", 1, 0x0000), ("r", 1)]
    params = dict(PARAMS, tstretch=10e-9)
    found = sources(pattern.pwl_text(cycles, "stretch", stretched=1), params)
    per, stretch, thold, vdd = params["per"], params["tstretch"], params["thold"], params["vdd"]
    clock = found["CLK"]
    # cycle 0 untouched; cycle 1 rises on time and stays high tstretch longer; cycle 2 moves by tstretch
    assert level(clock, 1.0 * per) == pytest.approx(vdd / 2)
    assert level(clock, 1.5 * per) == pytest.approx(vdd / 2)
    assert level(clock, 2.0 * per) == pytest.approx(vdd)
    assert level(clock, 2.0 * per + stretch) == pytest.approx(vdd / 2)
    assert level(clock, 2.5 * per) == pytest.approx(0)
    assert level(clock, 2.5 * per + stretch) == pytest.approx(vdd / 2)
    # WE changes every cycle: cycle 2's inputs launch thold after cycle 1's rising edge, which did not
    # move, and cycle 3's thold after cycle 2's, which moved by tstretch
    assert pattern.pin_levels(cycles)["WE"] == [1, 0, 1, 0]
    assert level(found["WE"], 0.5 * per + thold) == pytest.approx(vdd / 2)
    assert level(found["WE"], 1.5 * per + thold) == pytest.approx(vdd / 2)
    assert level(found["WE"], 2.5 * per + thold) == pytest.approx(vdd)
    assert level(found["WE"], 2.5 * per + stretch + thold) == pytest.approx(vdd / 2)


def test_stretch_outside_the_pattern_fails():
    with pytest.raises(pattern.PatternError):
        pattern.pwl_text([("n",), ("n",)], "stretch", stretched=2)


@pytest.mark.parametrize("thigh", [0.1e-9, 3.2e-9, 25e-9, 46.8e-9, 49.9e-9])
def test_window_clock_falls_thigh_after_each_rise(thigh):
    # the falling edge moves with thigh (not per/2), the rising edge stays at (k + 0.5) per
    cycles = pattern.macro_window()
    params = dict(WINDOW, thigh=thigh, tedge=0.05e-9)
    clock = sources(pattern.window_pwl_text(cycles, "window"), params)["CLK"]
    per, vdd = params["per"], params["vdd"]
    for cycle in range(len(cycles)):
        rise = (cycle + 0.5) * per
        assert level(clock, rise) == pytest.approx(vdd / 2)
        assert level(clock, rise + thigh) == pytest.approx(vdd / 2)
        # high over the high phase, low over the low phase, away from the ramps
        assert level(clock, rise + 0.5 * thigh) == pytest.approx(vdd, abs=0.3 * vdd)
        assert level(clock, rise + thigh + 0.5 * (per - thigh)) == pytest.approx(0, abs=0.3 * vdd)
        if abs(thigh - per / 2) > 1e-9:
            # a fall at per/2 would sit at the wrong level here
            assert level(clock, rise + per / 2) == pytest.approx(vdd if thigh > per / 2 else 0)
    # the falls are the clock's only falling crossings: as many as rises, each after its rise
    times, volts = clock
    crossings = np.flatnonzero(np.diff(np.sign(volts - vdd / 2)))
    assert len(crossings) == 2 * len(cycles)


def test_window_inputs_do_not_follow_thigh():
    # the inputs' windows and their mid-period returns are timed from the rising edges alone
    cycles = pattern.macro_window()
    short = sources(pattern.window_pwl_text(cycles, "window"), dict(WINDOW, thigh=2e-9))
    long = sources(pattern.window_pwl_text(cycles, "window"), dict(WINDOW, thigh=47e-9))
    for pin in pattern.PINS[1:]:
        assert np.array_equal(short[pin][0], long[pin][0]) and np.array_equal(short[pin][1], long[pin][1])


def test_committed_window_stimulus_is_the_generators_and_the_deck_sets_thigh():
    # benches/macro_window.pwl as measure/pattern.py writes it, and a deck whose default high phase is per/2
    text = (ROOT / "benches" / "macro_window.pwl").read_text()
    assert text == pattern.window_pwl_text(pattern.macro_window(), "macro_window")
    assert text.startswith("* macro_window stimulus, generated by measure/pattern.py")
    assert text.count("+thigh-") == text.count("+thigh+") == len(pattern.macro_window())
    deck = (ROOT / "benches" / "macro_window.sp").read_text()
    assert re.search(r"(?m)^\.param thigh=\{per/2\}$", deck)
    # with thigh left out the stimulus cannot be evaluated
    with pytest.raises(NameError):
        sources(text, {key: value for key, value in WINDOW.items() if key != "thigh"})
