# Self-test bench log parsing tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import bist_reset  # noqa: E402
import bist_sim  # noqa: E402
from bist_sim import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_case_summary():
    assert bist_sim.summarise(case("bist_case_stuck_at_0.log"), "stuck_at_0") == (4, 1)


def test_case_summary_without_failure():
    text = case("bist_case_stuck_at_0.log").replace("FAIL (map 0088", "ok (map 0008")
    text = text.replace("1 failed", "0 failed")
    assert bist_sim.summarise(text, "stuck_at_0") == (4, 0)


def test_case_that_prints_nothing_fails():
    with pytest.raises(BenchError, match="0 summary lines"):
        bist_sim.summarise("", "stuck_at_0")


def test_summary_that_hides_a_failure_fails():
    text = case("bist_case_stuck_at_0.log").replace("1 failed", "0 failed")
    with pytest.raises(BenchError, match="failed checks"):
        bist_sim.summarise(text, "stuck_at_0")


def test_summary_of_another_case_fails():
    with pytest.raises(BenchError, match="names case stuck_at_0"):
        bist_sim.summarise(case("bist_case_stuck_at_0.log"), "stuck_at_1")


def test_lost_check_line_fails():
    lines = case("bist_case_stuck_at_0.log").splitlines()
    with pytest.raises(BenchError, match="the log has 3"):
        bist_sim.summarise("\n".join(lines[1:]), "stuck_at_0")


def test_reset_figure():
    assert bist_reset.unknown_outputs(case("bist_reset.log")) == 16


def test_reset_figure_missing_or_doubled_fails():
    text = case("bist_reset.log")
    with pytest.raises(bist_reset.BenchError, match="0 unknown_outputs"):
        bist_reset.unknown_outputs(text.replace("unknown_outputs = 16", "unknown_outputs = "))
    with pytest.raises(bist_reset.BenchError, match="2 unknown_outputs"):
        bist_reset.unknown_outputs(text + "unknown_outputs = 0\n")
