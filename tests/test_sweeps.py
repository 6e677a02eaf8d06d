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


def search(threshold_mhz, stops=(), count=1, limit=20):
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
    rows = [sweeps.result("fmax", POINT, tmp_path / name) for name in "abc"]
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
        row = sweeps.result("fmax", POINT, folder)
        assert (row["value"], sweeps.kind(row["result"])) == ("nan", "none")
    assert sweeps.result("fmax", POINT, tmp_path / "a")["result"] == "no figure: 0 wrong bits, but signoff sim exited 1"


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

def test_bisection_finds_the_bracket_in_four_runs():
    order, known = search(57)
    assert order == [60, 40, 50, 55]
    (text, resolved), = sweeps.fmax_summary(
        [fmax_row(clock / 1e6, "pass" if what == "pass" else "fail, 3 wrong bits") for clock, what in known.items()]
    ).values()
    assert resolved and text == "ss, -40 C, 0.85 V: passes at 55 MHz, fails at 60 MHz"


def test_bisection_runs_the_assumed_ends_only_when_it_ends_on_them():
    order, _ = search(10)
    assert order == [60, 40, 30, 25, 20]
    order, _ = search(97)
    assert order[:4] == [60, 80, 90, 95] and order[4] == 100
    order, _ = search(137)
    assert order[4:] == [100, 150, 125, 135, 140]
    order, _ = search(500)
    assert order[-1] == 200 and 100 in order


def test_two_clocks_a_round_split_the_bracket_in_three():
    # 45 and 75, then 55 and 65, then 60 alone: three rounds
    order, _ = search(57, count=2)
    assert order == [45, 75, 55, 65, 60]


def test_a_stop_is_no_pass_and_the_search_looks_one_step_above_it():
    order, known = search(57, stops=(60,))
    assert order == [60, 40, 50, 55, 65]
    rows = [fmax_row(clock / 1e6, {"pass": "pass", "fail": "fail, 12 wrong bits",
                                   "none": "stopped at 812 ns: doAnalyses: TRAN: Timestep too small"}[what])
            for clock, what in known.items()]
    (text, resolved), = sweeps.fmax_summary(rows).values()
    assert text == "ss, -40 C, 0.85 V: passes at 55 MHz, no result at 60 MHz (stopped at 812 ns), fails at 65 MHz"
    assert resolved
    # two stops in a row end the search with no failing run found
    order, _ = search(57, stops=(60, 65))
    assert order == [60, 40, 50, 55, 65]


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
    make_run(folder / "ss_-40C_0.85V_40MHz", "macro_rw", "", "errors = 0\n")
    make_run(folder / "ss_-40C_0.85V_60MHz", "macro_rw", "", "errors = 21\n", exit_status=1)
    make_run(folder / "ss_-40C_0.85V_50MHz", "macro_rw", "Timestep too small; time = 4.1e-07\n", exit_status=1)
    status = sweeps.main(["fmax", "--table", "--corner", "ss", "--runs", str(tmp_path / "runs"),
                          "--csv", str(tmp_path / "fmax.csv")])
    lines = (tmp_path / "fmax.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by benches/sweeps.py fmax")
    assert lines[1] == "# fmax ss, -40 C, 0.85 V: passes at 40 MHz, no result at 50 MHz (stopped at 410 ns), " \
                       "fails at 60 MHz; not resolved to 5 MHz"
    assert [line.split(",")[3] for line in lines[3:]] == ["40000000", "50000000", "60000000"]
    assert status == 1  # a stopped point and a bracket wider than 5 MHz


def test_arguments_that_make_no_sense_are_refused():
    for words in (["shmoo", "--clock", "40e6"], ["fmax", "--clock", "40e6"],
                  ["fmax", "--clock", "-1", "--corner", "ss"], ["fmax", "--corner", "tt"],
                  ["fmax", "--keep"], ["shmoo", "--keep", "--table"]):
        with pytest.raises(SystemExit):
            sweeps.main(words)
