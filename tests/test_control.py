# Control block measurement tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "tests"))

import control  # noqa: E402
import pattern  # noqa: E402
from wavefile import write_waves  # noqa: E402

PER, VDD, NS = 50e-9, 0.85, 1e-9
RAMP = 0.1 * NS
CYCLES = control.cycles()
LEVELS = pattern.pin_levels(CYCLES)
# edge times of an ideal ctrl with rowdec (ns): rises after the clock rise, falls after the clock fall
TIMING = {"pch_up": 0.2, "wlen_up": 0.3, "wl_up": 0.5, "enable_up": 0.5, "wlrw_down": 0.2, "wlw_down": 0.2, "enable_down": 0.5,
          "pch_down": 0.6, "dl": 0.2}


def step(points, when, old, new):
    points += [(when - RAMP / 2, old), (when + RAMP / 2, new)]


def crossing(centre, level, rising):
    """Where a ramp of RAMP centred on centre (ns) crosses level (V), in ns."""
    share = level / VDD if rising else 1 - level / VDD
    return centre - RAMP / NS / 2 + RAMP / NS * share


def pulse(points, start, stop):
    step(points, start, 0, VDD)
    step(points, stop, VDD, 0)


def control_waves(change=None, stray=None, flip=None):
    """The waves of an ideal ctrl and rowdec over the bench's cycles.

    change = {cycle: {edge: ns}} moves one cycle's edges; stray = (kind, row, cycle) raises a wordline that
    the cycle does not select; flip = (bit, cycle) latches the wrong data bit in that cycle.
    """
    change = change or {}
    data = {bit: list(LEVELS[f"D{bit}"]) for bit in range(pattern.BITS)}
    if flip:
        data[flip[0]][flip[1]] ^= 1
    stop = (len(CYCLES) + 0.5) * PER
    waves = {name: [(0, 0.0)] for name in control.COLUMNS}
    waves["vdd"] = [(0, VDD)]
    waves["pch_b"] = [(0, 0.0)]
    for bit in range(pattern.BITS):
        waves[f"dl{bit}"] = [(0, 0.0)]
    for cycle, (kind, *_) in enumerate(CYCLES):
        rise, fall = (cycle + 0.5) * PER, (cycle + 1) * PER
        edge = TIMING | change.get(cycle, {})
        row = sum(LEVELS[f"A{bit}"][cycle] << bit for bit in range(4))
        pulse(waves["clk"], rise, fall)
        pulse(waves["pch_b"], rise + edge["pch_up"] * NS, fall + edge["pch_down"] * NS)
        pulse(waves["wlen"], rise + edge["wlen_up"] * NS, fall)
        selected = [("wlrw", row)] + [("wlw", row)] * (kind == "w")
        if stray and stray[2] == cycle:
            selected.append(stray[:2])
        for wordline, number in selected:
            pulse(waves[f"{wordline}{number}"], rise + edge["wl_up"] * NS, fall + edge[f"{wordline}_down"] * NS)
        enable = "wen" if kind == "w" else "ole"
        pulse(waves[enable], rise + edge["enable_up"] * NS, fall + edge["enable_down"] * NS)
        for bit in range(pattern.BITS):
            old = VDD * data[bit][cycle - 1] if cycle else 0.0
            step(waves[f"dl{bit}"], rise + edge["dl"] * NS, old, VDD * data[bit][cycle])
    waves["vdd"].append((stop, VDD))
    for name in control.COLUMNS:
        if name != "vdd":
            waves[name].append((stop, waves[name][-1][1]))
    return waves


def run(tmp_path, capsys, waves, names=control.COLUMNS):
    path = tmp_path / "control.dat"
    write_waves(path, waves, names)
    code = control.main([str(path)])
    out = capsys.readouterr()
    print(out.err, end="")
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def clean_figures():
    """The known figures of control_waves() (ns, mV)."""
    return {
        "t_clk_wlen_ns": 0.3,
        "t_clk_wl_ns": 0.5,
        "pch_wl_gap_ns": crossing(0.5, control.WL_OFF, True) - 0.2,
        "wl_pch_gap_ns": 0.6 - crossing(0.2, control.WL_OFF, False),
        "enable_gap_ns": 0.5 - crossing(0.2, control.WL_OFF, False),
    }


def test_clean_cycles(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, control_waves())
    assert code == 0
    for name in ("wl_errors", "enable_errors", "data_errors", "order_errors", "errors"):
        assert figures[name] == 0, name
    for name, value in clean_figures().items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name
    assert figures["wl_glitch_mv"] == pytest.approx(0, abs=0.1)


