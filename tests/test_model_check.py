# Model check measure and fit tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model_check as check  # noqa: E402
import pattern  # noqa: E402

NS = 1e-9


def ramp(time, at, old, new, width=0.2 * NS):
    """A straight edge centred at `at`, from old to new."""
    share = np.clip((time - at) / width + 0.5, 0, 1)
    return old + share * (new - old)


# delays on signals with known answers

def test_delay_rise_to_fall():
    print("delay: rising 50 % at 1.0 ns to falling 0.3 V at 2.5 ns")
    time = np.linspace(0, 5 * NS, 5001)
    first = ramp(time, 1.0 * NS, 0, 1.2)
    second = ramp(time, 2.5 * NS, 1.2, 0)
    # second crosses 0.3 V three quarters of the way down its ramp
    expected = 2.5 * NS + 0.25 * 0.2 * NS - 1.0 * NS
    found = check.delay(time, (first, 0.6, True), (second, 0.3, False), 0, 5 * NS, "test")
    assert found == pytest.approx(expected, abs=1e-13)


def test_delay_threshold_moves_the_end():
    print("delay: the end threshold of the second wave shifts the result by its place on the ramp")
    time = np.linspace(0, 5 * NS, 5001)
    first = ramp(time, 1.0 * NS, 0, 1.2)
    second = ramp(time, 3.0 * NS, 1.2, 0, width=1.0 * NS)
    high = check.delay(time, (first, 0.6, True), (second, 0.9, False), 0, 5 * NS, "test")
    low = check.delay(time, (first, 0.6, True), (second, 0.3, False), 0, 5 * NS, "test")
    assert high == pytest.approx(1.75 * NS, abs=1e-13)
    assert low == pytest.approx(2.25 * NS, abs=1e-13)


def test_delay_swapped_edge_fails():
    print("delay: asking for a rising end on a falling wave fails")
    time = np.linspace(0, 5 * NS, 5001)
    first = ramp(time, 1.0 * NS, 0, 1.2)
    second = ramp(time, 2.5 * NS, 1.2, 0)
    with pytest.raises(check.CheckError):
        check.delay(time, (first, 0.6, True), (second, 0.6, True), 0, 5 * NS, "test")
    with pytest.raises(check.CheckError):
        check.delay(time, (first, 0.6, False), (second, 0.6, False), 0, 5 * NS, "test")


def test_delay_takes_the_edge_inside_the_window():
    print("delay: an earlier edge outside the window is not taken")
    time = np.linspace(0, 10 * NS, 10001)
    first = ramp(time, 1.0 * NS, 0, 1.2) - ramp(time, 3.0 * NS, 0, 1.2) + ramp(time, 6.0 * NS, 0, 1.2)
    second = ramp(time, 7.5 * NS, 1.2, 0)
    found = check.delay(time, (first, 0.6, True), (second, 0.6, False), 5 * NS, 10 * NS, "test")
    assert found == pytest.approx(1.5 * NS, abs=1e-13)


# energy and current

def test_energy_of_a_known_current():
    print("energy: 1 mA for 10 ns from 1.2 V is 12 pJ; half the window is half of it")
    time = np.linspace(0, 20 * NS, 201)
    current = np.where((time > 5 * NS) & (time < 15 * NS), -1e-3, 0.0)
    step = np.linspace(0, 20 * NS, 2001)
    current = np.interp(step, time, current)
    total = check.energy(step, current, 1.2, 0, 20 * NS)
    assert total == pytest.approx(12e-12, rel=2e-2)
    assert check.energy(step, current, 1.2, 5.5 * NS, 10.5 * NS) == pytest.approx(6e-12, rel=1e-6)


def test_energy_sign_and_mean_current():
    print("energy: a source that delivers current (negative in ngspice) gives positive energy")
    time = np.linspace(0, 10 * NS, 11)
    current = np.full(time.shape, -2e-9)
    assert check.mean_current(time, current, 2 * NS, 8 * NS) == pytest.approx(2e-9)
    assert check.energy(time, -current, 1.0, 0, 10 * NS) == pytest.approx(-2e-17)


def test_energy_window_outside_data_fails():
    print("energy: a window beyond the data fails")
    time = np.linspace(0, 10 * NS, 11)
    with pytest.raises(check.CheckError):
        check.energy(time, np.zeros(11), 1.2, 5 * NS, 12 * NS)


