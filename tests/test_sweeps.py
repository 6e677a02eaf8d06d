"""benches/sweeps.py reads each point's run folder; benches/plots.py reads the table it writes."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))
import sweeps  # noqa: E402

POINT = ("sf", -40, 0.85, 20e6)
SS = ("ss", -40.0, 0.85)


def make_run(folder, bench, log="", post=None, exit_status=0, signoff_output=None):
    """A run folder as sweeps.simulate leaves it."""
    (folder / "spec" / bench / "sf_point").mkdir(parents=True)
    (folder / "point.txt").write_text(f"# one run of benches/sweeps.py\ncommand = signoff sim\nexit = {exit_status}\n"
                                      "cpu_s = 1200.0\nwall_s = 1300.0\ncommit = abc1234\n")
    (folder / "spec" / bench / "sf_point" / "run.log").write_text(log)
    if post is not None:
        (folder / "spec" / bench / "sf_point" / "post.log").write_text(post)
    if signoff_output is not None:
        (folder / "sim.log").write_text(signoff_output)
    return folder


def fmax_row(clock_mhz, result, process="ss", temp=-40):
    value = {"pass": "0"}.get(result, result.split()[1] if result.startswith("fail") else "nan")
    return dict(process=process, temp_c=f"{temp:g}", vdd_v="0.85", fclk_hz=f"{clock_mhz * 1e6:.0f}",
                figure="errors", value=value, result=result, cpu_min="20.0",
                run=f"build/sweeps/fmax/{process}_{temp:g}C_0.85V_{clock_mhz:g}MHz", date="2026-12-25",
                commit="abc1234")


def search(threshold_mhz, stops=(), count=1, limit=30):
    """The clocks that next_clocks runs, in order, for a corner that passes up to threshold_mhz."""
    known, order = {}, []
    for _ in range(limit):
        clocks = sweeps.next_clocks(known, count)
        if not clocks:
            return order, known
        for clock in clocks:
            mhz = clock / 1e6
            known[clock] = "none" if mhz in stops else "pass" if mhz <= threshold_mhz else "fail"
            order.append(mhz)
    raise AssertionError(f"no end after {limit} rounds: {order}")


def phase_runs(vdd, t_ch, t_cl, stops=(), process="ss", temp=-40):
    """The high phases (ns) that both searches at one supply run, in order, for a macro that passes where
    thigh >= t_ch and per - thigh >= t_cl (ns); each search's next runs once its last has ended."""
    per = 1e9 / sweeps.PHASES[vdd][0]
    searches = [sweeps.phase_search(process, temp, vdd, which) for which in ("high", "low")]
    kinds, order = {}, []
    for _ in range(60):
        batch = [point for search in searches for point in search.next_points(kinds, 1)]
        if not batch:
            return order, kinds
        for point in batch:
            thigh = round(point[4] * 1e9, 4)
            passes = thigh >= t_ch - 1e-6 and per - thigh >= t_cl - 1e-6
            kinds[point] = "none" if thigh in stops else "pass" if passes else "fail"
            order.append(thigh)
    raise AssertionError(f"no end: {order}")


def phase_row(thigh_ns, result, vdd=0.85, clock=20e6):
    value = {"pass": "0"}.get(result, result.split()[1] if result.startswith("fail") else "nan")
    return dict(process="ss", temp_c="-40", vdd_v=f"{vdd:.2f}", fclk_hz=f"{clock:.0f}", thigh_ns=f"{thigh_ns:.1f}",
                tlow_ns=f"{1e9 / clock - thigh_ns:.1f}", figure="errors", value=value, result=result,
                cpu_min="5.0", run="x", date="2026-12-26", commit="abc1234")


