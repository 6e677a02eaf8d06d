# sram16x16 model check

import datetime
import os
import re
import resource
import subprocess
import sys
from contextlib import redirect_stderr
from io import StringIO
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import margins as cell_margins  # noqa: E402
from wrdata import InputError, crossings, load  # noqa: E402

DECKS = ROOT / "model" / "decks"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# block and macro decks: the macro_access clock
FCLK = 100e6
PERIOD = 1 / FCLK
IDLE = 150e-9
LEAK_WINDOW = 50e-9

# margin sweep: the same cells (seeds MARGIN_SEED on, one a cell) at every supply
# The sweep reaches down to 0.40 V because mean - 4 sigma of both margins is still positive at
# 0.70 V at every corner, and a zero far below the data is no measurement. Above 0.85 V the read
# margin flattens and the write margin steepens, so the straight lines are fitted from 0.40 to
# 0.85 V only, the range where vmin lies.
MARGIN_SUPPLIES = (0.40, 0.55, 0.70, 0.85, 1.00, 1.16, 1.32)
MARGIN_FIT_UP_TO = 0.85
MARGIN_SAMPLES = 30
MARGIN_SEED = 11

BITS = 16
CELLS = 256

# ngspice log lines that void a run
LOG_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|unable to open|could not find|unknown subckt|"
                        r"too (few|many) parameters|undefined parameter|singular matrix|"
                        r"tran simulation\(s\) aborted|doanalyses: .*failed")


class CheckError(Exception):
    """A step of the model check that failed."""


def say(message):
    print(f"model_check: {message}", file=sys.stderr, flush=True)


# corner settings from signoff

