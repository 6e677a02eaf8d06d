"""benches/plots.py: corners labelled as a reader names them, every point of a sweep drawn, bad tables refused."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "measure"))
import plots  # noqa: E402
import sweeps  # noqa: E402

LABEL = re.compile(r"^(tt|ss|ff|sf|fs), -?\d+ C(, \d\.\d\d V)?\b")


def row(process, temp, vdd, fclk, value, result, sweep="shmoo"):
    return dict(process=process, temp_c=f"{temp:g}", vdd_v=f"{vdd:.2f}", fclk_hz=f"{fclk:.0f}", figure="errors",
                value=value, result=result, cpu_min="19.0", run=f"build/sweeps/{sweep}/x", date="2026-12-25",
                commit="abc1234")


@pytest.fixture
def folders(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DATA", tmp_path / "data")
    monkeypatch.setattr(plots, "IMG", tmp_path / "img")
    return tmp_path


def texts(ax):
    return [text.get_text() for text in ax.texts]


def legend(artist):
    return [text.get_text() for text in artist.get_legend().get_texts()]


def test_shmoo_draws_the_0v60_column_even_before_it_is_run(folders):
    # the table as recorded before the 0.60 V points: their cells are drawn, as not run
    rows = [row("sf", temp, vdd, 20e6, "0", "pass") for temp in (-40, 27, 85)
            for vdd in (0.65, 0.70, 0.75, 0.80, 0.85, 1.0)]
    sweeps.write_csv("shmoo", rows, folders / "data" / "shmoo.csv")
    fig = plots.shmoo(folders / "shmoo.png")
    ax = fig.axes[0]
    assert [tick.get_text() for tick in ax.get_xticklabels()] == ["0.60", "0.65", "0.70", "0.75", "0.80", "0.85",
                                                                  "1.00"]
    assert [tick.get_text() for tick in ax.get_yticklabels()] == ["-40 C", "27 C", "85 C"]
    assert texts(ax).count("not run") == 3 and texts(ax).count("pass") == 18
    assert "sf, 20 MHz" in ax.get_title()


def test_shmoo_cells_of_the_0v60_column(folders):
    rows = [row("sf", temp, vdd, 20e6, "0", "pass") for temp in (-40, 27, 85)
            for vdd in (0.65, 0.70, 0.75, 0.80, 0.85, 1.0)]
    rows += [row("sf", -40, 0.60, 20e6, "256", "fail, 256 wrong bits"),
             row("sf", 27, 0.60, 20e6, "nan", "stopped at 812 ns: Timestep too small"),
             row("sf", 85, 0.60, 20e6, "nan", "timed out after 30 minutes")]
    sweeps.write_csv("shmoo", rows, folders / "data" / "shmoo.csv")
    ax = plots.shmoo(folders / "shmoo.png").axes[0]
    assert texts(ax)[:3] == ["256 bits", "no result", "no result"]  # column 0.60 V, from -40 C up
    assert texts(ax)[3:6] == ["pass", "pass", "pass"]  # column 0.65 V
    assert (folders / "shmoo.png").stat().st_size > 0


def test_shmoo_refuses_an_unknown_result(folders):
    sweeps.write_csv("shmoo", [row("sf", -40, 0.65, 20e6, "0", "fine")], folders / "data" / "shmoo.csv")
    with pytest.raises(ValueError):
        plots.shmoo(folders / "shmoo.png")
    assert plots.main(["shmoo"]) == 2


def test_access_labels_corners_and_names_a_missing_point(folders):
    rows = [dict(row(process, temp, vdd, 20e6, f"{3.0 / vdd:.3f}", "measured", "access"), figure="t_access_ns")
            for process, temp in (("ss", -40), ("ff", 85)) for vdd in (0.85, 1.08, 1.32)]
    rows[0].update(value="nan", result="stopped at 300 ns: Timestep too small")
    sweeps.write_csv("access", rows, folders / "data" / "access.csv")
    fig = plots.access(folders / "access.png")
    assert legend(fig.axes[0]) == ["ff, 85 C", "ss, -40 C"]
    assert "no result at ss, -40 C, 0.85 V" in fig.texts[0].get_text().replace("\n", " ")
    ss = [line for line in fig.axes[0].lines if line.get_label() == "ss, -40 C"][0]
    assert list(ss.get_xdata()) == [1.08, 1.32]


def write_model_run(folder, process, temp, vdd, vmin):
    """A model_check run as benches/sweeps.py leaves it, with signoff's own folder name inside."""
    (folder / "point.txt").parent.mkdir(parents=True)
    (folder / "point.txt").write_text(
        "# one run of benches/sweeps.py\ncommand = signoff sim signoff/sram16x16.toml model_check --corner "
        f"{process} --at vdd={vdd:g} --at temp={temp:g} --at fclk=100000000 --samples 0 -j 1 --out {folder}\n"
        "exit = 0\ncpu_s = 240.0\nwall_s = 250.0\ncommit = abc1234\n")
    run = folder / "spec" / "model_check" / f"{process}_fclk_100000000.0_temp_{temp:.1f}_vdd_{vdd:g}"
    run.mkdir(parents=True)
    margin_lines = [f"margins at {v:.2f} V: rsnm {200 * v:.1f} +- 10.0 mV, wm {300 * v:.1f} +- 20.0 mV"
                    for v in (0.4, 0.55, 0.7, 0.85)]
    (run / "command.log").write_text("\n".join(margin_lines + [f"vmin_v = {vmin}"]) + "\n")
    (run / "params.txt").write_text("\n".join(f"{name} 1.0" for name in plots.FIT_NAMES) + "\n")