def test_errors_pass_and_fail(tmp_path):
    make_run(tmp_path / "a", "macro_rw", "Total analysis time (seconds) = 1100\n", "errors = 0\nwl_pch_gap_ns = 2.1\n")
    make_run(tmp_path / "b", "macro_rw", "", "errors = 208\nwl_pch_gap_ns = 2.1\n", exit_status=1)
    passed = sweeps.result("shmoo", POINT, tmp_path / "a")
    failed = sweeps.result("shmoo", POINT, tmp_path / "b")
    assert (passed["result"], passed["value"], passed["cpu_min"], passed["commit"]) == ("pass", "0", "20.0", "abc1234")
    assert (failed["result"], failed["value"]) == ("fail, 208 wrong bits", "208")


def test_stopped_run_has_no_figure(tmp_path):
    log = "doAnalyses: TRAN:  Timestep too small; time = 9.525e-07, timestep = 1.25e-20: trouble with node\n"
    make_run(tmp_path / "a", "macro_rw", log, "readback: the waveform ends at 9.525e-07 s\n", exit_status=1)
    row = sweeps.result("shmoo", POINT, tmp_path / "a")
    assert row["value"] == "nan"
    assert row["result"].startswith("stopped at 952 ns")
    assert sweeps.kind(row["result"]) == "none"


def test_stop_in_log_wins_over_a_printed_figure(tmp_path):
    # a figure printed by a run that ngspice stopped is not a result
    make_run(tmp_path / "a", "macro_rw", "Error: simulation aborted\n", "errors = 0\n")
    assert sweeps.result("shmoo", POINT, tmp_path / "a")["result"].startswith("stopped")


def test_time_out_and_refused_readback_are_no_pass(tmp_path):
    # signoff kills ngspice at the bench's minutes: its log ends, with no stop line, and no post script runs
    make_run(tmp_path / "a", "macro_rw", "", signoff_output="ngspice had not finished after 30 minutes; see x\n",
             exit_status=1)
    make_run(tmp_path / "b", "macro_rw", "", "readback: cycle 12: a write wordline is still high at the next "
                                             "rising edge\n", exit_status=1)
    # a time-out after the post script printed a count is still no result
    make_run(tmp_path / "c", "macro_rw", "", "errors = 0\n",
             signoff_output="ngspice had not finished after 30 minutes\n")
    rows = [sweeps.result("shmoo", POINT, tmp_path / name) for name in "abc"]
    assert rows[0]["result"] == "timed out after 30 minutes"
    assert rows[1]["result"] == "no figure: readback: cycle 12: a write wordline is still high at the next rising edge"
    assert rows[2]["result"] == "timed out after 30 minutes"
    assert [row["value"] for row in rows] == ["nan"] * 3
    assert [sweeps.kind(row["result"]) for row in rows] == ["none"] * 3


def test_no_pass_without_a_clean_exit(tmp_path):
    make_run(tmp_path / "a", "macro_rw", "", "errors = 0\n", exit_status=1)
    (tmp_path / "b").mkdir()
    make_run(tmp_path / "b" / "c", "macro_rw", "", "errors = 0\n")
    (tmp_path / "b" / "c" / "point.txt").write_text("command = signoff sim\ncommit = abc1234\n")
    for folder in (tmp_path / "a", tmp_path / "b" / "c"):
        row = sweeps.result("shmoo", POINT, folder)
        assert (row["value"], sweeps.kind(row["result"])) == ("nan", "none")
    assert sweeps.result("shmoo", POINT, tmp_path / "a")["result"] == \
        "no figure: 0 wrong bits, but signoff sim exited 1"


def test_fmax_and_phases_read_the_window_bench(tmp_path):
    # the window bench's post prints its wrong bits, then the fall sequence; a fall that fall.py cannot
    # measure voids the run (signoff exits 1), so 0 wrong bits there is no pass
    assert sweeps.SWEEPS["fmax"][:2] == sweeps.SWEEPS["phases"][:2] == ("macro_window", "errors")
    make_run(tmp_path / "a", "macro_window", "", "errors = 0\nsetup_at_pins_ns = 1.91\nfall_sequence_ns = 1.85\n")
    make_run(tmp_path / "b", "macro_window", "", "errors = 0\nfall: PCH_B does not fall through 0.425 V\n",
             exit_status=1)
    make_run(tmp_path / "c", "macro_window", "", "errors = 7\n", exit_status=1)
    make_run(tmp_path / "d", "macro_rw", "", "errors = 0\n")
    rows = [sweeps.result("fmax", POINT, tmp_path / name)["result"] for name in "abcd"]
    assert rows == ["pass", "no figure: 0 wrong bits, but signoff sim exited 1", "fail, 7 wrong bits",
                    "no run log (0 found)"]
    row = sweeps.result("phases", (*POINT, 23.4e-9), tmp_path / "a")
    assert (row["thigh_ns"], row["tlow_ns"], row["result"]) == ("23.4", "26.6", "pass")


