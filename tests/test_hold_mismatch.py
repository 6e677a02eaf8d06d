# Input latch hold under mismatch: measurement and fit tests

import math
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
# after each rising edge (ns): latch_open falls, latch_open_b rises, every input arrives
CLOSE = [(0.10, 0.16), (0.20, 0.12), (0.10, 0.16)]
ARRIVAL = 0.40


def step(points, when, old, new):
    points += [(when - RAMP / 2, old), (when + RAMP / 2, new)]


def hold_waves(close=CLOSE, arrival=None, cycles=CYCLES):
    """CLK rising at (k+0.5) per and falling at (k+1) per; the latch clocks close after each rise and open
    2 ns after each fall; every input toggles after each rise, at ARRIVAL ns or arrival[(pin, edge)]."""
    arrival = arrival or {}
    stop = (cycles - 0.25) * PER
    clock, lo, lob = [(0, 0.0)], [(0, VDD)], [(0, 0.0)]
    delays = {pin: [(0, 0.0)] for pin in hold.PINS}
    for edge in range(cycles):
        rise, fall = (edge + 0.5) * PER, (edge + 1) * PER
        step(clock, rise, 0, VDD)
        step(lo, rise + close[edge][0] * NS, VDD, 0)
        step(lob, rise + close[edge][1] * NS, 0, VDD)
        for pin in hold.PINS:
            old = delays[pin][-1][1]
            step(delays[pin], rise + arrival.get((pin, edge), ARRIVAL) * NS, old, VDD - old)
        if fall < stop:
            step(clock, fall, VDD, 0)
            step(lo, fall + 2 * NS, 0, VDD)
            step(lob, fall + 2 * NS, VDD, 0)
    signals = {"clk": clock, "latch_open": lo, "latch_open_b": lob}
    signals |= {f"{pin}_delay": points for pin, points in delays.items()}
    return {name: points + [(stop, points[-1][1])] for name, points in signals.items()}


def written(tmp_path, signals, names=hold.COLUMNS):
    path = tmp_path / "hold.dat"
    write_waves(path, signals, names)
    return path


def measured(tmp_path, signals, vdd=VDD, cycles=CYCLES):
    return hold.margins(hold.load(written(tmp_path, signals), hold.COLUMNS), vdd, cycles)


# the margin at each edge

def test_known_margin_from_the_later_latch_clock(tmp_path):
    found = measured(tmp_path, hold_waves())
    assert len(found) == len(hold.PINS) * CYCLES
    # edges 0 and 2 close on latch_open_b (0.16 ns), edge 1 on latch_open (0.20 ns)
    for pin in hold.PINS:
        assert found[(pin, 0)] == pytest.approx(0.24 * NS, abs=1e-3 * NS)
        assert found[(pin, 1)] == pytest.approx(0.20 * NS, abs=1e-3 * NS)
        assert found[(pin, 2)] == pytest.approx(0.24 * NS, abs=1e-3 * NS)


def test_margin_follows_the_arrival(tmp_path):
    late = {("d7", 1): 0.90}
    found = measured(tmp_path, hold_waves(arrival=late))
    assert found[("d7", 1)] == pytest.approx(0.70 * NS, abs=1e-3 * NS)
    assert found[("d6", 1)] == pytest.approx(0.20 * NS, abs=1e-3 * NS)


