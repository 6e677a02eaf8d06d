# Input latch hold, one sample of one input path: measurement tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests"))

import hold_mismatch as hold  # noqa: E402
from wavefile import write_waves  # noqa: E402
from wrdata import InputError  # noqa: E402

VDD, PER, NS = 0.85, 20e-9, 1e-9
CYCLES = 3
RAMP = 0.04 * NS
# after each rising edge (ns): latch_open falls, latch_open_b rises; the input arrives
CLOSE = [(0.10, 0.16), (0.20, 0.12), (0.10, 0.16)]
ARRIVAL = [0.40, 0.50, 0.45]


def step(points, when, old, new):
    points += [(when - RAMP / 2, old), (when + RAMP / 2, new)]


def hold_waves(close=CLOSE, arrival=ARRIVAL, cycles=CYCLES):
    """CLK rising at (k+0.5) per and falling at (k+1) per; the latch clocks close after each rise and open
    2 ns after each fall; the input rises, falls, rises... after each rise, at arrival[edge] ns."""
    stop = (cycles - 0.25) * PER
    clock, lo, lob, delay = [(0, 0.0)], [(0, VDD)], [(0, 0.0)], [(0, 0.0)]
    for edge in range(cycles):
        rise, fall = (edge + 0.5) * PER, (edge + 1) * PER
        step(clock, rise, 0, VDD)
        step(lo, rise + close[edge][0] * NS, VDD, 0)
        step(lob, rise + close[edge][1] * NS, 0, VDD)
        old = delay[-1][1]
        step(delay, rise + arrival[edge] * NS, old, VDD - old)
        if fall < stop:
            step(clock, fall, VDD, 0)
            step(lo, fall + 2 * NS, 0, VDD)
            step(lob, fall + 2 * NS, VDD, 0)
    signals = {"clk": clock, "latch_open": lo, "latch_open_b": lob, "d0_delay": delay}
    return {name: points + [(stop, points[-1][1])] for name, points in signals.items()}


def written(tmp_path, signals, names=hold.COLUMNS):
    path = tmp_path / "hold.dat"
    write_waves(path, signals, names)
    return path


def measured(tmp_path, signals, vdd=VDD, cycles=CYCLES):
    return hold.margins(hold.load(written(tmp_path, signals), hold.COLUMNS), vdd, PER, cycles)


def printed(capsys):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


# the margin at each edge

def test_known_margin_from_the_later_latch_clock(tmp_path):
    found = measured(tmp_path, hold_waves())
    # edges 0 and 2 close on latch_open_b (0.16 ns), edge 1 on latch_open (0.20 ns)
    assert [rose for _, rose in found] == [True, False, True]
    assert [value / NS for value, _ in found] == pytest.approx([0.24, 0.30, 0.29], abs=1e-3)


def test_an_input_before_the_close_has_a_negative_margin(tmp_path):
    found = measured(tmp_path, hold_waves(arrival=[0.40, 0.10, 0.45]))
    assert found[1][0] == pytest.approx(-0.10 * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("arrival, least, rise, fall", [([0.40, 0.50, 0.30], 0.14, 0.14, 0.30),
                                                        ([0.30, 0.50, 0.40], 0.14, 0.14, 0.30),
                                                        ([0.40, 0.25, 0.45], 0.05, 0.24, 0.05)])
def test_least_margins_in_either_order(tmp_path, arrival, least, rise, fall):
    figures = hold.figures(measured(tmp_path, hold_waves(arrival=arrival)))
    assert figures["hold_margin_ns"] == pytest.approx(least, abs=1e-3)
    assert figures["hold_rise_ns"] == pytest.approx(rise, abs=1e-3)
    assert figures["hold_fall_ns"] == pytest.approx(fall, abs=1e-3)


def test_command_prints_the_figures(tmp_path, capsys):
    path = written(tmp_path, hold_waves())
    assert hold.main([str(path), "--vdd", str(VDD), "--fclk", str(1 / PER), "--cycles", str(CYCLES)]) == 0
    figures = printed(capsys)
    assert figures == pytest.approx({"hold_margin_ns": 0.24, "hold_rise_ns": 0.24, "hold_fall_ns": 0.30}, abs=1e-3)


# inputs that must fail

def run(path, capsys, vdd=VDD, cycles=CYCLES, fclk=1 / PER):
    code = hold.main([str(path), "--vdd", str(vdd), "--fclk", str(fclk), "--cycles", str(cycles)])
    assert "hold_margin_ns" not in capsys.readouterr().out
    return code


def test_missing_file_fails(tmp_path, capsys):
    assert run(tmp_path / "hold.dat", capsys) != 0


def test_garbled_file_fails(tmp_path, capsys):
    path = written(tmp_path, hold_waves())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[5], "garbage")
    path.write_text("\n".join(lines) + "\n")
    assert run(path, capsys) != 0