def test_access_figure(tmp_path):
    make_run(tmp_path / "a", "macro_access", "", "t_access_ns = 1.3619\nt_access_rise_ns = 1.3619\n")
    row = sweeps.result("access", ("ss", -40, 1.08, 20e6), tmp_path / "a")
    assert (row["result"], row["value"], row["figure"]) == ("measured", "1.3619", "t_access_ns")


def test_missing_and_garbled_runs(tmp_path):
    assert sweeps.result("shmoo", POINT, tmp_path / "none")["result"] == "not run"
    folder = make_run(tmp_path / "a", "macro_rw", "", "errors = 0\n")
    (folder / "spec" / "macro_rw" / "sf_point" / "run.log").unlink()
    assert sweeps.result("shmoo", POINT, folder)["result"].startswith("no run log")
    make_run(tmp_path / "b", "macro_rw", "", "errors = lots\n")
    garbled = sweeps.result("shmoo", POINT, tmp_path / "b")
    assert (garbled["value"], sweeps.kind(garbled["result"])) == ("nan", "none")


def test_table_round_trip_and_garbled_table(tmp_path, monkeypatch):
    import plots
    make_run(tmp_path / "a", "macro_rw", "", "errors = 3\n")
    row = sweeps.result("shmoo", POINT, tmp_path / "a")
    sweeps.write_csv("shmoo", [row], tmp_path / "shmoo.csv")
    (read,) = plots.read_csv(tmp_path / "shmoo.csv")
    assert (read["result"], read["vdd_v"], read["temp_c"]) == ("fail, 3 wrong bits", "0.85", "-40")
    (tmp_path / "bad.csv").write_text("process,vdd\nsf,0.85\n")
    with pytest.raises(plots.InputError):
        plots.read_csv(tmp_path / "bad.csv")
    with pytest.raises(plots.InputError):
        plots.read_csv(tmp_path / "missing.csv")


def test_shmoo_keeps_every_point_and_reaches_0v60():
    points = sweeps.SWEEPS["shmoo"][2]
    before = {("sf", temp, vdd, 20e6) for temp in (-40, 27, 85) for vdd in (0.65, 0.70, 0.75, 0.80, 0.85, 1.00)}
    assert before <= set(points)
    assert {point for point in points if point[2] == 0.60} == {("sf", temp, 0.60, 20e6) for temp in (-40, 27, 85)}
    assert len(points) == 21 and len(set(points)) == 21


def test_keep_runs_only_the_points_without_a_run(tmp_path, monkeypatch):
    runs, ran = tmp_path / "runs", []
    first, second = sweeps.SWEEPS["shmoo"][2][:2]
    make_run(runs / "shmoo" / sweeps.point_name("shmoo", second), "macro_rw", post="errors = 0\n")
    monkeypatch.setattr(sweeps, "simulate", lambda sweep, point, out: ran.append(point))
    sweeps.main(["shmoo", "--keep", "--at-once", "1", "--runs", str(runs), "--csv", str(tmp_path / "s.csv")])
    assert first in ran and second not in ran and len(ran) == len(sweeps.SWEEPS["shmoo"][2]) - 1
    ran.clear()
    sweeps.main(["shmoo", "--at-once", "1", "--runs", str(runs), "--csv", str(tmp_path / "s.csv")])
    assert second in ran and len(ran) == len(sweeps.SWEEPS["shmoo"][2])