def test_wordline_raised_in_the_wrong_cycle(tmp_path, capsys):
    # cycle 2 writes row 15: row 5's WL_rw rises as well
    code, figures = run(tmp_path, capsys, control_waves(stray=("wlrw", 5, 2)))
    assert code == 0
    assert figures["wl_errors"] == 1 and figures["errors"] == 1
    assert figures["wl_glitch_mv"] == pytest.approx(VDD * 1e3, abs=1)


def test_write_wordline_raised_in_a_read(tmp_path, capsys):
    # cycle 0 is the idle read of row 0: WL_w0 must stay low
    code, figures = run(tmp_path, capsys, control_waves(stray=("wlw", 0, 0)))
    assert figures["wl_errors"] == 1 and figures["errors"] == 1


def test_wrong_latched_bit(tmp_path, capsys):
    # cycle 3 writes 0x5555: DL2 latches 0 in place of 1
    assert LEVELS["D2"][3] == 1
    code, figures = run(tmp_path, capsys, control_waves(flip=(2, 3)))
    assert code == 0
    assert figures["data_errors"] == 1 and figures["errors"] == 1


@pytest.mark.parametrize("order", [(2, 7), (7, 2)])
def test_worst_cycle_is_picked_in_either_order(tmp_path, capsys, order):
    late, later = order
    change = {late: {"wl_up": 0.6, "pch_down": 0.45, "wlen_up": 0.35, "enable_down": 0.4},
              later: {"wl_up": 0.7, "pch_down": 0.35, "wlen_up": 0.4, "pch_up": 0.25, "enable_down": 0.3}}
    code, figures = run(tmp_path, capsys, control_waves(change))
    assert code == 0 and figures["errors"] == 0
    assert figures["t_clk_wl_ns"] == pytest.approx(0.7, abs=2e-3)
    assert figures["t_clk_wlen_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["wl_pch_gap_ns"] == pytest.approx(0.35 - crossing(0.2, control.WL_OFF, False), abs=2e-3)
    assert figures["enable_gap_ns"] == pytest.approx(0.3 - crossing(0.2, control.WL_OFF, False), abs=2e-3)
    # the rise gap is least in the clean cycles (0.5 - 0.2), not in the late ones
    assert figures["pch_wl_gap_ns"] == pytest.approx(clean_figures()["pch_wl_gap_ns"], abs=2e-3)


@pytest.mark.parametrize("later", ["wlrw", "wlw"])
def test_the_later_wordline_sets_the_fall_gaps(tmp_path, capsys, later):
    # cycle 4 writes row 14; one of its two wordlines falls 0.15 ns after the other
    code, figures = run(tmp_path, capsys, control_waves({4: {f"{later}_down": 0.35}}))
    assert code == 0 and figures["errors"] == 0
    assert figures["wl_pch_gap_ns"] == pytest.approx(0.6 - crossing(0.35, control.WL_OFF, False), abs=2e-3)
    assert figures["enable_gap_ns"] == pytest.approx(0.5 - crossing(0.35, control.WL_OFF, False), abs=2e-3)


def test_precharge_before_the_wordline_falls_is_an_order_error(tmp_path, capsys):
    # PCH_B falls 0.1 ns before the wordline of cycle 4: the edges are swapped
    code, figures = run(tmp_path, capsys, control_waves({4: {"pch_down": 0.1}}))
    assert code == 0
    assert figures["order_errors"] == 1
    assert figures["wl_pch_gap_ns"] == pytest.approx(0.1 - crossing(0.2, control.WL_OFF, False), abs=2e-3)
    assert figures["wl_pch_gap_ns"] < 0


def test_wordline_before_precharge_is_off_is_an_order_error(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, control_waves({6: {"pch_up": 0.55}}))
    assert figures["order_errors"] == 1
    assert figures["pch_wl_gap_ns"] == pytest.approx(crossing(0.5, control.WL_OFF, True) - 0.55, abs=2e-3)


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert control.main([str(tmp_path / "none.dat")]) == 2
    assert "no such file" in capsys.readouterr().err
    assert run(tmp_path, capsys, control_waves(), names=control.COLUMNS[:-1])[0] == 2
    garbled = tmp_path / "garbled.dat"
    write_waves(garbled, control_waves(), control.COLUMNS)
    lines = garbled.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    assert control.main([str(garbled)]) == 2


def test_a_run_cut_short_fails(tmp_path, capsys):
    # a run that stopped early has fewer clock rises than the pattern has cycles
    cut = 10 * PER
    short = {}
    for name, points in control_waves().items():
        kept = [point for point in points if point[0] < cut]
        short[name] = kept + [(cut, kept[-1][1])]
    path = tmp_path / "short.dat"
    write_waves(path, short, control.COLUMNS)
    assert control.main([str(path)]) == 2
    assert "CLK rises 10 times, the pattern has 21 cycles" in capsys.readouterr().err