def test_an_input_before_the_close_has_a_negative_margin(tmp_path):
    found = measured(tmp_path, hold_waves(arrival={("a2", 2): 0.06}))
    assert found[("a2", 2)] == pytest.approx(-0.10 * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("first, second", [(("we", 0, 0.30), ("d15", 2, 0.35)), (("d15", 2, 0.30), ("we", 0, 0.35))])
def test_worst_input_in_either_order(tmp_path, first, second):
    arrival = {(first[0], first[1]): first[2], (second[0], second[1]): second[2]}
    value, pin, edge = hold.sample_margin(written(tmp_path, hold_waves(arrival=arrival)), VDD, CYCLES)
    assert (pin, edge) == (first[0], first[1])
    assert value == pytest.approx((first[2] - 0.16) * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_table_in_either_order(order):
    table = dict(list({("a0", 0): 3e-10, ("d3", 1): 1e-10, ("d9", 2): 2e-10}.items())[::order])
    assert hold.worst(table) == (1e-10, "d3", 1)


# the fit

def test_fit_on_known_numbers():
    figures = hold.fit([1.0, 2.0, 3.0, 4.0, 5.0])
    assert figures["mean"] == pytest.approx(3.0)
    assert figures["sigma"] == pytest.approx(math.sqrt(2.5))
    assert figures["min"] == pytest.approx(1.0)
    assert figures["4sigma"] == pytest.approx(3.0 - 4 * math.sqrt(2.5))


def test_fit_takes_the_least_in_either_order():
    assert hold.fit([0.3, 0.1, 0.2])["min"] == pytest.approx(0.1)
    assert hold.fit([0.1, 0.3, 0.2])["min"] == pytest.approx(0.1)


@pytest.mark.parametrize("values", [[], [0.2], [0.2, float("nan")], [0.2, float("inf")]])
def test_fit_fails_without_two_finite_samples(values):
    with pytest.raises(InputError):
        hold.fit(values)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError):
        hold.sample_margin(tmp_path / "hold.dat", VDD, CYCLES)


def test_garbled_file_fails(tmp_path):
    path = written(tmp_path, hold_waves())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[5], "garbage")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        hold.sample_margin(path, VDD, CYCLES)


def test_missing_column_fails(tmp_path):
    path = written(tmp_path, hold_waves(), hold.COLUMNS[:-1])
    with pytest.raises(InputError):
        hold.sample_margin(path, VDD, CYCLES)


def test_short_run_fails(tmp_path):
    path = written(tmp_path, hold_waves())
    lines = path.read_text().splitlines()
    stop = 2.3 * PER
    path.write_text("\n".join(line for line in lines if float(line.split()[0]) < stop) + "\n")
    with pytest.raises(InputError, match="rises 2 times"):
        hold.sample_margin(path, VDD, CYCLES)


def test_input_that_never_arrives_fails(tmp_path):
    signals = hold_waves()
    signals["a3_delay"] = [(0, 0.0), (signals["clk"][-1][0], 0.0)]
    with pytest.raises(InputError, match="a3_delay"):
        hold.sample_margin(written(tmp_path, signals), VDD, CYCLES)


def test_latch_that_never_closes_fails(tmp_path):
    signals = hold_waves()
    signals["latch_open"] = [(0, VDD), (signals["clk"][-1][0], VDD)]
    with pytest.raises(InputError, match="latch_open"):
        hold.sample_margin(written(tmp_path, signals), VDD, CYCLES)


def test_wrong_supply_fails(tmp_path):
    with pytest.raises(InputError):
        hold.sample_margin(written(tmp_path, hold_waves()), 1.32, CYCLES)


# decks

HEADER = """* run at ss, 0.85 V, -40 C
.lib {kit}/cornerMOSlv.lib mos_ss
.lib {kit}/cornerMOShv.lib mos_ss
.lib {kit}/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-4
.temp -40
.param vdd=0.85
"""


def kit(tmp_path):
    for name, sections in (("cornerMOSlv.lib", "mos_ss mos_ss_mismatch"), ("cornerMOShv.lib", "mos_ss mos_ss_mismatch"),
                           ("cornerDIO.lib", "dio_ss")):
        (tmp_path / name).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in sections.split()))
    return tmp_path


def test_mismatch_header(tmp_path):
    text = hold.mismatch_header(HEADER.format(kit=kit(tmp_path)), "ss", 17)
    assert f".lib {tmp_path}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {tmp_path}/cornerMOShv.lib mos_ss_mismatch" in text
    assert f".lib {tmp_path}/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=17 reltol=1e-4" in text
    assert ".param vdd" not in text


