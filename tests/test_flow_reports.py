# Flow report parsing tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def reversed_rows(report):
    """The same report with its endpoint rows in the opposite order."""
    lines = report.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("---")) + 1
    rows = [line for line in lines[start:] if line.strip()]
    return "\n".join(lines[:start] + rows[::-1]) + "\n"


# route violations

def test_route_last_count_after_routing():
    assert reports.route_violations(case("flow_route.log"), "") == 0


def test_route_last_count_not_least():
    # the counts rise from 2 to 3: the last one is what the router left
    assert reports.route_violations(case("flow_route_left.log"), case("flow_route_drc.rpt")) == 3


def test_route_last_count_not_largest():
    log = case("flow_route_left.log").replace("violations = 2.", "violations = 9.")
    assert reports.route_violations(log, case("flow_route_drc.rpt")) == 3


def test_route_unfinished_fails():
    with pytest.raises(ReportError, match="does not finish"):
        reports.route_violations(case("flow_route_unfinished.log"), "")


def test_route_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        reports.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_route_report_disagrees_fails():
    with pytest.raises(ReportError, match="lists 3"):
        reports.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"))


def test_route_report_garbled_fails():
    with pytest.raises(ReportError, match="no violation entries"):
        reports.route_violations(case("flow_route.log"), "bbox = (1.0, 2.0) - (3.0, 4.0)\n")


# slacks

def test_setup_worst_both_orders():
    report = case("flow_setup.rpt")
    for text in (report, reversed_rows(report)):
        slacks = reports.endpoint_slacks(text, "setup")
        assert len(slacks) == 4
        assert reports.worst_slack(text, case("flow_worst.rpt"), "setup") == pytest.approx(4.8172, abs=1e-6)


def test_hold_worst_negative_both_orders():
    report = case("flow_hold.rpt")
    for text in (report, reversed_rows(report)):
        assert reports.worst_slack(text, case("flow_worst.rpt"), "hold") == pytest.approx(-0.0213, abs=1e-6)


def test_setup_report_read_as_hold_fails():
    with pytest.raises(ReportError, match="group in a hold report"):
        reports.endpoint_slacks(case("flow_setup.rpt"), "hold")


def test_hold_rows_in_a_setup_header_fail():
    # hold rows (slack = arrival - required) under a setup header
    text = case("flow_hold.rpt").replace("min_delay/hold", "max_delay/setup")
    with pytest.raises(ReportError, match="not that of a setup check"):
        reports.endpoint_slacks(text, "setup")


def test_sign_against_verdict_fails():
    text = case("flow_hold.rpt").replace("-0.0213 (VIOLATED)", "-0.0213 (MET)")
    with pytest.raises(ReportError, match="marked MET"):
        reports.endpoint_slacks(text, "hold")


def test_truncated_row_fails():
    text = case("flow_setup.rpt").replace("5.3304    4.8172 (MET)", "5.33")
    with pytest.raises(ReportError, match="unparsed endpoint row"):
        reports.endpoint_slacks(text, "setup")


def test_empty_report_fails():
    with pytest.raises(ReportError, match="no endpoint"):
        reports.endpoint_slacks("max_delay/setup group clk\n\n", "setup")


def test_worst_line_disagrees_fails():
    worst = case("flow_worst.rpt").replace("4.8172", "4.8186")
    with pytest.raises(ReportError, match="differs"):
        reports.worst_slack(case("flow_setup.rpt"), worst, "setup")


def test_worst_line_missing_fails():
    with pytest.raises(ReportError, match="0 'worst slack min' lines"):
        reports.worst_slack(case("flow_hold.rpt"), "worst slack max 4.8172\n", "hold")


def test_unconstrained_endpoints_fail():
    with pytest.raises(ReportError, match="unconstrained"):
        reports.constraints_clean(case("flow_check_setup_unconstrained.rpt"))
    reports.constraints_clean("\n")


# the whole work folder

def work_folder(tmp_path):
    logs = tmp_path / "logs" / reports.DESIGN
    drc = tmp_path / "reports" / reports.DESIGN
    logs.mkdir(parents=True)
    drc.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    (drc / "5_route_drc.rpt").write_text("")
    for corner in reports.CORNERS:
        sta = tmp_path / "sta" / corner
        sta.mkdir(parents=True)
        shutil.copy(CASES / "flow_setup.rpt", sta / "setup.rpt")
        shutil.copy(CASES / "flow_hold.rpt", sta / "hold.rpt")
        shutil.copy(CASES / "flow_worst.rpt", sta / "worst.rpt")
        (sta / "check_setup.rpt").write_text("")
    return tmp_path


def test_figures_of_a_work_folder(tmp_path):
    found = reports.figures(work_folder(tmp_path))
    assert found["route_violations"] == 0
    assert found["setup_slack_slow_ns"] == pytest.approx(4.8172, abs=1e-6)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.0213, abs=1e-6)
    assert len(found) == 5


def test_missing_report_fails_the_command(tmp_path):
    work = work_folder(tmp_path)
    (work / "sta" / "fast" / "hold.rpt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), str(work)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing report" in done.stderr
    assert done.stdout == ""
