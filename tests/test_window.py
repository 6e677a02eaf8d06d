# Setup and hold bench measurement tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests"))

import pattern  # noqa: E402
from wavefile import write_waves  # noqa: E402
import window  # noqa: E402

PER, VDD, NS = 50e-9, 0.85, 1e-9
CYCLES = pattern.macro_window()
START = [pattern.column_code(address) ^ 0xFFFF for address in range(16)]
RAMP = 0.1 * NS


def step(points, when, old, new):
    points += [(when - RAMP / 2, old), (when + RAMP / 2, new)]


def window_waves(setup=0.3, hold=0.5, late=None, flips=None, thigh=None, per=PER):
    """CLK, inputs valid from setup before to hold after each rising edge (ns), and Q of an ideal macro.

    late = (pin, cycle, ns) moves one input's window end later; flips = {read cycle: wrong bits}; CLK falls
    thigh (s, per/2 unless given) after each rise; per is the period (s).
    """
    thigh = per / 2 if thigh is None else thigh
    flips = flips or {}
    stop = len(CYCLES) * per
    clock = [(0, 0.0)]
    for cycle in range(len(CYCLES)):
        step(clock, (cycle + 0.5) * per, 0, VDD)
        step(clock, (cycle + 0.5) * per + thigh, VDD, 0)
    signals = {"clk": clock + [(stop, 0.0)]}
    for pin, values in pattern.pin_levels(CYCLES).items():
        now, points = 1 - values[0], [(0, VDD * (1 - values[0]))]
        for cycle, value in enumerate(values):
            if cycle and now == value:
                step(points, cycle * per, VDD * now, VDD * (1 - now))
                now = 1 - now
            end = hold + (late[2] if late and late[:2] == (pin.lower(), cycle) else 0)
            step(points, (cycle + 0.5) * per - setup * NS, VDD * now, VDD * value)
            step(points, (cycle + 0.5) * per + end * NS, VDD * value, VDD * (1 - value))
            now = 1 - value
        signals[pin.lower()] = points + [(stop, points[-1][1])]
    word, q = 0, {bit: [(0, 0.0)] for bit in range(16)}
    for cycle, _, expected in pattern.expected_reads(CYCLES, START):
        new = expected ^ flips.get(cycle, 0)
        for bit in range(16):
            step(q[bit], (cycle + 0.5) * per + min(2 * NS, 0.3 * per), VDD * (word >> bit & 1),
                 VDD * (new >> bit & 1))
        word = new
    signals |= {f"q{bit}": q[bit] + [(stop, q[bit][-1][1])] for bit in range(16)}
    return signals


def run(tmp_path, signals, names=window.COLUMNS, expect=None, per=PER):
    waves, expect_file = tmp_path / "window.txt", tmp_path / "window.expect"
    write_waves(waves, signals, names)
    expect_file.write_text(expect if expect is not None else pattern.expect_text(CYCLES, "check", start=START))
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "window.py"), str(waves), str(expect_file),
                           "--per", str(per), "--vdd", str(VDD)], capture_output=True, text=True)
    print(done.stderr, end="")
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_clean_window(tmp_path):
    code, figures = run(tmp_path, window_waves())
    assert code == 0
    assert figures == {"errors": 0, "setup_at_pins_ns": pytest.approx(0.3, abs=1e-3),
                       "hold_at_pins_ns": pytest.approx(0.5, abs=1e-3)}


def test_unequal_setup_and_hold_not_swapped(tmp_path):
    code, figures = run(tmp_path, window_waves(setup=0.7, hold=0.2))
    assert code == 0
    assert figures["setup_at_pins_ns"] == pytest.approx(0.7, abs=1e-3)
    assert figures["hold_at_pins_ns"] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("late", [("d15", 1, 0.25), ("a0", 4, 0.25), ("we", 2, 0.25)])