@pytest.mark.parametrize("change", [(r"\.option seed=1", "* no seed"), (r"mos_ss\n", "mos_tt\n"),
                                    (r"cornerMOSlv\.lib", "cornerMOSlv_old.lib")])
def test_mismatch_header_fails(tmp_path, change):
    text = re.sub(change[0], change[1], HEADER.format(kit=kit(tmp_path)), count=1)
    with pytest.raises(InputError):
        hold.mismatch_header(text, "ss", 17)


def test_mismatch_header_needs_the_kit_section(tmp_path):
    kit(tmp_path)
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_ss\n.ENDL mos_ss\n")
    with pytest.raises(InputError, match="mos_ss_mismatch"):
        hold.mismatch_header(HEADER.format(kit=tmp_path), "ss", 17)


def test_deck_body_and_its_vectors():
    text = hold.DECK.read_text()
    body, cycles = hold.deck_body(text, 1.32, 100e6)
    assert cycles == CYCLES
    assert ".param vdd=1.32 fclk=1e+08" in body
    assert not re.search(r"(?im)^\.(lib|include)\b", body)
    # the deck writes the columns that the measurement reads, in its order
    wrdata = re.search(r"(?ms)^wrdata hold\.dat (.*?)\n(?!\+)", text).group(1)
    vectors = re.findall(r"v\((?:xctrl\.)?(\w+)\)", wrdata)
    assert vectors == hold.COLUMNS
    rises = re.findall(r"(?m)^\+ \{([\d.]+)\*per\+thold-", text)
    assert [float(rise) for rise in rises] == [edge + 0.5 for edge in range(cycles)]


# the command

def command_setup(tmp_path, monkeypatch, ngspice):
    """A run folder, the SIGNOFF_* variables and a stand-in ngspice."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.format(kit=kit(tmp_path)))
    (folder / "cells.spice").write_text(".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text("#!/bin/sh\n" + ngspice)
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{Path('/usr/bin')}:{Path('/bin')}")
    for name, value in (("HEADER", folder / "header.spice"), ("NETLIST", folder / "cells.spice"), ("DIR", folder),
                        ("PROCESS", "ss"), ("VDD", "0.85"), ("TEMP", "-40"), ("FCLK", "20e6")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(hold, "SEEDS", range(1, 4))
    return folder


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    data = written(tmp_path, hold_waves())
    command_setup(tmp_path, monkeypatch, f"cp {data} hold.dat\n")
    assert hold.main() == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(figures["hold_margin_min_ns"]) == pytest.approx(0.20, abs=1e-3)
    assert float(figures["hold_margin_mean_ns"]) == pytest.approx(0.20, abs=1e-3)
    assert float(figures["hold_margin_sigma_ns"]) == pytest.approx(0, abs=1e-6)
    assert int(float(figures["samples"])) == 3
    deck = (tmp_path / "run" / "hold_samples" / "seed2" / "run.sp").read_text()
    assert ".option seed=2 " in deck and "mos_ss_mismatch" in deck


@pytest.mark.parametrize("ngspice", ["exit 1\n", "exit 0\n", "echo 'Error: unknown subckt ctrl'\n", "echo 1 2 > hold.dat\n"])
def test_command_fails_on_a_failed_sample(tmp_path, monkeypatch, capsys, ngspice):
    command_setup(tmp_path, monkeypatch, ngspice)
    assert hold.main() != 0
    assert "hold_margin" not in capsys.readouterr().out


def test_command_fails_without_its_settings(tmp_path, monkeypatch, capsys):
    command_setup(tmp_path, monkeypatch, "exit 0\n")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert hold.main() != 0
    assert "hold_margin" not in capsys.readouterr().out


def test_command_passes_a_recovered_operating_point(tmp_path, monkeypatch, capsys):
    data = written(tmp_path, hold_waves())
    command_setup(tmp_path, monkeypatch, f"echo 'Warning: singular matrix:  check node xctrl.d8_delay_b_p'\ncp {data} hold.dat\n")
    assert hold.main() == 0
    assert "hold_margin_4sigma_ns = " in capsys.readouterr().out