# DC thresholds

def test_trip_point_of_a_known_inverter():
    print("trip point: a logistic inverter centred at 0.70 V, 1.2 V supply")
    sweep = np.linspace(0, 1.2, 1201)
    output = 1.2 / (1 + np.exp((sweep - 0.70) / 0.02))
    # output = input where 1.2 / (1 + exp((v - 0.7) / 0.02)) = v; solve by bisection
    low, high = 0.5, 0.9
    for _ in range(60):
        middle = (low + high) / 2
        if 1.2 / (1 + np.exp((middle - 0.70) / 0.02)) > middle:
            low = middle
        else:
            high = middle
    assert check.trip_point(sweep, output) == pytest.approx(low, abs=2e-4)


def test_trip_point_of_no_inverter_fails():
    print("trip point: an output that never meets its input fails")
    sweep = np.linspace(0, 1.2, 101)
    with pytest.raises(check.CheckError):
        check.trip_point(sweep, sweep + 0.5)


def test_half_current_level():
    print("half current: I = (V - 0.4)^2 to 1.2 V reaches half its end value at 0.4 + 0.8/sqrt(2)")
    sweep = np.linspace(0, 1.2, 1201)
    current = -np.where(sweep > 0.4, (sweep - 0.4) ** 2, 0.0) * 1e-5 - 1e-12
    assert check.half_current_level(sweep, current) == pytest.approx(0.4 + 0.8 / np.sqrt(2), abs=1e-3)


def test_half_current_of_a_flat_current_fails():
    print("half current: a current that does not rise fails")
    sweep = np.linspace(0, 1.2, 101)
    with pytest.raises(check.CheckError):
        check.half_current_level(sweep, np.full(101, 1e-6))


# margin fits

def samples_with(mean, sigma, count=30):
    """count values with exactly this mean and sample standard deviation."""
    base = np.linspace(-1, 1, count)
    base = (base - base.mean()) / base.std(ddof=1)
    return mean + sigma * base


def test_fit_of_a_known_line():
    print("fit: points on 25 + 300 V give offset 25 mV, slope 300 mV/V, no residual")
    supply = [0.7, 0.85, 1.0, 1.16, 1.32]
    offset, slope, rms = check.fit_line(supply, [25 + 300 * v for v in supply])
    assert offset == pytest.approx(25, abs=1e-9)
    assert slope == pytest.approx(300, abs=1e-9)
    assert rms == pytest.approx(0, abs=1e-9)


def test_vmin_of_known_lines():
    print("vmin: mean -200 + 400 V, sigma 10 + 5 V; mean - 4 sigma = 0 at 240/380 V")
    supplies = (0.7, 0.85, 1.0, 1.16, 1.32)
    table = {v: (samples_with(-200 + 400 * v, 10 + 5 * v), samples_with(-300 + 600 * v, 20 + 10 * v)) for v in supplies}
    fits = check.margin_fits(table)
    assert fits["rsnm"]["mean_fit"][:2] == pytest.approx((-200, 400), abs=1e-6)
    assert fits["rsnm"]["sigma_fit"][:2] == pytest.approx((10, 5), abs=1e-6)
    assert fits["rsnm"]["vmin"] == pytest.approx(240 / 380, abs=1e-9)
    assert fits["wm"]["vmin"] == pytest.approx(380 / 560, abs=1e-9)


def test_fit_range_leaves_out_the_upper_supplies():
    print("fit: lines up to 0.85 V ignore the bent points above it, which still appear in all_means")
    supplies = (0.4, 0.55, 0.7, 0.85, 1.0, 1.32)
    table = {v: (samples_with(-200 + 400 * v - (1000 * (v - 0.85) ** 2 if v > 0.85 else 0), 10),
                 samples_with(-300 + 600 * v, 20)) for v in supplies}
    fits = check.margin_fits(table, 0.85)
    assert fits["rsnm"]["mean_fit"][:2] == pytest.approx((-200, 400), abs=1e-6)
    assert fits["rsnm"]["vmin"] == pytest.approx(240 / 400, abs=1e-9)
    assert len(fits["rsnm"]["all_means"]) == 6
    assert check.margin_fits(table)["rsnm"]["mean_fit"][1] < 390