def test_point_names():
    assert sweeps.point_name("shmoo", ("sf", -40, 0.65, 20e6)) == "sf_-40C_0.65V"
    assert sweeps.point_name("fmax", ("ss", -40, 0.85, 55e6)) == "ss_-40C_0.85V_55MHz"


def test_fmax_points_from_folders(tmp_path):
    for name in ("ss_-40C_0.85V_60MHz", "ss_-40C_0.85V_40MHz", "sf_-40C_0.85V_62.5MHz", "notes", "ss_-40C_0.85V"):
        (tmp_path / name).mkdir()
    assert sweeps.fmax_points(tmp_path) == [("sf", -40.0, 0.85, 62.5e6), ("ss", -40.0, 0.85, 40e6),
                                            ("ss", -40.0, 0.85, 60e6)]


def test_corner_labels():
    assert sweeps.corner_label("ss", -40) == "ss, -40 C"
    assert sweeps.corner_label("ff", "85", "1.32") == "ff, 85 C, 1.32 V"
    assert sweeps.corner_label("sf", -40.0, 0.85) == "sf, -40 C, 0.85 V"


def test_run_point_reads_the_recorded_command(tmp_path):
    (tmp_path / "point.txt").write_text(
        "# one run of benches/sweeps.py\ncommand = signoff sim signoff/sram16x16.toml model_check --corner ff "
        "--at vdd=1.32 --at temp=85 --at fclk=100000000 --samples 0 -j 1 --out x\nexit = 0\n")
    assert sweeps.run_point(tmp_path) == ("ff", 85.0, 1.32, 100e6)
    (tmp_path / "point.txt").write_text("command = signoff sim --at vdd=1.32\n")
    with pytest.raises(ValueError):
        sweeps.run_point(tmp_path)
    with pytest.raises(ValueError):
        sweeps.run_point(tmp_path / "none")


# fmax search

def test_search_runs_both_ends_then_bisects_to_the_bracket():
    order, known = search(137)
    assert order == [50, 230, 140, 95, 115, 125, 130, 135]
    (text, resolved), = sweeps.fmax_summary(
        [fmax_row(clock / 1e6, "pass" if what == "pass" else "fail, 3 wrong bits") for clock, what in known.items()]
    ).values()
    assert resolved and text == "ss, -40 C, 0.85 V: passes at 135 MHz, fails at 140 MHz"


def test_a_pass_at_the_top_or_a_fail_at_50mhz_ends_the_search():
    assert search(45)[0] == [50]
    assert search(500)[0] == [50, 230]
    assert search(212)[0] == [50, 230, 140, 185, 205, 215, 210]
    (text, resolved), = sweeps.fmax_summary([fmax_row(50, "pass"), fmax_row(230, "pass")]).values()
    assert not resolved and text == "ss, -40 C, 0.85 V: passes at 230 MHz, no failing clock above; not resolved to 5 MHz"


def test_a_50mhz_run_that_is_no_pass_ends_the_search():
    order, known = search(137, stops=(50,))
    assert order == [50]
    (text, resolved), = sweeps.fmax_summary([fmax_row(50, "stopped at 100 ns: Timestep too small")]).values()
    assert not resolved and text.startswith("ss, -40 C, 0.85 V: no passing clock")


def test_two_clocks_a_round_split_the_bracket_in_three():
    # both ends in the first round, then 110 and 170 split 50 to 230 in three, and so on
    order, _ = search(137, count=2)
    assert order == [50, 230, 110, 170, 130, 150, 135, 145, 140]


