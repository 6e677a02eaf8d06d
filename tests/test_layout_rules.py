# Layout rule measurement tests

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "layout"))

from check_rules import LAYERS, WIDE_RULES  # noqa: E402

RULES = ["LU.b"] + [rule[0] for rule in WIDE_RULES]


@pytest.fixture
def say(request, capsys):
    """Write a progress line to the terminal while the test runs."""
    def write(text):
        with capsys.disabled():
            print(f"\n  {request.node.name}: {text}", end="", flush=True)
    return write


def tie(x, y):
    """A 1 um contacted pSD substrate tie with its lower left corner at (x, y)."""
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            ("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def lines(layer, wide, narrow, space, run, length=None):
    """A wide line and a second line of width narrow beside it at space, side by side over run (um)."""
    length = max(length or 0, run + 2)
    return [(layer, (0, 0, wide, length)), (layer, (wide + space, 1, wide + space + narrow, 1 + run))]


def write(path, shapes, top="array", children=()):
    """Write shapes (layer name, box in um) into cell top; children are (shapes, [(x, y), ...]) instances."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    for number, (child_shapes, places) in enumerate(children):
        child = layout.create_cell(f"child{number}")
        for name, box in child_shapes:
            child.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
        for x, y in places:
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(path, top="array"):
    """Run the script; return (exit code, {rule: line}, whole output)."""
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--top", top],
                          capture_output=True, text=True, timeout=300)
    found = {}
    for line in done.stdout.splitlines():
        name = line.split(" ", 1)[0]
        if name in RULES:
            found[name] = line
    return done.returncode, found, done.stdout + done.stderr


def figure(line, key):
    """The number after key in a rule line."""
    match = re.search(rf"{key}\s*=?\s*([0-9.]+)", line)
    assert match, f"no '{key}' figure in: {line}"
    return float(match.group(1))


def measure(tmp_path, shapes, say, children=()):
    """Write, run and check the script's form: every rule once, a verdict that matches the exit code."""
    code, found, output = run(write(tmp_path / "array.gds", shapes, children=children))
    assert sorted(found) == sorted(RULES), output
    failed = {name for name, line in found.items() if line.endswith(": fail")}
    verdict = output.strip().splitlines()[-1]
    if failed:
        assert code == 1 and verdict == f"verdict: FAIL ({', '.join(n for n in RULES if n in failed)})", output
    else:
        assert code == 0 and verdict == "verdict: PASS", output
    return failed, found


def assert_only(failed, found, rule, key, amount, say):
    """rule alone fails, and its line names amount to the nm."""
    assert failed == {rule}, "\n".join(found.values())
    assert figure(found[rule], key) == pytest.approx(amount, abs=0.0015), found[rule]
    say(found[rule])


# a layout that passes every rule with margin
def clean_shapes():
    shapes = tie(0, 0) + [("Activ", (3, 0, 15, 1))]
    # N+ tap and P+ device inside NWell, far from the tie
    shapes += [("NWell", (50, -5, 70, 10)), ("Activ", (55, 0, 60, 1)),
               ("Activ", (62, 0, 66, 1)), ("pSD", (61.9, -0.1, 66.1, 1.1))]
    shapes += [(layer, (x + 100, y, u + 100, v)) for layer, (x, y, u, v) in lines("Metal1", 0.5, 0.2, 0.3, 5)]
    shapes += [(layer, (x + 110, y, u + 110, v)) for layer, (x, y, u, v) in lines("Metal2", 0.5, 0.2, 0.3, 5)]
    shapes += [(layer, (x + 120, y, u + 120, v)) for layer, (x, y, u, v) in lines("Metal3", 12, 12, 0.8, 20)]
    shapes += [(layer, (x + 150, y, u + 150, v)) for layer, (x, y, u, v) in lines("TopMetal2", 6, 6, 6, 60)]
    return shapes


def test_clean_layout_passes(tmp_path, say):
    failed, found = measure(tmp_path, clean_shapes(), say)
    assert failed == set()
    assert figure(found["LU.b"], "worst_distance_um") == pytest.approx(14.0, abs=0.0015)
    assert figure(found["M1.e"], "closest") == pytest.approx(0.3, abs=0.0015)
    assert figure(found["M2.e"], "closest") == pytest.approx(0.3, abs=0.0015)
    assert figure(found["M3.f"], "closest") == pytest.approx(0.8, abs=0.0015)
    assert figure(found["TM2.bR"], "closest") == pytest.approx(6.0, abs=0.0015)
    say(found["LU.b"])


# LU.b
@pytest.mark.parametrize("end, distance, broken", [
    (24.4, 23.4, True),
    (21.001, 20.001, True),
    (21.0, 20.0, False),
])
def test_tie_distance_along_axis(tmp_path, say, end, distance, broken):
    failed, found = measure(tmp_path, tie(0, 0) + [("Activ", (3, 0, end, 1))], say)
    assert failed == ({"LU.b"} if broken else set())
    assert figure(found["LU.b"], "worst_distance_um") == pytest.approx(distance, abs=0.0015)
    say(found["LU.b"])


def test_tie_distance_is_euclidean(tmp_path, say):
    # far corner 15 um across and 20 um up from the tie corner: 25 um, where a square grow gives 20
    failed, found = measure(tmp_path, tie(0, 0) + [("Activ", (5, 5, 16, 21))], say)
    assert_only(failed, found, "LU.b", "worst_distance_um", 25.0, say)
    assert "at (16.00, 21.00)" in found["LU.b"]


def test_tie_without_contact_does_not_count(tmp_path, say):
    shapes = [shape for shape in clean_shapes() if shape[0] != "Cont"]
    failed, found = measure(tmp_path, shapes, say)
    assert failed == {"LU.b"}
    assert "worst_distance_um = inf" in found["LU.b"]
    say(found["LU.b"])


def test_tie_inside_nwell_does_not_count(tmp_path, say):
    shapes = tie(0, 0) + tie(40, 0) + [("NWell", (39, -1, 42, 2)), ("Activ", (3, 0, 38, 1))]
    failed, found = measure(tmp_path, shapes, say)
    assert_only(failed, found, "LU.b", "worst_distance_um", 37.0, say)


def test_pwell_block_counts_as_well(tmp_path, say):
    shapes = tie(0, 0) + [("Activ", (3, 0, 15, 1)), ("Activ", (30, 0, 35, 1)), ("PWell.block", (29, -1, 36, 2))]
    failed, found = measure(tmp_path, shapes, say)
    assert failed == set()
    assert figure(found["LU.b"], "worst_distance_um") == pytest.approx(14.0, abs=0.0015)


def test_ties_in_child_cells_are_flattened(tmp_path, say):
    # two instances of one tie cell 39 um apart, so the middle of the N+ strip is 19 um from both
    failed, found = measure(tmp_path, [("Activ", (3, 0, 38, 1))], say, children=[(tie(0, 0), [(0, 0), (39, 0)])])
    assert failed == set()
    assert figure(found["LU.b"], "worst_distance_um") == pytest.approx(19.0, abs=0.0015)
    say(found["LU.b"])


def test_no_nplus_outside_well(tmp_path, say):
    failed, found = measure(tmp_path, lines("Metal1", 0.5, 0.2, 0.3, 5), say)
    assert failed == set()
    assert "worst_distance_um = none" in found["LU.b"]


# Metal1 lines wider than 0.3 um: 0.22 um over a run above 1 um (M1.e)
@pytest.mark.parametrize("wide, space, run, broken", [
    (0.5, 0.18, 2.0, True),
    (0.35, 0.20, 2.0, True),
    (0.5, 0.219, 2.0, True),
    (0.5, 0.18, 1.01, True),
    (0.5, 0.22, 2.0, False),
    (0.30, 0.18, 2.0, False),
    (0.5, 0.18, 1.0, False),
])
def test_metal1_wide_space(tmp_path, say, wide, space, run, broken):
    failed, found = measure(tmp_path, lines("Metal1", wide, 0.2, space, run), say)
    if broken:
        assert_only(failed, found, "M1.e", "worst", space, say)
        assert figure(found["M1.e"], "limit") == pytest.approx(0.22)
    else:
        assert failed == set()
        say(found["M1.e"])


# Metal2 to Metal5 lines wider than 0.39 um: 0.24 um over a run above 1 um (Mn.e)
@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("wide, space, run, broken", [
    (0.4, 0.20, 2.0, True),
    (0.4, 0.23, 2.0, True),
    (0.4, 0.24, 2.0, False),
    (0.39, 0.21, 2.0, False),
    (0.4, 0.21, 1.0, False),
])
def test_metaln_wide_space(tmp_path, say, number, wide, space, run, broken):
    failed, found = measure(tmp_path, lines(f"Metal{number}", wide, 0.2, space, run), say)
    rule = f"M{number}.e"
    if broken:
        assert_only(failed, found, rule, "worst", space, say)
        assert figure(found[rule], "limit") == pytest.approx(0.24)
    else:
        assert failed == set()
        say(found[rule])


@pytest.mark.parametrize("layer, rule, wide", [("Metal1", "M1.e", 0.5), ("Metal4", "M4.e", 0.5),
                                               ("TopMetal2", "TM2.bR", 6)])
def test_two_wide_lines_count_once(tmp_path, say, layer, rule, wide):
    # each line shields the other in the kit's deck; here the gap between them is one violation
    space = 3.0 if layer == "TopMetal2" else 0.2
    failed, found = measure(tmp_path, lines(layer, wide, wide, space, 60), say)
    assert_only(failed, found, rule, "worst", space, say)
    assert " 1 violation," in found[rule]


def test_violations_are_counted(tmp_path, say):
    # a narrow line either side of a wide one, at 0.19 and 0.2 um
    shapes = [("Metal1", (0, 0, 0.5, 5)), ("Metal1", (0.69, 1, 0.89, 4)), ("Metal1", (-0.4, 1, -0.2, 4))]
    failed, found = measure(tmp_path, shapes, say)
    assert_only(failed, found, "M1.e", "worst", 0.19, say)
    assert " 2 violations," in found["M1.e"]


def test_metal1_and_metal2_tiers_differ(tmp_path, say):
    # 0.35 um is wide on Metal1 only, and 0.23 um is enough on Metal1 only
    assert measure(tmp_path, lines("Metal2", 0.35, 0.2, 0.22, 2), say)[0] == set()
    failed, found = measure(tmp_path, lines("Metal1", 0.4, 0.2, 0.23, 2), say)
    assert failed == set()
    failed, found = measure(tmp_path, lines("Metal2", 0.4, 0.2, 0.23, 2), say)
    assert_only(failed, found, "M2.e", "worst", 0.23, say)


# lines wider than 10 um: 0.6 um over a run above 10 um (M1.f, Mn.f)
@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("wide, space, run, broken", [
    (10.5, 0.45, 12, True),
    (10.5, 0.599, 12, True),
    (10.5, 0.6, 12, False),
    (10.0, 0.45, 12, False),
    (10.5, 0.45, 10, False),
])
def test_very_wide_space(tmp_path, say, number, wide, space, run, broken):
    failed, found = measure(tmp_path, lines(f"Metal{number}", wide, wide, space, run), say)
    rule = f"M{number}.f"
    if broken:
        assert_only(failed, found, rule, "worst", space, say)
        assert figure(found[rule], "limit") == pytest.approx(0.6)
    else:
        assert failed == set()
        say(found[rule])


# TopMetal2 lines wider than 5 um: 5 um over a run above 50 um (TM2.bR)
@pytest.mark.parametrize("layer, wide, space, run, broken", [
    ("TopMetal2", 6, 3.0, 60, True),
    ("TopMetal2", 6, 4.99, 60, True),
    ("TopMetal2", 6, 5.0, 60, False),
    ("TopMetal2", 5, 3.0, 60, False),
    ("TopMetal2", 6, 3.0, 50, False),
    ("TopMetal1", 6, 3.0, 60, False),
])
def test_topmetal2_wide_space(tmp_path, say, layer, wide, space, run, broken):
    failed, found = measure(tmp_path, lines(layer, wide, 2.0, space, run), say)
    if broken:
        assert_only(failed, found, "TM2.bR", "worst", space, say)
        assert figure(found["TM2.bR"], "limit") == pytest.approx(5.0)
    else:
        assert failed == set()
        say(found["TM2.bR"])


def test_topmetal2_inductor_is_exempt(tmp_path, say):
    shapes = lines("TopMetal2", 6, 2.0, 3.0, 60) + [("IND", (-1, -1, 12, 70))]
    assert measure(tmp_path, shapes, say)[0] == set()


# unusable input
def test_missing_file(tmp_path, say):
    code, found, output = run(tmp_path / "absent.gds")
    assert code == 2 and not found and "no such file" in output
    say(output.strip())


@pytest.mark.parametrize("content", [b"", b"this is not a layout\n" * 20])
def test_unreadable_file(tmp_path, say, content):
    path = tmp_path / "array.gds"
    path.write_bytes(content)
    code, found, output = run(path)
    assert code == 2 and not found and "error:" in output
    say(output.strip())


def test_truncated_file(tmp_path, say):
    path = write(tmp_path / "array.gds", clean_shapes())
    path.write_bytes(path.read_bytes()[:300])
    code, found, output = run(path)
    assert code == 2 and not found and "error:" in output
    say(output.strip())


def test_top_cell_absent(tmp_path, say):
    code, found, output = run(write(tmp_path / "array.gds", clean_shapes(), top="bitcell"))
    assert code == 2 and not found and "no cell array" in output
    say(output.strip())


def test_top_cell_empty(tmp_path, say):
    code, found, output = run(write(tmp_path / "array.gds", []))
    assert code == 2 and not found and "holds no shapes" in output
    say(output.strip())