def test_vmin_uses_sigma_with_its_sign():
    print("vmin: a wider spread raises vmin, a narrower one lowers it")
    wide = check.vmin_from_fits((-200, 400, 0), (20, 0, 0))
    narrow = check.vmin_from_fits((-200, 400, 0), (5, 0, 0))
    assert wide == pytest.approx(280 / 400)
    assert narrow == pytest.approx(220 / 400)
    assert wide > narrow


def test_vmin_of_a_falling_margin_fails():
    print("vmin: a margin whose mean - 4 sigma falls with supply fails")
    with pytest.raises(check.CheckError):
        check.vmin_from_fits((100, -50, 0), (10, 0, 0))


def test_fit_needs_three_supplies_and_finite_values():
    print("fit: two supplies, or a NaN, fail")
    with pytest.raises(check.CheckError):
        check.fit_line([0.7, 1.0], [1, 2])
    with pytest.raises(check.CheckError):
        check.fit_line([0.7, 1.0, 1.3], [1, float("nan"), 2])


# model access from the testbench output

def test_model_access_from_the_testbench_case():
    print("model access: tests/cases/model_tb_ok.log has rises 0.9 ns and falls 0.65 ns after their edges;"
          " the idd part's Q changes are not timed")
    edges, changes, found = check.parse_testbench((CASES / "model_tb_ok.log").read_text())
    rise, fall = check.model_access(edges, changes)
    assert rise == pytest.approx(900.0)
    assert fall == pytest.approx(650.0)
    assert found["t_access_ns"] == pytest.approx(0.9)
    assert found["e_cycle_idd_pj"] == pytest.approx(0.948047)
    assert max(time for time, _ in changes) < 60000.0


@pytest.mark.parametrize("order", [(700.0, 400.0), (400.0, 700.0)])
def test_model_access_picks_the_slowest_in_both_orders(order):
    print(f"model access: two rising reads {order} ps after their edges; the slower one counts")
    edges = [5000.0, 15000.0, 25000.0, 35000.0]
    changes = [(5300.0, "0000"), (15000.0 + order[0], "00ff"), (25200.0, "0000"), (35000.0 + order[1], "00ff")]
    rise, fall = check.model_access(edges, changes)
    assert rise == pytest.approx(700.0)
    assert fall == pytest.approx(200.0)


def test_model_access_ignores_unknown_words_and_needs_both_edges():
    print("model access: the change from x is not timed, and rises alone fail")
    edges = [5000.0, 15000.0]
    with pytest.raises(check.CheckError):
        check.model_access(edges, [(5300.0, "xxxx"), (15800.0, "ffff")])


def test_garbled_testbench_output_fails(tmp_path):
    print("testbench output: a garbled time, a missing verdict, a wrong read or no X below vmin fail")
    good = (CASES / "model_tb_ok.log").read_text()
    for bad in (good.replace("q 35900.000 ffff", "q 35900.0x0 ffff"),
                good.replace("errors 0", ""),
                good.replace("model e_cycle_idd_pj", "model e_cycle_pj"),
                good.replace("errors 0", "errors 2"),
                good.replace("low_supply_x 1", "low_supply_x 0"),
                ""):
        with pytest.raises(check.CheckError):
            check.parse_testbench(bad)


# logs, decks and settings

def test_ngspice_failures_are_caught():
    print("logs: a stopped transient or an error line fails; a clean log passes")
    check.check_log("Circuit: x\nNo. of Data Rows : 501\n", "clean")
    for text in ("doAnalyses: TRAN:  Timestep too small; time = 9.5e-07\n", "Error: no such vector v(x)\n",
                 "Error on line 12 :\n", "tran simulation(s) aborted\n"):
        with pytest.raises(check.CheckError):
            check.check_log(text, "bad")


def test_short_transient_fails():
    print("data: a transient that ends early fails")
    data = {"scale": np.linspace(0, 30 * NS, 31)}
    check.check_reaches(data, 30 * NS, "ok")
    with pytest.raises(check.CheckError):
        check.check_reaches(data, 45 * NS, "short")


def test_fill_leaves_no_field():
    print("decks: every @FIELD@ must be filled")
    assert check.fill("a @DIR@ b", {"DIR": "/x"}) == "a /x b"
    with pytest.raises(check.CheckError):
        check.fill("a @DIR@ @ROOT@", {"DIR": "/x"})


