# Crossing table tests: what benches/crossings.py reads from the run folders

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

SS = crossings.CROSSINGS[0]
FAST = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "ff_85c_1v32")
POINT = "ss_fclk_20000000.0_temp_-40.0_vdd_0.85"
COLUMN_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
write1              =  7.893189e-10 targ=  7.655071e-08 trig=  7.576139e-08
errors = 0
write1_ns = 0.789319
write0_ns = 0.943245
bl_low_mv = 0.00470509
pch_ns = 1.44851
pch_restore_pct = 100
read1_ns = 2.02298
read0_ns = 0.858805
q_high_pct = 100
q_low_pct = 9.25687E-07
blrw_droop_mv = 1.514
read_bump_mv = 62.1908
"""
CONTROL_POST = """errors = 0
wl_errors = 0
enable_errors = 0
data_errors = 0
order_errors = 0
t_clk_wlen_ns = 0.4120
t_clk_wl_ns = 0.7031
pch_wl_gap_ns = 0.1502
wl_pch_gap_ns = 0.2210
enable_gap_ns = 0.3300
wl_glitch_mv = 41.0
"""


def fake_run(runs, bench, crossing, log=COLUMN_LOG, post=None, exit=0, cpu=90.0, said=""):
    out = runs / f"{bench}_{crossing.name}"
    folder = out / "spec" / bench / POINT
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    (out / "sim.log").write_text(said)
    (out / "crossing.txt").write_text(f"# one run of benches/crossings.py\ncommand = signoff sim x\nexit = {exit}\ncpu_s = {cpu}\n")
    return out


def test_a_passing_column_run(tmp_path):
    out = fake_run(tmp_path, "block_column", SS)
    passed, text, run = crossings.result("block_column", out)
    assert passed
    assert text.startswith("PASS: errors 0, write1_ns 0.7893, write0_ns 0.9432, bl_low_mv 0.004705, pch_ns 1.449,")
    assert "q_low_pct 9.257e-07" in text and text.endswith("read_bump_mv 62.19")
    assert run.startswith(f"block_column_ss_m40c_0v85/{POINT}, 20") and run.endswith(", 1.50 CPU min")


def test_control_figures_come_from_the_post_script(tmp_path):
    out = fake_run(tmp_path, "block_control", SS, log="Doing analysis\n", post=CONTROL_POST)
    passed, text, _ = crossings.result("block_control", out)
    assert passed
    assert "pch_wl_gap_ns 0.1502, wl_pch_gap_ns 0.221, enable_gap_ns 0.33" in text


def test_a_run_that_stopped_fails(tmp_path):
    log = COLUMN_LOG.split("errors")[0] + "doAnalyses: TRAN:  Timestep too small; time = 5.53e-07, timestep = 1e-20\n"
    said = "block_column ss temp=-40.0 vdd=0.85: ngspice: Timestep too small; see run.log\n"
    out = fake_run(tmp_path, "block_column", SS, log=log, exit=1, said=said)
    passed, text, _ = crossings.result("block_column", out)
    assert not passed
    assert text.startswith("FAIL: ngspice: doAnalyses: TRAN:  Timestep too small")
    assert "signoff sim exited 1: block_column ss" in text and "printed no errors" in text


def test_wrong_bits_and_closed_gaps_fail(tmp_path):
    out = fake_run(tmp_path, "block_column", SS, log=COLUMN_LOG.replace("errors = 0", "errors = 2"))
    assert crossings.result("block_column", out)[1].startswith("FAIL: errors = 2.")
    post = CONTROL_POST.replace("wl_pch_gap_ns = 0.2210", "wl_pch_gap_ns = -0.0150")
    out = fake_run(tmp_path, "block_control", FAST, log="", post=post)
    passed, text, _ = crossings.result("block_control", out)
    assert not passed and text.startswith("FAIL: wl_pch_gap_ns = -0.015, not above 0.")


def test_start_state_on_a_missing_node_fails(tmp_path):
    out = fake_run(tmp_path, "block_column", SS, log="Warning : IC on non-existent node - xarray.xc0_0.s, ignored\n" + COLUMN_LOG)
    passed, text, _ = crossings.result("block_column", out)
    assert not passed and "IC on non-existent node" in text


def test_missing_and_garbled_files_fail(tmp_path):
    out = fake_run(tmp_path, "cell_margins", SS, log=None)
    passed, text, _ = crossings.result("cell_margins", out)
    assert not passed and text.startswith("FAIL: 0 run logs")
    out = fake_run(tmp_path, "array_leakage", SS, log="leak_all0_na_per_bit = 0.1\nleak_na_per_bit = x\n")
    passed, text, _ = crossings.result("array_leakage", out)
    assert not passed and "printed no leak_all1_na_per_bit; printed no leak_na_per_bit" in text
    (out / "crossing.txt").write_text("exit 0\n")
    assert crossings.result("array_leakage", out)[1] == "FAIL: crossing.txt is garbled"
    passed, text, run = crossings.result("cell_margins", tmp_path / "cell_margins_ff_85c_1v32")
    assert not passed and text == "FAIL: not run (no crossing.txt)" and run == "cell_margins_ff_85c_1v32"


def test_table_says_what_generated_it_and_fails_on_any_run(tmp_path):
    fake_run(tmp_path, "block_column", SS)
    fake_run(tmp_path, "block_column", FAST)
    benches = {"block_column": crossings.BENCHES["block_column"]}
    text, passed = crossings.table(tmp_path, [SS, FAST], benches)
    lines = text.splitlines()
    assert "benches/crossings.py" in lines[0]
    assert passed
    rows = [line for line in lines if line.startswith("| block_column")]
    assert len(rows) == 2 and rows[0].startswith("| block_column | ss, -40 C, 0.85 V, 20 MHz | PASS: errors 0,")
    assert rows[1].startswith("| block_column | ff, 85 C, 1.32 V, 100 MHz | PASS")
    text, passed = crossings.table(tmp_path, [SS, FAST, crossings.CROSSINGS[1]], benches)
    assert not passed and "| block_column | ff, 85 C, 0.85 V, 20 MHz | FAIL: not run" in text


def test_command_takes_the_clock_only_for_clocked_benches():
    words = crossings.command("block_control", FAST, "build/crossings/x")
    assert words[:4] == ["signoff", "sim", "signoff/sram16x16.toml", "block_control"]
    assert " ".join(words[4:]) == ("--corner ff --at vdd=1.32 --at temp=85 --at fclk=100000000 --samples 0 -j 1"
                                   " --out build/crossings/x")
    assert "fclk" not in " ".join(crossings.command("array_leakage", SS, "x"))