def test_a_stop_is_no_pass_and_the_search_looks_one_step_above_it():
    order, known = search(117, stops=(120,))
    assert order == [50, 230, 140, 95, 115, 125, 120] and known[125e6] == "fail"
    # a bracket that closes on a stop: one more run above it, then the search ends
    ends = {50e6: "pass", 230e6: "fail", 115e6: "pass", 120e6: "none", 140e6: "fail"}
    assert sweeps.next_clocks(ends) == [125e6]
    assert sweeps.next_clocks({**ends, 125e6: "fail"}) == []
    rows = [fmax_row(clock / 1e6, {"pass": "pass", "fail": "fail, 12 wrong bits",
                                   "none": "stopped at 812 ns: doAnalyses: TRAN: Timestep too small"}[what])
            for clock, what in known.items()]
    (text, resolved), = sweeps.fmax_summary(rows).values()
    assert text == "ss, -40 C, 0.85 V: passes at 115 MHz, no result at 120 MHz (stopped at 812 ns), fails at 125 MHz"
    assert resolved
    # two stops in a row end the search with no failing run found beside them
    order, known = search(117, stops=(120, 125))
    assert known[120e6] == known[125e6] == "none" and order[-1] == 120


def test_next_steps_on_known_sets():
    # passes below, fails above: the bracket closes on 4 and 5 from either side
    assert sweeps.next_steps({0: "pass", 4: "pass", 5: "fail"}, 1, 0, 10, 20) == []
    assert sweeps.next_steps({5: "fail", 4: "pass", 0: "pass"}, 1, 0, 10, 20) == []
    assert sweeps.next_steps({0: "pass", 8: "fail"}, 1, 0, 10, 20) == [4]
    assert sweeps.next_steps({0: "pass", 8: "fail"}, 3, 0, 10, 20) == [2, 4, 6]
    # the assumed ends are run once the search ends beside them
    assert sweeps.next_steps({9: "pass"}, 1, 0, 10, 20) == [10]
    assert sweeps.next_steps({1: "fail"}, 1, 0, 10, 20) == [0]
    # a wrong bracket end widens the search: to the bottom, or to the top
    assert sweeps.next_steps({0: "fail"}, 1, 0, 10, 20, bottom=-10) == [-5]
    assert sweeps.next_steps({0: "pass", 10: "pass"}, 1, 0, 10, 20) == [15]
    assert sweeps.next_steps({-10: "fail", 0: "fail"}, 1, 0, 10, 20, bottom=-10) == []
    # a stopped run is no pass: the bracket closes on it, and one more runs beyond it
    assert sweeps.next_steps({0: "pass", 4: "pass", 5: "none"}, 1, 0, 10, 20) == [6]
    assert sweeps.next_steps({0: "pass", 4: "pass", 5: "none", 6: "fail"}, 1, 0, 10, 20) == []
    # run_low runs the low end first, whatever else the round holds; run_high the high end once the low end
    # is no fail
    assert sweeps.next_steps({}, 1, 0, 10, 20, run_low=True) == [0]
    assert sweeps.next_steps({}, 2, 0, 10, 20, run_low=True) == [0, 5]
    assert sweeps.next_steps({}, 2, 0, 10, 10, run_low=True, run_high=True) == [0, 10]
    assert sweeps.next_steps({0: "pass"}, 1, 0, 10, 10, run_low=True, run_high=True) == [10]
    assert sweeps.next_steps({0: "fail"}, 1, 0, 10, 10, run_low=True, run_high=True) == []
    assert sweeps.next_steps({0: "pass", 10: "pass"}, 1, 0, 10, 10, run_low=True, run_high=True) == []


def test_phase_searches_find_both_phases():
    # t_CH 3.05 ns and t_CL 2.55 ns at 20 MHz: the high phase passes from 3.1 ns, the low phase from 2.6 ns
    order, kinds = phase_runs(0.85, 3.05, 2.55)
    rows = [phase_row(point[4] * 1e9, "pass" if what == "pass" else "fail, 5 wrong bits")
            for point, what in kinds.items()]
    for rows_in in (rows, rows[::-1]):
        summary = sweeps.phase_summary(rows_in)
        high = summary[("ss", -40.0, 0.85, 20e6, "high")]
        low = summary[("ss", -40.0, 0.85, 20e6, "low")]
        assert high == ("t_CH,min ss, -40 C, 0.85 V, 20 MHz: passes at 3.1 ns, fails at 3.0 ns", True)
        assert low == ("t_CL,min ss, -40 C, 0.85 V, 20 MHz: passes at 2.6 ns, fails at 2.5 ns", True)
    # the brackets hold both, so neither end nor the half period is run, and few runs are needed
    assert 25.0 not in order and 4.5 not in order and 1.5 not in order and len(order) <= 12
    # a swapped phase would put the low phase's runs below the half period: every high phase above it
    assert all(thigh > 25 for thigh in order if thigh > 5) and {3.0, 3.1, 47.4, 47.5} <= set(order)