def test_every_deck_template_has_known_fields():
    print("decks: the committed templates use only the fields that model_check fills")
    known = {"DIR", "ROOT", "STDCELL", "FCLK", "TIDLE", "TGAP", "PHASES", "VDD", "STEP", "CBLRW", "CBLW", "CWLRW", "CWLW"}
    for deck in (ROOT / "model" / "decks").glob("*.sp"):
        assert set(re.findall(r"@([A-Z_]+)@", deck.read_text())) <= known, deck.name


def test_mismatch_header():
    print("header: the MOS section gets its mismatch twin, the seed is fixed, vdd is dropped")
    header = (CASES / "model_header.spice").read_text()
    text = check.mismatch_header(header, "ss", 11)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text
    assert ".option seed=11" in text
    assert ".param vdd" not in text
    assert check.mismatch_header(text, "ss", 12).count("mos_ss_mismatch") == 1
    with pytest.raises(check.CheckError):
        check.mismatch_header(header, "ff", 11)
    with pytest.raises(check.CheckError):
        check.mismatch_header(header.replace(".option seed=1", ""), "ss", 11)


def test_margins_deck_is_one_cell_with_its_seed():
    print("margins deck: one hdcell, its own seed, four sweeps written at every supply")
    text = check.margins_deck(17, (0.4, 0.85))
    assert len(re.findall(r"(?m)^X\S* .* hdcell$", text)) == 1
    assert len(re.findall(r"(?m)^\.option seed=17$", text)) == 1
    for folder in ("v400", "v850"):
        for name in ("write_fall", "write_rise", "butterfly_a", "butterfly_b"):
            assert f"wrdata {folder}/{name} " in text
    assert "alterparam vdd=0.85" in text


def test_wire_capacitance_from_a_netlist():
    print("wires: capacitors summed on each line, averaged over 16 lines")
    netlist = (CASES / "model_array_caps.spice").read_text()
    wires = check.wire_capacitance(netlist)
    # BLRW0 carries 2 fF + 1 fF + 3 fF (the last to BLW0), the other 15 lines 4 fF each
    assert wires["BLRW"] == pytest.approx((6e-15 + 15 * 4e-15) / 16)
    assert wires["BLW"] == pytest.approx((3e-15 + 15 * 1e-15) / 16)
    with pytest.raises(check.CheckError):
        check.wire_capacitance(netlist.replace("WLW15", "WLWX"))
    with pytest.raises(check.CheckError):
        check.wire_capacitance("* no array here\n")


def test_spice_numbers():
    print("numbers: SPICE suffixes")
    assert check.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert check.spice_number("1e-15") == pytest.approx(1e-15)
    assert check.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(check.CheckError):
        check.spice_number("fast")


def test_corner_settings_need_every_variable(tmp_path):
    print("settings: a missing or garbled SIGNOFF_ variable fails")
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    assert check.corner_settings(environment)["vdd"] == 1.2
    for name, value in (("SIGNOFF_VDD", ""), ("SIGNOFF_VDD", "high"), ("SIGNOFF_HEADER", str(tmp_path / "none"))):
        with pytest.raises(check.CheckError):
            check.corner_settings(environment | {name: value})