def test_margins_label_each_curve_by_its_corner(folders):
    runs = folders / "model"
    write_model_run(runs / "ff_85C_1.32V", "ff", 85, 1.32, 0.37)
    write_model_run(runs / "ss_-40C_1.08V", "ss", -40, 1.08, 0.54)
    fig = plots.margins(runs, folders / "margins.png")
    labels = [text.get_text() for text in fig.legends[0].get_texts()]
    assert labels == ["ff, 85 C, vmin 0.37 V", "ss, -40 C, vmin 0.54 V"]
    assert all(LABEL.match(label) and "fclk" not in label and "_" not in label for label in labels)


def test_margins_without_a_recorded_point_fail(folders):
    runs = folders / "model"
    write_model_run(runs / "ff_85C_1.32V", "ff", 85, 1.32, 0.37)
    (runs / "ff_85C_1.32V" / "point.txt").unlink()
    with pytest.raises(plots.InputError):
        plots.margins(runs, folders / "margins.png")
    assert plots.main(["margins", str(runs)]) == 2


def fmax_rows():
    return [row("ss", -40, 0.85, 60e6, "16", "fail, 16 wrong bits", "fmax"),
            row("ss", -40, 0.85, 40e6, "0", "pass", "fmax"),
            row("ss", -40, 0.85, 50e6, "0", "pass", "fmax"),
            row("ss", -40, 0.85, 55e6, "nan", "stopped at 812 ns: Timestep too small", "fmax"),
            row("sf", -40, 0.85, 60e6, "3", "fail, 3 wrong bits", "fmax"),
            row("sf", -40, 0.85, 55e6, "0", "pass", "fmax")]


def test_fmax_plot_and_table(folders, capsys):
    rows = fmax_rows()
    sweeps.write_csv("fmax", rows, folders / "data" / "fmax.csv",
                     notes=[text for text, _ in sweeps.fmax_summary(rows).values()])
    fig, table = plots.fmax(folders / "fmax.png")
    ax = fig.axes[0]
    assert [tick.get_text() for tick in ax.get_yticklabels()] == ["sf, -40 C, 0.85 V", "ss, -40 C, 0.85 V"]
    assert sorted(legend(ax)) == ["fail", "no result", "pass"]
    assert table.splitlines()[2:] == [
        "| sf, -40 C, 0.85 V | passes at 55 MHz, fails at 60 MHz |",
        "| ss, -40 C, 0.85 V | passes at 50 MHz, no result at 55 MHz (stopped at 812 ns), fails at 60 MHz |"]
    # both orders of the table's rows
    sweeps.write_csv("fmax", rows[::-1], folders / "data" / "fmax.csv")
    assert plots.fmax(folders / "fmax.png")[1] == table
    assert plots.main(["fmax"]) == 0
    assert "| ss, -40 C, 0.85 V | passes at 50 MHz" in capsys.readouterr().out


def test_fmax_missing_or_garbled_table_fails(folders):
    assert plots.main(["fmax"]) == 2
    (folders / "data").mkdir()
    (folders / "data" / "fmax.csv").write_text("process,temp_c\nss,-40\n")
    assert plots.main(["fmax"]) == 2
    rows = fmax_rows()
    rows[1]["fclk_hz"] = "forty"
    sweeps.write_csv("fmax", rows, folders / "data" / "fmax.csv")
    assert plots.main(["fmax"]) == 2
    rows = fmax_rows()
    rows[1]["result"] = "passed, probably"
    sweeps.write_csv("fmax", rows, folders / "data" / "fmax.csv")
    assert plots.main(["fmax"]) == 2
    assert not (folders / "img" / "fmax.png").exists()


def test_butterfly_title_names_the_corner_it_ran_at(folders, monkeypatch):
    # the nominal cell and two samples, steep inverters with an open read-side lobe
    forced = np.linspace(0, 1, 401)
    for name in ("nominal/ff_point", "samples/ff_1", "samples/ff_2"):
        folder = folders / "butterfly" / name.replace("/", "/spec/cell_margins/")
        folder.mkdir(parents=True)
        a = np.interp(forced, [0, 0.49, 0.51, 1], [0.85, 0.85, 0, 0])
        b = np.interp(forced, [0, 0.59, 0.61, 1], [0.85, 0.85, 0.17, 0.17])
        supply = np.full_like(forced, 0.85)
        np.savetxt(folder / "butterfly_a", np.column_stack([forced, supply, forced, forced * 0.85, forced, a]))
        np.savetxt(folder / "butterfly_b", np.column_stack([forced, supply, forced, b, forced, forced * 0.85]))
    monkeypatch.setattr(plots, "BUTTERFLY", folders / "butterfly")
    fig = plots.butterfly(folders / "butterfly.png")
    assert fig.axes[0].get_title() == "Read-side butterfly, ff, 85 C, 0.85 V, read wordline on"
    # the corner of the title is the one make butterfly runs
    recipe = (ROOT / "Makefile").read_text()
    assert "cell_margins --corner ff --at vdd=0.85 --at temp=85" in recipe