def test_phase_search_widens_a_wrong_bracket():
    # at 1.08 V the high phase passes even at the fail end (0.5 ns): the search goes on down to 0.1 ns
    order, kinds = phase_runs(1.08, 0.25, 1.0)
    summary = sweeps.phase_summary([phase_row(point[4] * 1e9, "pass" if what == "pass" else "fail, 5 wrong bits",
                                              1.08, 100e6) for point, what in kinds.items()])
    assert summary[("ss", -40.0, 1.08, 100e6, "high")][0].endswith("passes at 0.3 ns, fails at 0.2 ns")
    assert summary[("ss", -40.0, 1.08, 100e6, "low")][0].endswith("passes at 1.0 ns, fails at 0.9 ns")
    # at 1.32 V the high phase fails at the pass end (2.0 ns): the search goes up towards the half period
    order, kinds = phase_runs(1.32, 3.0, 0.3)
    summary = sweeps.phase_summary([phase_row(point[4] * 1e9, "pass" if what == "pass" else "fail, 5 wrong bits",
                                              1.32, 100e6) for point, what in kinds.items()])
    assert summary[("ss", -40.0, 1.32, 100e6, "high")] == (
        "t_CH,min ss, -40 C, 1.32 V, 100 MHz: passes at 3.0 ns, fails at 2.9 ns", True)


def test_phase_stop_is_no_pass():
    order, kinds = phase_runs(0.85, 3.05, 2.55, stops=(3.0,))
    rows = [phase_row(point[4] * 1e9, {"pass": "pass", "fail": "fail, 5 wrong bits",
                                       "none": "stopped at 80 ns: Timestep too small"}[what])
            for point, what in kinds.items()]
    text, resolved = sweeps.phase_summary(rows)[("ss", -40.0, 0.85, 20e6, "high")]
    assert text == ("t_CH,min ss, -40 C, 0.85 V, 20 MHz: passes at 3.1 ns, no result at 3.0 ns (stopped at 80 ns), "
                    "fails at 2.9 ns")
    assert resolved and 2.9 in order


def test_phase_summary_of_unequal_runs_in_both_orders_and_garbled_rows():
    rows = [phase_row(3.3, "pass"), phase_row(3.2, "fail, 2 wrong bits"), phase_row(2.0, "fail, 40 wrong bits"),
            phase_row(46.0, "pass"), phase_row(47.5, "fail, 9 wrong bits"), phase_row(25.0, "pass")]
    for order in (rows, rows[::-1]):
        summary = sweeps.phase_summary(order)
        assert summary[("ss", -40.0, 0.85, 20e6, "high")] == (
            "t_CH,min ss, -40 C, 0.85 V, 20 MHz: passes at 3.3 ns, fails at 3.2 ns", True)
        assert summary[("ss", -40.0, 0.85, 20e6, "low")] == (
            "t_CL,min ss, -40 C, 0.85 V, 20 MHz: passes at 4.0 ns, fails at 2.5 ns; not resolved to 0.1 ns", False)
    # a fail at a longer high phase than the shortest pass leaves the figure unresolved
    text, resolved = sweeps.phase_summary([phase_row(3.3, "pass"), phase_row(3.2, "fail, 1 wrong bits"),
                                           phase_row(4.0, "fail, 3 wrong bits")])[("ss", -40.0, 0.85, 20e6, "high")]
    assert not resolved and "fails at a longer phase at 4.0 ns" in text
    for bad in (dict(phase_row(3.3, "pass"), thigh_ns="60.0"), dict(phase_row(3.3, "pass"), thigh_ns="long"),
                dict(phase_row(3.3, "pass"), result="maybe")):
        with pytest.raises(ValueError):
            sweeps.phase_summary([bad])