def test_widest_hold_of_one_pin_is_found(tmp_path, late):
    code, figures = run(tmp_path, window_waves(late=late))
    assert code == 0
    assert figures["hold_at_pins_ns"] == pytest.approx(0.75, abs=1e-3)
    assert figures["setup_at_pins_ns"] == pytest.approx(0.3, abs=1e-3)


def test_wrong_bits_counted(tmp_path):
    code, figures = run(tmp_path, window_waves(flips={4: 0x0101, 5: 0x8000}))
    assert code == 0
    assert figures["errors"] == 3


def test_reads_of_the_start_state_are_expected():
    reads = pattern.expected_reads(CYCLES, START)
    assert [(address, word) for _, address, word in reads] == [(5, 0x3CA5), (6, 0x5A3C), (10, START[10]), (9, START[9])]
    assert START[10] not in (0x3CA5 ^ 0xFFFF, 0x5A3C ^ 0xFFFF) and START[9] not in (0x3CA5 ^ 0xFFFF, 0x5A3C ^ 0xFFFF)


def test_input_that_never_changes_fails(tmp_path):
    signals = window_waves()
    signals["a2"] = [(0, 0.0), (len(CYCLES) * PER, 0.0)]
    code, _ = run(tmp_path, signals)
    assert code == 2


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert run(tmp_path, window_waves(), names=window.COLUMNS[:-1])[0] == 2
    assert run(tmp_path, window_waves(), expect="# cycles 7\n2 5 0xZZZZ\n")[0] == 2
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "window.py"), str(tmp_path / "none.txt"),
                           str(ROOT / "benches" / "macro_window.expect"), "--per", str(PER), "--vdd", str(VDD)],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "no such file" in done.stderr


def test_window_closing_before_the_edge_gives_a_negative_hold(tmp_path):
    code, figures = run(tmp_path, window_waves(setup=0.7, hold=-0.2))
    assert code == 0
    assert figures["hold_at_pins_ns"] == pytest.approx(-0.2, abs=1e-3)
    assert figures["setup_at_pins_ns"] == pytest.approx(0.7, abs=1e-3)


def test_extra_change_near_the_edge_fails(tmp_path):
    signals = window_waves()
    points = signals["d3"]
    edge = 2.5 * PER
    level = [value for when, value in points if when < edge - 0.01 * PER][-1]
    glitch = [(edge + 1.0 * NS, level), (edge + 1.05 * NS, VDD - level), (edge + 1.2 * NS, VDD - level),
              (edge + 1.25 * NS, level)]
    signals["d3"] = sorted(points + glitch)
    code, _ = run(tmp_path, signals)
    assert code == 2


@pytest.mark.parametrize("thigh", [1.5 * NS, 47.0 * NS])
def test_a_moved_falling_edge_changes_no_figure(tmp_path, thigh):
    # the window is timed from the rising edges and Q is read just before the next one: a short or a long
    # high phase gives the same figures, and wrong bits are still counted
    code, figures = run(tmp_path, window_waves(setup=0.7, hold=0.2, thigh=thigh))
    assert code == 0
    assert figures == {"errors": 0, "setup_at_pins_ns": pytest.approx(0.7, abs=1e-3),
                       "hold_at_pins_ns": pytest.approx(0.2, abs=1e-3)}
    code, figures = run(tmp_path, window_waves(thigh=thigh, flips={5: 0x0003}))
    assert (code, figures["errors"]) == (0, 2)


@pytest.mark.parametrize("mhz", [160, 220])
def test_a_setup_longer_than_a_quarter_period_is_seen(tmp_path, mhz):
    # 1.85 ns of setup at 160 and 220 MHz (6.25 and 4.5 ns periods), with the mid-period returns half a
    # period from each edge: the window's two changes are the setup's and the hold's, not a return
    per = 1 / (mhz * 1e6)
    code, figures = run(tmp_path, window_waves(setup=1.85, hold=0.05, per=per), per=per)
    assert code == 0
    assert figures == {"errors": 0, "setup_at_pins_ns": pytest.approx(1.85, abs=1e-3),
                       "hold_at_pins_ns": pytest.approx(0.05, abs=1e-3)}
