"""benches/sweeps.py reads each point's run folder; benches/plots.py reads the table it writes."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))
import sweeps  # noqa: E402

POINT = ("sf", -40, 0.85)


def make_run(folder, bench, log="", post=None, exit_status=0):
    """A run folder as sweeps.simulate leaves it."""
    (folder / "spec" / bench / "sf_point").mkdir(parents=True)
    (folder / "point.txt").write_text(f"# one run of benches/sweeps.py\ncommand = signoff sim\nexit = {exit_status}\n"
                                      "cpu_s = 1200.0\nwall_s = 1300.0\ncommit = abc1234\n")
    (folder / "spec" / bench / "sf_point" / "run.log").write_text(log)
    if post is not None:
        (folder / "spec" / bench / "sf_point" / "post.log").write_text(post)
    return folder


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


def test_stop_in_log_wins_over_a_printed_figure(tmp_path):
    # a figure printed by a run that ngspice stopped is not a result
    make_run(tmp_path / "a", "macro_rw", "Error: simulation aborted\n", "errors = 0\n")
    assert sweeps.result("shmoo", POINT, tmp_path / "a")["result"].startswith("stopped")


def test_access_figure(tmp_path):
    make_run(tmp_path / "a", "macro_access", "", "t_access_ns = 1.3619\nt_access_rise_ns = 1.3619\n")
    row = sweeps.result("access", ("ss", -40, 1.08), tmp_path / "a")
    assert (row["result"], row["value"], row["figure"]) == ("measured", "1.3619", "t_access_ns")


def test_missing_and_garbled_runs(tmp_path):
    assert sweeps.result("shmoo", POINT, tmp_path / "none")["result"] == "not run"
    folder = make_run(tmp_path / "a", "macro_rw", "", "errors = 0\n")
    (folder / "spec" / "macro_rw" / "sf_point" / "run.log").unlink()
    assert sweeps.result("shmoo", POINT, folder)["result"].startswith("no run log")
    make_run(tmp_path / "b", "macro_rw", "", "errors = lots\n")
    assert sweeps.result("shmoo", POINT, tmp_path / "b")["value"] == "nan"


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