def test_phase_points_and_command(tmp_path):
    search = sweeps.phase_search("ss", -40, 0.85, "low")
    point = search.point(search.low)
    assert point[:4] == ("ss", -40.0, 0.85, 20e6) and abs(point[4] - 46e-9) < 1e-15
    name = sweeps.point_name("phases", point)
    assert name == "ss_-40C_0.85V_20MHz_thigh46.0ns"
    words = sweeps.sim_words("phases", point, "out")
    assert words[words.index("--corner") + 1] == "ss"
    assert [words[i + 1] for i, word in enumerate(words) if word == "--at"] == \
        ["vdd=0.85", "temp=-40", "fclk=20000000", "thigh=4.6e-08"]
    (tmp_path / name).mkdir()
    (tmp_path / "ss_-40C_0.85V_20MHz").mkdir()
    (found,) = sweeps.phase_points(tmp_path)
    assert found[:4] == point[:4] and abs(found[4] - 46e-9) < 1e-15
    assert search.number(found) == search.low
    # the same run is no point of the high-phase search, whose points lie at or below the half period
    assert sweeps.phase_search("ss", -40, 0.85, "high").number(found) is None


def test_searches_share_the_slots_and_never_run_a_point_twice(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    ran = []

    def fake(sweep, point, out):
        thigh = point[4] * 1e9
        make_run(tmp_path / out, "macro_window", "",
                 "errors = 0\n" if thigh >= 3.05 and 50 - thigh >= 2.55 else "errors = 4\n")
        ran.append(round(thigh, 4))

    monkeypatch.setattr(sweeps, "simulate", fake)
    searches = [sweeps.phase_search("ss", -40, 0.85, which) for which in ("high", "low")]
    sweeps.run_searches("phases", searches, tmp_path / "runs" / "phases", 4, 12)
    assert len(ran) == len(set(ran)) and {3.0, 3.1, 47.4, 47.5} <= set(ran)
    status = sweeps.main(["phases", "--table", "--runs", str(tmp_path / "runs"), "--csv", str(tmp_path / "p.csv")])
    lines = (tmp_path / "p.csv").read_text().splitlines()
    assert lines[1].startswith("# bench macro_window, figure macro_window.errors")
    assert "# t_CH,min ss, -40 C, 0.85 V, 20 MHz: passes at 3.1 ns, fails at 3.0 ns" in lines
    assert "# t_CL,min ss, -40 C, 0.85 V, 20 MHz: passes at 2.6 ns, fails at 2.5 ns" in lines
    assert status == 1  # 1.08 and 1.32 V not run


def test_summary_known_answer_in_both_orders():
    rows = [fmax_row(40, "pass"), fmax_row(50, "pass"), fmax_row(55, "stopped at 812 ns: Timestep too small"),
            fmax_row(60, "fail, 16 wrong bits"), fmax_row(80, "fail, 140 wrong bits"),
            fmax_row(60, "fail, 2 wrong bits", "sf"), fmax_row(45, "pass", "sf"),
            fmax_row(50, "fail, 1 wrong bits", "sf"), fmax_row(20, "pass", "sf")]
    for order in (rows, rows[::-1]):
        summary = sweeps.fmax_summary(order)
        assert summary[SS] == ("ss, -40 C, 0.85 V: passes at 50 MHz, no result at 55 MHz (stopped at 812 ns), "
                               "fails at 60 MHz", True)
        assert summary[("sf", -40.0, 0.85)] == ("sf, -40 C, 0.85 V: passes at 45 MHz, fails at 50 MHz", True)


def test_summary_without_a_pass_or_a_fail_or_in_order_is_unresolved():
    (text, resolved), = sweeps.fmax_summary([fmax_row(20, "fail, 9 wrong bits"), fmax_row(25, "fail, 30 wrong bits")]
                                            ).values()
    assert (text, resolved) == ("ss, -40 C, 0.85 V: no passing clock, fails at 20 MHz; not resolved to 5 MHz", False)
    (text, resolved), = sweeps.fmax_summary([fmax_row(200, "pass"), fmax_row(100, "pass")]).values()
    assert (text, resolved) == ("ss, -40 C, 0.85 V: passes at 200 MHz, no failing clock above; not resolved to 5 MHz",
                                False)
    # a fail below the highest pass: the clock is not a limit the macro keeps below it
    rows = [fmax_row(40, "fail, 4 wrong bits"), fmax_row(50, "pass"), fmax_row(55, "fail, 8 wrong bits")]
    for order in (rows, rows[::-1]):
        (text, resolved), = sweeps.fmax_summary(order).values()
        assert (text, resolved) == ("ss, -40 C, 0.85 V: passes at 50 MHz, fails at 55 MHz, fails below it at 40 MHz; "
                                    "not resolved to 5 MHz", False)
    # a bracket wider than the grid step
    (_, resolved), = sweeps.fmax_summary([fmax_row(40, "pass"), fmax_row(60, "fail, 8 wrong bits")]).values()
    assert not resolved


def test_summary_refuses_garbled_rows():
    with pytest.raises(ValueError):
        sweeps.fmax_summary([fmax_row(40, "maybe")])
    with pytest.raises(ValueError):
        sweeps.fmax_summary([dict(fmax_row(40, "pass"), fclk_hz="fast")])
    with pytest.raises(ValueError):
        sweeps.fmax_summary([dict(fmax_row(40, "pass"), fclk_hz="0")])
    with pytest.raises(KeyError):
        sweeps.fmax_summary([{k: v for k, v in fmax_row(40, "pass").items() if k != "result"}])


def test_fmax_table_from_runs(tmp_path, monkeypatch):
    # the search's table from run folders: pass at 40, fail at 60 and a stop at 50, ss alone
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    folder = tmp_path / "runs" / "fmax"
    make_run(folder / "ss_-40C_0.85V_40MHz", "macro_window", "", "errors = 0\n")
    make_run(folder / "ss_-40C_0.85V_60MHz", "macro_window", "", "errors = 21\n", exit_status=1)
    make_run(folder / "ss_-40C_0.85V_50MHz", "macro_window", "Timestep too small; time = 4.1e-07\n", exit_status=1)
    status = sweeps.main(["fmax", "--table", "--corner", "ss", "--temp", "-40", "--runs", str(tmp_path / "runs"),
                          "--csv", str(tmp_path / "fmax.csv")])
    lines = (tmp_path / "fmax.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by benches/sweeps.py fmax")
    assert lines[1].startswith("# bench macro_window, figure macro_window.errors: wrong bits")
    assert lines[2] == "# fmax ss, -40 C, 0.85 V: passes at 40 MHz, no result at 50 MHz (stopped at 410 ns), " \
                       "fails at 60 MHz; not resolved to 5 MHz"
    assert [line.split(",")[3] for line in lines[4:]] == ["40000000", "50000000", "60000000"]
    assert status == 1  # a stopped point and a bracket wider than 5 MHz


def test_arguments_that_make_no_sense_are_refused():
    for words in (["shmoo", "--clock", "40e6"], ["fmax", "--clock", "40e6"],
                  ["fmax", "--clock", "40e6", "--corner", "ss"],
                  ["fmax", "--clock", "-1", "--corner", "ss", "--temp", "-40"], ["fmax", "--corner", "xx"],
                  ["fmax", "--temp", "27"], ["fmax", "--keep"], ["phases", "--keep"], ["shmoo", "--keep", "--table"],
                  ["phases", "--clock", "40e6"], ["phases", "--corner", "ss", "--corner", "sf"],
                  ["shmoo", "--corner", "ss"], ["fmax", "--at-once", "0"]):
        with pytest.raises(SystemExit):
            sweeps.main(words)