def test_missing_column_fails(tmp_path, capsys):
    assert run(written(tmp_path, hold_waves(), hold.COLUMNS[:-1]), capsys) != 0


def test_short_run_fails(tmp_path):
    path = written(tmp_path, hold_waves())
    lines = path.read_text().splitlines()
    stop = 2.3 * PER
    path.write_text("\n".join(line for line in lines if float(line.split()[0]) < stop) + "\n")
    with pytest.raises(InputError, match="rises 2 times"):
        hold.margins(hold.load(path, hold.COLUMNS), VDD, PER, CYCLES)


def test_start_up_glitch_is_no_edge(tmp_path):
    # the clock driver settling through VDD/2 in the first picoseconds of a run started from its initial
    # conditions
    signals = hold_waves()
    signals["clk"] = [(0, 0.36), (0.03 * NS, 0.38), (0.3 * NS, 0.0)] + signals["clk"][1:]
    assert len(measured(tmp_path, signals)) == CYCLES


def test_clock_at_the_wrong_time_fails(tmp_path, capsys):
    # a run of another clock: its edges do not fall where the stated clock puts them
    assert run(written(tmp_path, hold_waves()), capsys, fclk=0.5 / PER) != 0


def test_input_that_never_arrives_fails(tmp_path):
    signals = hold_waves()
    signals["d0_delay"] = [(0, 0.0), (signals["clk"][-1][0], 0.0)]
    with pytest.raises(InputError, match="d0_delay"):
        measured(tmp_path, signals)


def test_input_that_moves_the_wrong_way_fails(tmp_path):
    # the input falls at the first edge: the rise that the bench launches never comes
    signals = hold_waves()
    signals["d0_delay"] = [(value[0], VDD - value[1]) for value in signals["d0_delay"]]
    with pytest.raises(InputError, match="d0_delay"):
        measured(tmp_path, signals)


def test_latch_that_never_closes_fails(tmp_path):
    signals = hold_waves()
    signals["latch_open"] = [(0, VDD), (signals["clk"][-1][0], VDD)]
    with pytest.raises(InputError, match="latch_open"):
        measured(tmp_path, signals)


def test_wrong_supply_fails(tmp_path, capsys):
    assert run(written(tmp_path, hold_waves()), capsys, vdd=1.32) != 0


def test_one_cycle_fails(tmp_path, capsys):
    assert run(written(tmp_path, hold_waves()), capsys, cycles=1) != 0


# the deck

def test_deck_writes_what_the_measurement_reads():
    text = (ROOT / "benches" / "blocks" / "hold.sp").read_text()
    wrdata = re.search(r"(?m)^wrdata hold\.dat (.*)$", text).group(1)
    assert re.findall(r"v\((\w+)\)", wrdata) == hold.COLUMNS
    assert int(re.search(r"(?m)^\.param cycles=(\d+)", text).group(1)) == CYCLES
    rises = re.findall(r"(?m)^\+ \{([\d.]+)\*per\+thold-", text)
    assert [float(rise) for rise in rises] == [edge + 0.5 for edge in range(CYCLES)]