def test_command_without_signoff_fails():
    print("command: run outside signoff, model_check exits non-zero")
    done = subprocess.run([sys.executable, str(ROOT / "model" / "model_check.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr


# the model in Icarus

def run_model(tmp_path, params, vdd=1.2):
    binary = tmp_path / "tb.vvp"
    sources = [ROOT / "model" / "sram16x16_model.sv", ROOT / "model" / "model_access_tb.sv"]
    assert shutil.which("iverilog"), "iverilog is needed"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+sram_params={params}", f"+vdd={vdd}"], capture_output=True, text=True)


def test_model_runs_on_the_committed_parameters(tmp_path):
    print("model: model/params_tt.txt reads, writes and reads back, and gives X below vmin, at both supplies")
    params = check.read_params((ROOT / "model" / "params_tt.txt").read_text())
    for vdd in params["vdd_v"]:
        done = run_model(tmp_path, ROOT / "model" / "params_tt.txt", vdd)
        assert done.returncode == 0, done.stdout + done.stderr
        edges, changes, found = check.parse_testbench(done.stdout)
        rise, fall = check.model_access(edges, changes)
        assert found["t_access_ns"] == pytest.approx(max(rise, fall) / 1e3, abs=1e-3)


@pytest.mark.parametrize("vdd", [1.2, 1.0, 0.85])
def test_model_follows_its_supply_laws(tmp_path, vdd):
    print(f"model: at {vdd} V, t_access = (0.72 or 0.52) / (VDD - 0.4) and the idd energy match the laws")
    done = run_model(tmp_path, CASES / "model_params_two_supplies.txt", vdd)
    assert done.returncode == 0, done.stdout + done.stderr
    edges, changes, found = check.parse_testbench(done.stdout)
    rise, fall = check.model_access(edges, changes)
    # the case's delays are k / (VDD - 0.4 V): read of 1 k = 0.72, read of 0 k = 0.52
    assert rise / 1e3 == pytest.approx(0.72 / (vdd - 0.4), rel=1e-5)
    assert fall / 1e3 == pytest.approx(0.52 / (vdd - 0.4), rel=1e-5)
    params = check.read_params((CASES / "model_params_two_supplies.txt").read_text())
    expected = check.pattern_energy(check.params_at(params, vdd), pattern.macro_idd(), pattern.idd_steady(), 10e-9)
    assert found["e_cycle_idd_pj"] == pytest.approx(expected, rel=1e-5)


def test_model_stops_on_a_missing_file_or_parameter(tmp_path):
    print("model: a missing file or parameter, a per-supply line with one value, or falling supplies is fatal")
    assert run_model(tmp_path, tmp_path / "none.txt").returncode != 0
    text = (CASES / "model_params_two_supplies.txt").read_text()
    for name, bad in (("partial", "\n".join(line for line in text.splitlines() if not line.startswith("t_bl_ns"))),
                      ("single", text.replace("t_bl_ns 0.355556 0.2", "t_bl_ns 0.2")),
                      ("falling", text.replace("vdd_v 0.85 1.2", "vdd_v 1.2 0.85")),
                      ("garbled", text.replace("e_q_pj 0.00200694 0.005", "e_q_pj 0.00200694 high"))):
        path = tmp_path / f"{name}.txt"
        path.write_text(bad)
        assert run_model(tmp_path, path).returncode != 0, name


# supply laws

V_T = 0.4


@pytest.mark.parametrize("supplies", [(0.85, 1.2), (1.2, 0.85)])
def test_delay_law_through_two_points(supplies):
    print(f"delay law: t = 0.5 / (V - 0.4) from points at {supplies} V gives it at 1.0 V, and Vt back")
    values = tuple(0.5 / (supply - V_T) for supply in supplies)
    assert check.delay_at(supplies, values, 1.0) == pytest.approx(0.5 / 0.6, rel=1e-12)
    assert check.delay_at(supplies, values, supplies[0]) == pytest.approx(values[0], rel=1e-12)
    assert check.delay_at(supplies, values, 0.6) == pytest.approx(2.5, rel=1e-12)
    assert check.delay_threshold(supplies, values) == pytest.approx(V_T, abs=1e-12)
    assert check.delay_at(supplies, values, 0.35) is None


def test_delay_law_fails_on_bad_points():
    print("delay law: a zero delay or two equal supplies fail")
    with pytest.raises(check.CheckError):
        check.delay_at((0.85, 1.2), (0.0, 1.0), 1.0)
    with pytest.raises(check.CheckError):
        check.delay_at((1.2, 1.2), (2.0, 1.0), 1.0)


@pytest.mark.parametrize("supplies", [(0.85, 1.2), (1.2, 0.85)])
def test_energy_law_through_two_points(supplies):
    print(f"energy law: E = V^2 (0.3 + 0.5 V) pJ from points at {supplies} V; 0.8 pJ at 1 V")
    values = tuple(supply ** 2 * (0.3 + 0.5 * supply) for supply in supplies)
    assert check.energy_at(supplies, values, 1.0) == pytest.approx(0.8, rel=1e-12)
    assert check.energy_at(supplies, values, 1.32) == pytest.approx(1.32 ** 2 * (0.3 + 0.66), rel=1e-12)


@pytest.mark.parametrize("supplies", [(0.85, 1.2), (1.2, 0.85)])
def test_leakage_law_through_two_points(supplies):
    print(f"leakage law: I = 2 nA exp(V / 0.25) from points at {supplies} V; 2 e^4 nA at 1 V")
    values = tuple(2 * np.exp(supply / 0.25) for supply in supplies)
    assert check.leakage_at(supplies, values, 1.0) == pytest.approx(2 * np.exp(4), rel=1e-9)
    with pytest.raises(check.CheckError):
        check.leakage_at(supplies, (values[0], 0.0), 1.0)


# energy bookkeeping

def test_front_energies_take_off_the_launched_pins():
    print("front energies: each window's launched pin toggles are taken off, rises and falls apart")
    d_fall, d_rise, a_rise, a_fall, we_rise, we_fall = 16e-15, 48e-15, 4e-15, 12e-15, 1e-15, 3e-15
    write0, write1, read1, read0 = 900e-15, 500e-15, 700e-15, 300e-15
    windows = [write0 + d_rise + a_rise, write1 + we_fall, read1 + a_fall, read0]
    found = check.front_energies(windows, [d_fall, d_rise, a_rise, a_fall, we_rise, we_fall])
    assert found["write"] == pytest.approx(700e-15)
    assert found["read"] == pytest.approx(300e-15)
    assert found["one"] == pytest.approx(400e-15 / 16)
    assert found["d"] == pytest.approx(2e-15)
    assert found["a"] == pytest.approx(2e-15)
    assert found["we"] == pytest.approx(2e-15)
    with pytest.raises(check.CheckError):
        check.front_energies(windows[:3], [d_fall, d_rise, a_rise, a_fall, we_rise, we_fall])


def test_column_energies():
    print("column energies: a write is the mean of both, a read of 1 adds its own, a Q change the mean of both")
    cycles = [10e-15, 35e-15, 33e-15, 4e-15, 7e-15, 1e-15]
    found = check.column_energies(cycles)
    assert found["write"] == pytest.approx(7e-15)
    assert found["read"] == pytest.approx(1e-15)
    assert found["one"] == pytest.approx(32e-15)
    assert found["q"] == pytest.approx(4e-15)
    with pytest.raises(check.CheckError):
        check.column_energies(cycles[:4])


def test_idd_pattern_energy_by_hand():
    print("idd pattern: (read + 8 ones + 16 Q changes + write) / 2 + 8 D, 7/8 A and 1 WE toggles a cycle + leakage")
    values = {"e_read": 0.5, "e_read_one": 0.02, "e_q": 0.005, "e_write": 0.9, "e_d": 0.01, "e_a": 0.02,
              "e_we": 0.03, "p_leak": 50e-9}
    found = check.pattern_energy(values, pattern.macro_idd(), pattern.idd_steady(), 10e-9)
    expected = (0.5 + 8 * 0.02 + 16 * 0.005 + 0.9) / 2 + 8 * 0.01 + 7 / 8 * 0.02 + 0.03 + 50e-9 * 10e-9 * 1e12
    assert found == pytest.approx(expected, rel=1e-12)
    with pytest.raises(check.CheckError):
        check.pattern_energy(values, pattern.macro_idd(), (0, 8), 10e-9)
    with pytest.raises(check.CheckError):
        check.pattern_energy(values, pattern.macro_idd() + [("n",)], (2, 10), 10e-9)


def test_phase_line():
    print("phases: a .param line when each lies inside the half period; a missing or late phase fails")
    phases = {name: 0.2e-9 + index * 0.1e-9 for index, name in
              enumerate(("tpr", "twr", "ter", "tor", "twf", "tef", "tof", "tpfw", "tpfr"))}
    line = check.phase_line(phases, 10e-9)
    assert line.startswith(".param tpr=2e-10 twr=3e-10 ")
    assert "tpfr=1e-09" in line
    with pytest.raises(check.CheckError):
        check.phase_line(phases | {"tef": 4.99e-9}, 10e-9)
    with pytest.raises(check.CheckError):
        check.phase_line({name: value for name, value in phases.items() if name != "tor"}, 10e-9)


def test_supply_header():
    print("header: the supply line is set; none or two fail")
    header = (CASES / "model_header.spice").read_text()
    assert ".param vdd=0.85\n" in check.supply_header(header, 0.85)
    assert check.supply_header(header, 0.85).count(".param vdd") == 1
    with pytest.raises(check.CheckError):
        check.supply_header(header.replace(".param vdd", "* vdd"), 0.85)
    with pytest.raises(check.CheckError):
        check.supply_header(header + ".param vdd=1.0\n", 0.85)


def test_low_supply_names():
    print("names: the low supply's tag goes before the unit")
    assert check.low_name("access_error_pct") == "access_error_085v_pct"
    assert check.low_name("t_access_model_rise_ns") == "t_access_model_rise_085v_ns"
    assert check.low_name("leak_pa_per_bit") == "leak_pa_per_bit_085v"


def test_parameter_file_round_trip(tmp_path):
    print("parameters: written at two supplies in either order, read back lower first; garbled files fail")
    names = check.PER_SUPPLY
    per_supply = {1.2: {name: 2.0 + index for index, name in enumerate(names)},
                  0.85: {name: 1.0 + index for index, name in enumerate(names)}}
    single = {name: -float(index) for index, name in enumerate(check.SINGLE)}
    path = tmp_path / "params.txt"
    check.write_params(path, [1.2, 0.85], per_supply, single, "test")
    found = check.read_params(path.read_text())
    assert found["vdd_v"] == (0.85, 1.2)
    assert found["t_bl_ns"] == (2.0, 3.0)
    assert found["wm_sigma_mv_per_v"] == (-8.0,)
    text = path.read_text()
    for bad in (text.replace("t_bl_ns 2 3", "t_bl_ns 2"), text.replace("t_bl_ns 2 3", "t_bl_ns 2 x"),
                text + "t_bl_ns 2 3\n", text.replace("vdd_v 0.85 1.2", "vdd_v 1.2 0.85"),
                "\n".join(line for line in text.splitlines() if not line.startswith("e_we_pj"))):
        with pytest.raises(check.CheckError):
            check.read_params(bad)


def test_ctrl_phases_from_known_edges():
    print("phases: PCH_B, WLEN, WEN and OLE edges placed at known delays after the clock's rise and fall")
    period, vdd = 10 * NS, 1.2
    time = np.linspace(0, 5 * period, 50001)
    clock = sum(ramp(time, (cycle + 0.5) * period, 0, vdd) - ramp(time, (cycle + 1) * period, 0, vdd) for cycle in range(4))

    def pulse(cycles, rise, fall):
        return sum(ramp(time, (cycle + 0.5) * period + rise, 0, vdd) - ramp(time, (cycle + 1) * period + fall, 0, vdd)
                   for cycle in cycles)

    # PCH_B falls later after a write (cycles 0, 1) than after a read (cycles 2, 3)
    data = {"clk": clock, "pch_b": pulse((0, 1), 0.1 * NS, 1.6 * NS) + pulse((2, 3), 0.1 * NS, 1.2 * NS),
            "wlen": pulse(range(4), 0.2 * NS, 0.15 * NS), "wen": pulse((0, 1), 0.45 * NS, 1.4 * NS),
            "ole": pulse((2, 3), 0.42 * NS, 1.0 * NS)}
    found = check.ctrl_phases(time, data, period, vdd)
    expected = {"tpr": 0.1, "twr": 0.2, "ter": 0.45, "tor": 0.42, "twf": 0.15, "tef": 1.4, "tof": 1.0,
                "tpfw": 1.6, "tpfr": 1.2}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value * NS, abs=2e-12), name
    with pytest.raises(check.CheckError):
        check.ctrl_phases(time, data | {"wen": np.zeros_like(time)}, period, vdd)


def test_standby_currents():
    print("standby: the mean of each supply's current over the last window; a negative one fails")
    time = np.linspace(0, 200 * NS, 2001)
    data = {"ivddf": np.full(time.shape, -3e-9), "ivdda": np.where(time > 100 * NS, -2e-9, -50e-9),
            "ivddw": np.full(time.shape, -1e-12), "ivdds": np.full(time.shape, -4e-10)}
    found = check.standby_currents(time, data, 200 * NS)
    assert found["ivddf"] == pytest.approx(3e-9)
    assert found["ivdda"] == pytest.approx(2e-9)
    assert found["ivddw"] == pytest.approx(1e-12)
    with pytest.raises(check.CheckError):
        check.standby_currents(time, data | {"ivdda": np.full(time.shape, 1e-12)}, 200 * NS)