def corner_settings(environment):
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise CheckError("not set: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    settings = {name.lower(): environment[f"SIGNOFF_{name}"] for name in names}
    try:
        settings["vdd"] = float(settings["vdd"])
        settings["temp"] = float(settings["temp"])
    except ValueError:
        raise CheckError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {settings['vdd']}, {settings['temp']}") from None
    if not 0.3 < settings["vdd"] < 2.0:
        raise CheckError(f"SIGNOFF_VDD = {settings['vdd']} V is not a supply of this macro")
    settings["seed"] = environment.get("SIGNOFF_SEED", "")
    settings["dir"] = Path(settings["dir"])
    for name in ("dir", "header", "netlist"):
        if not Path(settings[name]).exists():
            raise CheckError(f"SIGNOFF_{name.upper()}: no such path {settings[name]}")
    return settings


# decks

def fill(template, fields):
    """The template with every @NAME@ replaced; a field left over is an error."""
    text = template
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise CheckError(f"deck fields not filled: {', '.join(left)}")
    return text


def check_log(text, name):
    """Raise on any ngspice line that voids the run."""
    found = [match.group(0).strip() for match in LOG_ERRORS.finditer(text)]
    if found:
        raise CheckError(f"{name}: ngspice: {found[0]}")


def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    say(f"ngspice {deck_name}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    check_log(output, deck_name)
    if done.returncode != 0:
        raise CheckError(f"{deck_name}: ngspice exit code {done.returncode}; see {log}")
    return output


def check_reaches(data, stop, name):
    """A transient that stopped early leaves a short data file."""
    if data["scale"][-1] < stop * (1 - 1e-6):
        raise CheckError(f"{name}: the transient ends at {data['scale'][-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")


# waveform measures

def crossing(time, wave, level, rising, start, stop, name):
    """The first crossing of level in the given direction within [start, stop]."""
    found = crossings(time, wave, level, rising=rising)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise CheckError(f"{name}: no {edge} crossing of {level:.4f} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def delay(time, first, second, start, stop, name):
    """From the first wave's crossing to the second's next crossing; each is (wave, level, rising)."""
    begin = crossing(time, *first, start, stop, f"{name} start")
    end = crossing(time, *second, begin, stop, f"{name} end")
    return end - begin


def energy(time, current, vdd, start, stop):
    """Energy drawn from a supply over [start, stop], in J. ngspice gives a source's current as
    negative when the source delivers it."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise CheckError(f"energy window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, -current)
    return float(vdd * np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def mean_current(time, current, start, stop):
    """Mean current drawn over [start, stop], in A (positive into the circuit)."""
    return energy(time, current, 1.0, start, stop) / (stop - start)


def trip_point(sweep, output):
    """The input level at which an inverter's output equals its input."""
    found = crossings(sweep, output - sweep, 0.0, rising=False)
    if found.size != 1:
        raise CheckError(f"the inverter's output crosses its input {found.size} times, not once")
    return float(found[0])


def half_current_level(sweep, current):
    """The sweep level at which the magnitude of the current reaches half of its value at the sweep's end."""
    magnitude = np.abs(current)
    if magnitude[-1] <= 10 * magnitude[0]:
        raise CheckError("the read current does not rise with the wordline")
    found = crossings(sweep, magnitude, 0.5 * magnitude[-1], rising=True)
    if found.size == 0:
        raise CheckError("the read current never reaches half its end value")
    return float(found[0])


# margin fits

def fit_line(supply, values):
    """Least-squares straight line, (value at 0 V, slope per V, rms residual)."""
    supply, values = np.asarray(supply, float), np.asarray(values, float)
    if supply.size < 3 or np.unique(supply).size < 3:
        raise CheckError("a straight-line fit needs at least three supplies")
    if not np.all(np.isfinite(values)):
        raise CheckError("a margin value is not finite")
    slope, offset = np.polyfit(supply, values, 1)
    residual = values - (offset + slope * supply)
    return float(offset), float(slope), float(np.sqrt(np.mean(residual ** 2)))


def vmin_from_fits(mean_fit, sigma_fit):
    """Supply at which mean - 4 sigma, each a straight line, reaches zero."""
    slope = mean_fit[1] - 4 * sigma_fit[1]
    if slope <= 0:
        raise CheckError(f"mean - 4 sigma does not rise with supply (slope {slope:.4g} per V)")
    return (4 * sigma_fit[0] - mean_fit[0]) / slope


def margin_fits(table, up_to=None):
    """table: {supply: (rsnm values, wm values)} in mV. Returns the fits, over the supplies up to
    up_to (all if None), and vmin of each margin."""
    supplies = sorted(supply for supply in table if up_to is None or supply <= up_to + 1e-9)
    result = {}
    for index, name in enumerate(("rsnm", "wm")):
        every = [np.asarray(table[supply][index], float) for supply in sorted(table)]
        samples = [np.asarray(table[supply][index], float) for supply in supplies]
        if any(sample.size < 3 for sample in samples):
            raise CheckError(f"{name}: fewer than three samples at a supply")
        means = [float(sample.mean()) for sample in samples]
        sigmas = [float(sample.std(ddof=1)) for sample in samples]
        mean_fit, sigma_fit = fit_line(supplies, means), fit_line(supplies, sigmas)
        result[name] = {"means": means, "sigmas": sigmas, "mean_fit": mean_fit, "sigma_fit": sigma_fit,
                        "all_means": [float(sample.mean()) for sample in every],
                        "all_sigmas": [float(sample.std(ddof=1)) for sample in every],
                        "vmin": vmin_from_fits(mean_fit, sigma_fit)}
    return result


# model access from the testbench's log

def parse_testbench(text):
    """Edges, Q changes (up to the low-supply part) and the testbench's verdict lines."""
    edges, changes, found = [], [], {}
    low = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "edge" and len(words) == 2:
                edges.append(float(words[1]))
            elif words[0] == "q" and len(words) == 3:
                if not low:
                    changes.append((float(words[1]), words[2].lower()))
            elif words[0] == "low" and words[1:2] == ["supply"]:
                low = True
            elif words[0] in ("errors", "low_supply_x") and len(words) == 2:
                found[words[0]] = int(words[1])
            elif words[0] == "model" and len(words) == 3:
                found[words[1]] = float(words[2])
        except ValueError:
            raise CheckError(f"testbench line not understood: {line.strip()[:80]}") from None
    for name in ("errors", "low_supply_x", "t_access_ns", "vmin_v"):
        if name not in found:
            raise CheckError(f"the testbench printed no '{name}' line")
    if found["errors"] != 0:
        raise CheckError(f"the testbench found {found['errors']} wrong reads")
    if found["low_supply_x"] != 1:
        raise CheckError("below vmin the model did not drive Q unknown and raise its flag")
    if not edges or not changes:
        raise CheckError("the testbench printed no clock edge or no Q change")
    return edges, changes, found


def model_access(edges, changes):
    """Slowest rising and falling Q bit, in ps from the rising edge before each change. Changes from
    or to an unknown bit are not timed."""
    edges = np.sort(np.asarray(edges, float))
    rise, fall = [], []
    previous = None
    for time, word in changes:
        if previous is not None and re.fullmatch(r"[0-9a-f]{4}", word) and re.fullmatch(r"[0-9a-f]{4}", previous):
            before = edges[edges <= time]
            if before.size == 0:
                raise CheckError(f"Q changes at {time} ps, before any clock edge")
            old, new = int(previous, 16), int(word, 16)
            if new & ~old:
                rise.append(time - before[-1])
            if old & ~new:
                fall.append(time - before[-1])
        previous = word
    if not rise or not fall:
        raise CheckError(f"{len(rise)} rising and {len(fall)} falling Q changes; both are needed")
    return max(rise), max(fall)


# parameter file

def write_params(path, values, first_line):
    lines = [f"# {first_line}", "# name value; times in ns, energies in pJ, leakage in pA a bit and nA"]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def wire_capacitance(netlist_text):
    """Total capacitance on one bitline pair and one wordline pair of the array, in F: the mean over
    its 16 lines of every capacitor with one end on the line."""
    body = re.search(r"(?ims)^\.subckt\s+array\b(.*?)^\.ends", netlist_text)
    if not body:
        raise CheckError("the run's netlist has no array subcircuit")
    totals = {}
    for name, first, second, value in re.findall(r"(?im)^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", body.group(1)):
        farads = spice_number(value)
        for node in {first.upper(), second.upper()}:
            totals[node] = totals.get(node, 0.0) + farads
    result = {}
    for line in ("BLRW", "BLW", "WLRW", "WLW"):
        values = [totals.get(f"{line}{index}", 0.0) for index in range(16)]
        if min(values) <= 0:
            raise CheckError(f"the array's {line} lines carry no capacitor")
        result[line] = float(np.mean(values))
    return result


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise CheckError(f"not a SPICE number: {word}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


# steps

def thresholds(settings, fields):
    folder = settings["dir"]
    vdd = settings["vdd"]
    run_ngspice(folder, "thresholds.sp", fill((DECKS / "thresholds.sp").read_text(), fields | {"VDD": vdd, "STEP": vdd / 500}))
    trip = load(folder / "trip.dat", ["bl", "x"])
    wordline = load(folder / "wordline.dat", ["wl", "i", "s"])
    v_trip = trip_point(trip["bl"], trip["x"])
    v_wl = half_current_level(wordline["wl"], wordline["i"])
    say(f"sense trip point {v_trip:.4f} V, wordline at half read current {v_wl:.4f} V")
    return v_trip, v_wl


def front_end(settings, fields, v_wl):
    folder = settings["dir"]
    vdd = settings["vdd"]
    start_state = (ROOT / "benches" / "macro_access.ic").read_text().replace("xdut.", "")
    (folder / "front.ic").write_text(start_state)
    run_ngspice(folder, "front.sp", fill((DECKS / "front.sp").read_text(), fields))
    data = load(folder / "front.dat", ["clk", "wlrw15", "wlrw0", "ole", "ivddf", "ivdda", "ivddw", "ivdds"])
    stop = 4 * PERIOD + IDLE
    check_reaches(data, stop, "front.sp")
    time = data["scale"]

    # clock to wordline and to OLE, reads of word 15 (cycle 2) and word 0 (cycle 3)
    clk_wl, clk_ole = [], []
    for cycle, row in ((2, "wlrw15"), (3, "wlrw0")):
        edge = (cycle + 0.5) * PERIOD
        window = (edge - PERIOD / 4, edge + PERIOD / 2)
        clk_wl.append(delay(time, (data["clk"], vdd / 2, True), (data[row], v_wl, True), *window, f"front {row}"))
        clk_ole.append(delay(time, (data["clk"], vdd / 2, True), (data["ole"], vdd / 2, True), *window, f"front OLE {cycle}"))

    # energy a cycle, rising edge to rising edge, of the blocks on the macro's supply
    def cycle_energy(cycle):
        window = ((cycle + 0.5) * PERIOD, (cycle + 1.5) * PERIOD)
        return sum(energy(time, data[name], vdd, *window) for name in ("ivddf", "ivdda", "ivddw"))

    # standby currents at the end of the idle tail
    window = (stop - LEAK_WINDOW, stop)
    array = mean_current(time, data["ivdda"], *window)
    periphery = sum(mean_current(time, data[name], *window) for name in ("ivddf", "ivddw", "ivdds"))
    return {"clk_wl": max(clk_wl), "clk_ole": max(clk_ole), "write": cycle_energy(1),
            "read": (cycle_energy(2) + cycle_energy(3)) / 2, "leak_array": array, "leak_periphery": periphery}


def column(settings, fields, v_trip, v_wl):
    folder = settings["dir"]
    vdd = settings["vdd"]
    wires = wire_capacitance(Path(settings["netlist"]).read_text(errors="replace"))
    say("array wires: " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in wires.items()))
    fields = fields | {f"C{name}": f"{value:.5g}" for name, value in wires.items()}
    run_ngspice(folder, "column.sp", fill((DECKS / "column.sp").read_text(), fields))
    data = load(folder / "column.dat", ["wlrw", "blrw", "ole", "q", "s", "ivdds"])
    check_reaches(data, 4.5 * PERIOD, "column.sp")
    time = data["scale"]

    # read of 1 in cycle 1, read of 0 in cycle 3
    read1 = (1.5 * PERIOD, 2.0 * PERIOD)
    read0 = (3.5 * PERIOD, 4.0 * PERIOD)
    bitline = delay(time, (data["wlrw"], v_wl, True), (data["blrw"], v_trip, False), *read1, "column bitline")
    sense = delay(time, (data["blrw"], v_trip, False), (data["q"], vdd / 2, True), *read1, "column sense")
    ole_q = delay(time, (data["ole"], vdd / 2, True), (data["q"], vdd / 2, False), *read0, "column OLE to Q")
    for at, level in ((2.4 * PERIOD, 1), (4.4 * PERIOD, 0)):
        value = float(np.interp(at, time, data["q"]))
        if (value > vdd / 2) != level:
            raise CheckError(f"column: Q is {value:.3f} V at {at * 1e9:.1f} ns, not {level}")

    energies = [energy(time, data["ivdds"], vdd, (cycle + 0.5) * PERIOD, min((cycle + 1.5) * PERIOD, 4.5 * PERIOD))
                for cycle in range(4)]
    return {"bl": bitline, "sense": sense, "ole_q": ole_q,
            "write": (energies[0] + energies[2]) / 2, "read": (energies[1] + energies[3]) / 2, "wires": wires}


def supply_folder(supply):
    return f"v{round(supply * 1000)}"


def margins_deck(seed, supplies):
    """One bitcell, its own mismatch draw (seed), swept at each supply as benches/cell_margins.sp does.

    One cell a run: with several cells in one DC sweep, the gmin stepping that follows the first
    cell's flip restarts every cell, so the others flipped at the same step (the write margin at ff,
    1.32 V came out with a sigma of 0.0 mV against 26 mV from one cell a run).
    """
    lines = [f"model_check margins: one bitcell, seed {seed}, at {len(supplies)} supplies",
             "* Written by model/model_check.py; the method of benches/cell_margins.sp.",
             ".include ../header_mismatch.spice", f".option seed={seed}", ".include ../cells.spice",
             f".param vdd={supplies[0]}", ".param s0=1 brw=0 bw=1", ".param wl=0 tie=1", ".param rs=1e12 rsb=1e12",
             "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VBLRW BLRW 0 {brw*vdd}", "VBLW BLW 0 {bw*vdd}",
             "VWORD WORD 0 {wl}", "EWLRW WLRW 0 WORD 0 {vdd}", "EWLW WLW 0 WORD 0 {tie*vdd}",
             "X1 BLRW BLW WLRW WLW VDD VSS hdcell",
             "VFORCE FORCE 0 0", "EFORCE FS 0 FORCE 0 {vdd}", "RFS FS x1.s {rs}", "RFSB FS x1.sb {rsb}",
             ".nodeset v(x1.s)={s0*vdd} v(x1.sb)={(1-s0)*vdd}", ".control"]
    for supply in supplies:
        folder = supply_folder(supply)
        lines += [f"alterparam vdd={supply}", "alterparam s0=1", "alterparam brw=0", "alterparam bw=1",
                  "alterparam wl=0", "alterparam tie=1", "alterparam rs=1e12", "alterparam rsb=1e12", "reset",
                  "dc VWORD 0 2 0.004", f"wrdata {folder}/write_fall v(wlrw) v(vdd) v(x1.s) v(x1.sb)",
                  "alterparam s0=0", "alterparam brw=1", "alterparam bw=0", "reset",
                  "dc VWORD 0 2 0.004", f"wrdata {folder}/write_rise v(wlrw) v(vdd) v(x1.s) v(x1.sb)",
                  "alterparam bw=1", "alterparam wl=1", "alterparam tie=0", "alterparam rs=1e-3", "reset",
                  "dc VFORCE 0 1 0.005", f"wrdata {folder}/butterfly_a v(vdd) v(x1.s) v(x1.sb)",
                  "alterparam rs=1e12", "alterparam rsb=1e-3", "reset",
                  "dc VFORCE 0 1 0.005", f"wrdata {folder}/butterfly_b v(vdd) v(x1.s) v(x1.sb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_header(header_text, process, seed):
    """The run's header with the mismatch section of the MOS models, a fixed seed, and no vdd of its own."""
    section = f"cornerMOSlv.lib mos_{process}"
    if not re.search(rf"{re.escape(section)}(_mismatch)?\s*$", header_text, re.M):
        raise CheckError(f"the header does not load '{section}'")
    lines = []
    for line in header_text.splitlines():
        if re.match(r"(?i)\.option\s+seed=", line):
            line = re.sub(r"(?i)seed=\S+", f"seed={seed}", line)
        elif re.match(r"(?i)\.param\s+vdd\s*=", line):
            continue
        elif line.rstrip().endswith(section):
            line = line.rstrip() + "_mismatch"
        lines.append(line)
    if not any(re.match(rf"(?i)\.option\s+seed={seed}\b", line) for line in lines):
        raise CheckError("the header has no .option seed line to fix")
    return "\n".join(lines) + "\n"


def margin_sweep(settings):
    folder = settings["dir"] / "margins"
    folder.mkdir(exist_ok=True)
    header = Path(settings["header"]).read_text()
    text = mismatch_header(header, settings["process"], MARGIN_SEED)
    (folder / "header_mismatch.spice").write_text(re.sub(r"(?im)^\.option\s+seed=\S+", ".option", text))
    (folder / "cells.spice").write_text(Path(settings["netlist"]).read_text())
    table = {supply: ([], []) for supply in MARGIN_SUPPLIES}
    for sample in range(MARGIN_SAMPLES):
        seed = MARGIN_SEED + sample
        cell = folder / f"seed{seed}"
        for supply in MARGIN_SUPPLIES:
            (cell / supply_folder(supply)).mkdir(parents=True, exist_ok=True)
        run_ngspice(cell, "margins.sp", margins_deck(seed, MARGIN_SUPPLIES))
        for supply in MARGIN_SUPPLIES:
            try:
                with redirect_stderr(StringIO()):
                    table[supply][0].append(cell_margins.read_margin(cell / supply_folder(supply)) * 1e3)
                    table[supply][1].append(cell_margins.write_margin(cell / supply_folder(supply)) * 1e3)
            except InputError as error:
                raise CheckError(f"margins at {supply} V, seed {seed}: {error}") from None
    for supply, (rsnm, wm) in table.items():
        say(f"margins at {supply:.2f} V: rsnm {np.mean(rsnm):.1f} +- {np.std(rsnm, ddof=1):.1f} mV, "
            f"wm {np.mean(wm):.1f} +- {np.std(wm, ddof=1):.1f} mV")
    return table


def icarus(settings, params):
    folder = settings["dir"]
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "model" / "sram16x16_model.sv", ROOT / "model" / "model_access_tb.sv"]
    say("iverilog and vvp: model_access_tb")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+sram_params={params}", f"+vdd={settings['vdd']}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)\b", done.stdout + done.stderr):
        raise CheckError(f"vvp failed (exit code {done.returncode}); see {folder / 'vvp.log'}")
    edges, changes, found = parse_testbench(done.stdout)
    rise, fall = model_access(edges, changes)
    return rise / 1e3, fall / 1e3, found


def macro_transient(settings, fields):
    folder = settings["dir"]
    run_ngspice(folder, "macro_access.sp", fill((DECKS / "macro_access.sp").read_text(), fields))
    cycles = re.search(r"(?m)^\.param cycles=(\d+)", (ROOT / "benches" / "macro_access.pwl").read_text())
    if not cycles:
        raise CheckError("benches/macro_access.pwl states no cycles")
    check_reaches(load(folder / "macro_access.dat", ["clk"] + [f"q{bit}" for bit in range(BITS)]),
                  (int(cycles.group(1)) + 0.5) * PERIOD, "macro_access.sp")
    say("measure/access.py on the macro transient")
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "access.py"), str(folder / "macro_access.dat"),
                           str(ROOT / "benches" / "macro_access.expect"), "--fclk", f"{FCLK:g}", "--vdd", str(settings["vdd"])],
                          capture_output=True, text=True, cwd=ROOT)
    (folder / "access.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"measure/access.py failed: {done.stderr.strip()[:300]}")
    values = dict(re.findall(r"(?m)^(t_access\w*_ns) = (\S+)$", done.stdout))
    if set(values) != {"t_access_ns", "t_access_rise_ns", "t_access_fall_ns"}:
        raise CheckError(f"measure/access.py printed {sorted(values)}")
    return {name: float(value) for name, value in values.items()}


def main():
    try:
        settings = corner_settings(os.environ)
        folder = settings["dir"]
        say(f"corner {settings['corner']}: {settings['process']}, {settings['vdd']} V, {settings['temp']} C, in {folder}")
        stdcell = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / STDCELL
        if not stdcell.is_file():
            raise CheckError(f"no standard-cell netlist at {stdcell}")
        fields = {"DIR": folder, "ROOT": ROOT, "STDCELL": stdcell, "FCLK": f"{FCLK:g}", "TIDLE": f"{IDLE:g}"}
        # the decks read header.spice and cells.spice from the run folder, which signoff writes there
        for name in ("header", "netlist"):
            if Path(settings[name]).resolve().parent != folder.resolve():
                raise CheckError(f"SIGNOFF_{name.upper()} is not in SIGNOFF_DIR")

        v_trip, v_wl = thresholds(settings, fields)
        front = front_end(settings, fields, v_wl)
        say(f"front end: clock to wordline {front['clk_wl'] * 1e9:.4f} ns, clock to OLE {front['clk_ole'] * 1e9:.4f} ns")
        path = column(settings, fields, v_trip, v_wl)
        say(f"column: bitline {path['bl'] * 1e9:.4f} ns, sense {path['sense'] * 1e9:.4f} ns, OLE to Q {path['ole_q'] * 1e9:.4f} ns")
        fits = margin_fits(margin_sweep(settings), MARGIN_FIT_UP_TO)
        vmin = max(fits["rsnm"]["vmin"], fits["wm"]["vmin"])

        params = {
            "vdd_v": settings["vdd"], "temp_c": settings["temp"],
            "t_clk_wl_ns": front["clk_wl"] * 1e9, "t_bl_ns": path["bl"] * 1e9, "t_sense_ns": path["sense"] * 1e9,
            "t_clk_ole_ns": front["clk_ole"] * 1e9, "t_ole_q_ns": path["ole_q"] * 1e9,
            "e_read_pj": (front["read"] + BITS * path["read"]) * 1e12,
            "e_write_pj": (front["write"] + BITS * path["write"]) * 1e12,
            "leak_pa_per_bit": front["leak_array"] / CELLS * 1e12,
            "i_leak_periphery_na": front["leak_periphery"] * 1e9,
        }
        for name in ("rsnm", "wm"):
            params[f"{name}_mean_mv_0"], params[f"{name}_mean_mv_per_v"] = fits[name]["mean_fit"][:2]
            params[f"{name}_sigma_mv_0"], params[f"{name}_sigma_mv_per_v"] = fits[name]["sigma_fit"][:2]
        stamp = datetime.datetime.now().isoformat(timespec="seconds")
        params_path = folder / "params.txt"
        write_params(params_path, params, f"Generated by model/model_check.py at corner {settings['corner']} "
                     f"({settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C) in {folder}, {stamp}; "
                     f"margins: {MARGIN_SAMPLES} cells, seeds {MARGIN_SEED} to {MARGIN_SEED + MARGIN_SAMPLES - 1}, at {', '.join(f'{v:g}' for v in MARGIN_SUPPLIES)} V, "
                     f"lines fitted up to {MARGIN_FIT_UP_TO:g} V")

        model_rise, model_fall, found = icarus(settings, params_path)
        model = max(model_rise, model_fall)
        if abs(found["vmin_v"] - vmin) > 1e-4 or abs(found["t_access_ns"] - model) > 1e-3:
            raise CheckError(f"the model's own vmin {found['vmin_v']:.5f} V or t_access {found['t_access_ns']:.5f} ns "
                             f"differs from this check's {vmin:.5f} V, {model:.5f} ns")
        transistor = macro_transient(settings, fields)
    except (CheckError, InputError, OSError) as error:
        say(f"FAILED: {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    tran = transistor["t_access_ns"]
    figures = {
        "access_error_pct": abs(model - tran) / tran * 100,
        "t_access_model_ns": model, "t_access_model_rise_ns": model_rise, "t_access_model_fall_ns": model_fall,
        "t_access_tran_ns": tran, "t_access_tran_rise_ns": transistor["t_access_rise_ns"],
        "t_access_tran_fall_ns": transistor["t_access_fall_ns"],
        **{name: value for name, value in params.items() if name not in ("vdd_v", "temp_c")},
        "v_trip_sense_v": v_trip, "v_wordline_half_current_v": v_wl,
        "c_blrw_ff": path["wires"]["BLRW"] * 1e15, "c_wlrw_ff": path["wires"]["WLRW"] * 1e15,
        "p_leak_nw": settings["vdd"] * (front["leak_array"] + front["leak_periphery"]) * 1e9,
        "vmin_rsnm_v": fits["rsnm"]["vmin"], "vmin_wm_v": fits["wm"]["vmin"], "vmin_v": vmin,
        "rsnm_fit_rms_mv": fits["rsnm"]["mean_fit"][2], "wm_fit_rms_mv": fits["wm"]["mean_fit"][2],
        "model_check_cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name in ("rsnm", "wm"):
        for supply, mean, sigma in zip(MARGIN_SUPPLIES, fits[name]["all_means"], fits[name]["all_sigmas"]):
            figures[f"{name}_mean_minus_4sigma_mv_{supply:.2f}".replace(".", "v")] = mean - 4 * sigma
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
