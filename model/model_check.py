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
import pattern  # noqa: E402
from wrdata import InputError, crossings, load  # noqa: E402

DECKS = ROOT / "model" / "decks"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# block and macro decks: the clock at the corner's own supply, and at the low supply the 20 MHz of the
# specification's 0.85 V rows
FCLK = 100e6
LOW_SUPPLY = 0.85
LOW_SUPPLY_FCLK = 20e6
LOW_TAG = "085v"

# front-end tail, clock low: one pin group toggles every TOGGLE_GAP, then the nodes settle and the
# standby currents are averaged over LEAK_WINDOW. At sf, -40 C, 0.85 V the array's current averaged
# -2.4 pA a bit from 60 to 110 ns after the last toggle, and reached 5 % of its value at 0.9 us only
# 0.65 us after that toggle. At ss, -40 C, 0.85 V it relaxes with a time constant of about 0.27 us, from
# -640 pA over the first 0.1 us after the toggles to -2.2 pA at 1 us, still below zero; 3 us leave the relaxing
# part below 0.1 pA. A quiet microsecond costs a few time points.
TOGGLE_GAP = 10e-9
SETTLE = 3e-6
LEAK_WINDOW = 50e-9
# ramp of the column deck's phase sources (its tedge)
PHASE_EDGE = 50e-12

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
    """Edges, Q changes (up to the idd or low-supply part) and the testbench's verdict lines."""
    edges, changes, found = [], [], {}
    timed = True
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "edge" and len(words) == 2:
                edges.append(float(words[1]))
            elif words[0] == "q" and len(words) == 3:
                if timed:
                    changes.append((float(words[1]), words[2].lower()))
            elif words[:2] in (["low", "supply"], ["idd", "pattern"]):
                timed = False
            elif words[0] in ("errors", "low_supply_x") and len(words) == 2:
                found[words[0]] = int(words[1])
            elif words[0] == "model" and len(words) == 3:
                found[words[1]] = float(words[2])
        except ValueError:
            raise CheckError(f"testbench line not understood: {line.strip()[:80]}") from None
    for name in ("errors", "low_supply_x", "t_access_ns", "vmin_v", "e_cycle_idd_pj"):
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


# supply laws, as the model evaluates them between (and beyond) its two supplies

def _share(supplies, vdd):
    low, high = supplies
    if abs(high - low) < 0.05:
        raise CheckError(f"supplies {low:g} and {high:g} V are too close for a supply law")
    return (vdd - low) / (high - low)


def delay_at(supplies, values, vdd):
    """Delay with 1/t linear in supply, t = k / (VDD - Vt); None where the law has no finite value."""
    if min(values) <= 0:
        raise CheckError(f"delays {values} are not positive")
    speed = 1 / values[0] + (1 / values[1] - 1 / values[0]) * _share(supplies, vdd)
    return 1 / speed if speed > 0 else None


def energy_at(supplies, values, vdd):
    """Energy with E / VDD^2 linear in supply."""
    capacitance = [value / supply ** 2 for value, supply in zip(values, supplies)]
    return vdd ** 2 * (capacitance[0] + (capacitance[1] - capacitance[0]) * _share(supplies, vdd))


def leakage_at(supplies, values, vdd):
    """Leakage with its logarithm linear in supply."""
    if min(values) <= 0:
        raise CheckError(f"leakages {values} are not positive")
    logs = np.log(values)
    return float(np.exp(logs[0] + (logs[1] - logs[0]) * _share(supplies, vdd)))


def delay_threshold(supplies, values):
    """Vt of the delay law through two points."""
    (v1, v2), (t1, t2) = supplies, values
    if t1 == t2:
        return float("-inf")
    return (t1 * v1 - t2 * v2) / (t1 - t2)


# parameter file: a name, then its value at each supply of vdd_v (lower first), or one value

PER_SUPPLY = ("t_clk_wl_ns", "t_bl_ns", "t_sense_ns", "t_clk_ole_ns", "t_ole_q_ns", "e_read_pj", "e_read_one_pj",
              "e_q_pj", "e_write_pj", "e_d_pj", "e_a_pj", "e_we_pj", "leak_pa_per_bit", "i_leak_periphery_na")
SINGLE = ("temp_c", "rsnm_mean_mv_0", "rsnm_mean_mv_per_v", "rsnm_sigma_mv_0", "rsnm_sigma_mv_per_v",
          "wm_mean_mv_0", "wm_mean_mv_per_v", "wm_sigma_mv_0", "wm_sigma_mv_per_v")


def write_params(path, supplies, per_supply, single, first_line):
    """supplies: the two supplies; per_supply: {supply: {name: value}}; single: {name: value}."""
    order = sorted(supplies)
    lines = [f"# {first_line}", "# name, then its value at each supply of vdd_v, or one value; times in ns, "
             "leakage in pA a bit and nA, energies in pJ: e_read a read of 0x0000 that changes no Q bit, "
             "e_read_one each bit read as 1, e_q each Q bit that a read changes, e_write a write that flips "
             "every cell (the mean of both ways), e_d, e_a and e_we a pin that toggles",
             "vdd_v " + " ".join(f"{supply:.6g}" for supply in order)]
    lines += [f"{name} " + " ".join(f"{per_supply[supply][name]:.6g}" for supply in order) for name in PER_SUPPLY]
    lines += [f"{name} {single[name]:.6g}" for name in SINGLE]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(text):
    """{name: tuple of values} of a parameter file's text; each name once, with its expected count."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = tuple(float(word) for word in words[1:])
        except ValueError:
            raise CheckError(f"parameter line not understood: {line.strip()[:80]}") from None
        if words[0] in found:
            raise CheckError(f"parameter {words[0]} appears twice")
        found[words[0]] = values
    for name in ("vdd_v",) + PER_SUPPLY + SINGLE:
        count = 1 if name in SINGLE else 2
        if len(found.get(name, ())) != count:
            raise CheckError(f"parameter {name}: {len(found.get(name, ()))} values, not {count}")
    if not found["vdd_v"][0] + 0.05 <= found["vdd_v"][1]:
        raise CheckError(f"vdd_v {found['vdd_v']} is not two rising supplies")
    return found


def params_at(params, vdd):
    """The model's energies (pJ), delays (ns) and leakage power (W) at vdd, by its laws."""
    supplies = params["vdd_v"]
    values = {name: energy_at(supplies, params[f"{name}_pj"], vdd)
              for name in ("e_read", "e_read_one", "e_q", "e_write", "e_d", "e_a", "e_we")}
    delays = {name: delay_at(supplies, params[f"{name}_ns"], vdd)
              for name in ("t_clk_wl", "t_bl", "t_sense", "t_clk_ole", "t_ole_q")}
    values["t_access"] = None if None in delays.values() else max(
        delays["t_clk_wl"] + delays["t_bl"] + delays["t_sense"], delays["t_clk_ole"] + delays["t_ole_q"])
    values["p_leak"] = vdd * (CELLS * leakage_at(supplies, params["leak_pa_per_bit"], vdd) * 1e-12
                              + leakage_at(supplies, params["i_leak_periphery_na"], vdd) * 1e-9)
    return values


def pattern_energy(values, cycles, steady, period):
    """Mean energy a cycle (pJ) over cycles steady[0] to steady[1] - 1 of a pattern, by the model's
    equations: the clocked read (with each bit read as 1 and each Q bit it changes) or write, each pin
    that toggled since the last cycle, and leakage."""
    if not 1 <= steady[0] < steady[1] <= len(cycles):
        raise CheckError(f"steady cycles {steady} do not lie inside {len(cycles)} cycles")
    if any(cycle[0] not in ("w", "r") for cycle in cycles):
        raise CheckError("the pattern has a cycle that is neither a write nor a read")
    levels = pattern.pin_levels(cycles)
    reads = {index: word for index, _, word in pattern.expected_reads(cycles)}
    total, last_read = 0.0, None
    for index, (kind, *_) in enumerate(cycles):
        if steady[0] <= index < steady[1]:
            toggles = {group: sum(levels[pin][index] != levels[pin][index - 1] for pin in levels if pin.startswith(group))
                       for group in ("WE", "A", "D")}
            total += values["e_write" if kind == "w" else "e_read"] + values["p_leak"] * period * 1e12
            total += values["e_we"] * toggles["WE"] + values["e_a"] * toggles["A"] + values["e_d"] * toggles["D"]
            if kind == "r":
                total += values["e_read_one"] * bin(reads[index]).count("1")
                if last_read is not None:
                    total += values["e_q"] * bin(reads[index] ^ last_read).count("1")
        if kind == "r":
            last_read = reads[index]
    return total / (steady[1] - steady[0])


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


# energy bookkeeping

def front_energies(windows, toggles):
    """Clocked energies of the front end and the energy of one pin toggle, each in J.

    windows: the four cycles' energies (write 0x0000 over 1s, write 0xFFFF over 0s, read of 1s, read
    of 0s), each from its rising edge to the next, leakage taken off. Each window also holds the
    launch of the next cycle's inputs: 16 D and 4 A rises, the WE fall, 4 A falls and none.
    toggles: energies of the tail's pin events (all D fall, all D rise, all A rise, all A fall, WE
    rises, WE falls), leakage taken off.
    """
    if len(windows) != 4 or len(toggles) != 6:
        raise CheckError(f"{len(windows)} cycle and {len(toggles)} toggle energies, not 4 and 6")
    d_fall, d_rise, a_rise, a_fall, we_rise, we_fall = toggles
    write0 = windows[0] - d_rise - a_rise
    write1 = windows[1] - we_fall
    read1 = windows[2] - a_fall
    read0 = windows[3]
    return {"write": (write0 + write1) / 2, "read": read0, "one": (read1 - read0) / BITS,
            "d": (d_fall + d_rise) / (2 * BITS), "a": (a_rise + a_fall) / 8, "we": (we_rise + we_fall) / 2}


def column_energies(cycles):
    """Sense-stage energies in J from the column's six cycles (write 1, read with Q rising, read
    again, write 0, read with Q falling, read again), leakage taken off: a write (the mean of both
    values), a read of 0 that leaves Q, what a read of 1 adds, and a Q change (the mean of a rise and
    a fall)."""
    if len(cycles) != 6:
        raise CheckError(f"{len(cycles)} column cycle energies, not 6")
    return {"write": (cycles[0] + cycles[3]) / 2, "read": cycles[5], "one": cycles[2] - cycles[5],
            "q": ((cycles[1] - cycles[2]) + (cycles[4] - cycles[5])) / 2}


def phase_line(phases, period):
    """The column deck's .param line of ctrl's phases, each within its half period."""
    names = ("tpr", "twr", "ter", "tor", "twf", "tef", "tof", "tpfw", "tpfr")
    if set(phases) != set(names):
        raise CheckError(f"phases {sorted(phases)} are not {', '.join(names)}")
    for name in names:
        if not PHASE_EDGE < phases[name] < period / 2 - PHASE_EDGE:
            raise CheckError(f"phase {name} = {phases[name] * 1e9:.4f} ns does not lie inside the half period")
    return ".param " + " ".join(f"{name}={phases[name]:.5g}" for name in names)


def ctrl_phases(time, data, period, vdd):
    """ctrl's phases in s, from the clock's rise and fall in the write of cycle 1 and the read of
    cycle 2 (clock rising at (k + 0.5) period): PCH_B, WLEN, WEN and OLE rising after the rise, and
    falling after the fall."""
    clock = (data["clk"], vdd / 2)
    phases = {}
    for cycle, names in ((1, {"tpr": ("pch_b", True), "twr": ("wlen", True), "ter": ("wen", True)}),
                         (2, {"tor": ("ole", True)}),
                         (1, {"twf": ("wlen", False), "tef": ("wen", False), "tpfw": ("pch_b", False)}),
                         (2, {"tof": ("ole", False), "tpfr": ("pch_b", False)})):
        for name, (node, rising) in names.items():
            edge = (cycle + (0.5 if rising else 1.0)) * period
            window = (edge - period / 4, edge + period / 2)
            phases[name] = delay(time, (*clock, rising), (data[node], vdd / 2, rising), *window, f"front {name}")
    return phases


def standby_currents(time, data, stop):
    """Mean current of each front-end supply over the last LEAK_WINDOW; each must be positive."""
    currents = {name: mean_current(time, data[name], stop - LEAK_WINDOW, stop) for name in ("ivddf", "ivdda", "ivddw", "ivdds")}
    if min(currents.values()) <= 0:
        raise CheckError("front.sp: a standby current is not positive, so the tail has not settled: " +
                         ", ".join(f"{name} {value * 1e12:.1f} pA" for name, value in currents.items()))
    return currents


def supply_header(text, vdd):
    """The run's header with its supply set to vdd."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=.*$", text)
    if len(found) != 1:
        raise CheckError(f"the header sets vdd {len(found)} times, not once")
    return re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", text)


def low_name(name):
    """A figure's name at the low supply: the supply's tag before the unit."""
    head, _, unit = name.rpartition("_")
    if unit in ("ns", "pj", "pct", "v", "ua", "na", "nw", "ff") and head:
        return f"{head}_{LOW_TAG}_{unit}"
    return f"{name}_{LOW_TAG}"


# steps

def thresholds(folder, vdd, fields):
    run_ngspice(folder, "thresholds.sp", fill((DECKS / "thresholds.sp").read_text(), fields | {"VDD": vdd, "STEP": vdd / 500}))
    trip = load(folder / "trip.dat", ["bl", "x"])
    wordline = load(folder / "wordline.dat", ["wl", "i", "s"])
    v_trip = trip_point(trip["bl"], trip["x"])
    v_wl = half_current_level(wordline["wl"], wordline["i"])
    say(f"{vdd:g} V: sense trip point {v_trip:.4f} V, wordline at half read current {v_wl:.4f} V")
    return v_trip, v_wl


def front_end(folder, vdd, period, fields, v_wl):
    start_state = (ROOT / "benches" / "macro_access.ic").read_text().replace("xdut.", "")
    (folder / "front.ic").write_text(start_state)
    tail_start = 4.5 * period
    idle = 0.5 * period + 7 * TOGGLE_GAP + SETTLE + LEAK_WINDOW
    run_ngspice(folder, "front.sp", fill((DECKS / "front.sp").read_text(),
                                         fields | {"TIDLE": f"{idle:.6g}", "TGAP": f"{TOGGLE_GAP:g}"}))
    data = load(folder / "front.dat", ["clk", "wlrw15", "wlrw0", "pch_b", "wlen", "wen", "ole",
                                       "ivddf", "ivdda", "ivddw", "ivdds"])
    stop = 4 * period + idle
    check_reaches(data, stop, "front.sp")
    time = data["scale"]
    clock = (data["clk"], vdd / 2)

    # clock to wordline and to OLE, reads of word 15 (cycle 2) and word 0 (cycle 3)
    clk_wl, clk_ole = [], []
    for cycle, row in ((2, "wlrw15"), (3, "wlrw0")):
        edge = (cycle + 0.5) * period
        window = (edge - period / 4, edge + period / 2)
        clk_wl.append(delay(time, (*clock, True), (data[row], v_wl, True), *window, f"front {row}"))
        clk_ole.append(delay(time, (*clock, True), (data["ole"], vdd / 2, True), *window, f"front OLE {cycle}"))

    phases = ctrl_phases(time, data, period, vdd)

    # standby currents at the end of the idle tail
    currents = standby_currents(time, data, stop)
    counted = ("ivddf", "ivdda", "ivddw")
    standby = vdd * sum(currents[name] for name in counted)

    # energy of the counted blocks over a window, their leakage taken off
    def dynamic(start, end):
        return sum(energy(time, data[name], vdd, start, end) for name in counted) - standby * (end - start)

    windows = [dynamic((cycle + 0.5) * period, (cycle + 1.5) * period) for cycle in range(4)]
    toggles = [dynamic(tail_start + (event - 0.5) * TOGGLE_GAP, tail_start + (event + 0.5) * TOGGLE_GAP)
               for event in range(1, 7)]
    return {"clk_wl": max(clk_wl), "clk_ole": max(clk_ole), "phases": phases,
            "energies": front_energies(windows, toggles), "leak_array": currents["ivdda"],
            "leak_periphery": currents["ivddf"] + currents["ivddw"] + currents["ivdds"],
            "leak_sense": currents["ivdds"] / BITS}


def column(folder, vdd, period, fields, v_trip, v_wl, wires, phases, leak_sense):
    fields = fields | {f"C{name}": f"{value:.5g}" for name, value in wires.items()} | {"PHASES": phase_line(phases, period)}
    run_ngspice(folder, "column.sp", fill((DECKS / "column.sp").read_text(), fields))
    data = load(folder / "column.dat", ["wlrw", "blrw", "ole", "q", "s", "ivdds"])
    stop = 6.5 * period
    check_reaches(data, stop, "column.sp")
    time = data["scale"]

    # read of 1 in cycle 1, read of 0 in cycle 4
    read1 = (1.5 * period, 2.0 * period)
    read0 = (4.5 * period, 5.0 * period)
    bitline = delay(time, (data["wlrw"], v_wl, True), (data["blrw"], v_trip, False), *read1, "column bitline")
    sense = delay(time, (data["blrw"], v_trip, False), (data["q"], vdd / 2, True), *read1, "column sense")
    ole_q = delay(time, (data["ole"], vdd / 2, True), (data["q"], vdd / 2, False), *read0, "column OLE to Q")
    for cycle, level in ((1, 1), (2, 1), (4, 0), (5, 0)):
        at = (cycle + 1.4) * period
        value = float(np.interp(at, time, data["q"]))
        if (value > vdd / 2) != level:
            raise CheckError(f"column: Q is {value:.3f} V at {at * 1e9:.1f} ns, not {level}")

    cycles = [energy(time, data["ivdds"], vdd, (cycle + 0.5) * period, (cycle + 1.5) * period)
              - vdd * leak_sense * period for cycle in range(6)]
    return {"bl": bitline, "sense": sense, "ole_q": ole_q, "energies": column_energies(cycles)}


def characterise(folder, vdd, fclk, fields, wires):
    """Delays, energies and leakage at one supply, as the parameter file's names, with the figures
    that explain them."""
    period = 1 / fclk
    fields = fields | {"DIR": folder, "FCLK": f"{fclk:g}"}
    v_trip, v_wl = thresholds(folder, vdd, fields)
    front = front_end(folder, vdd, period, fields, v_wl)
    say(f"{vdd:g} V: clock to wordline {front['clk_wl'] * 1e9:.4f} ns, clock to OLE {front['clk_ole'] * 1e9:.4f} ns; "
        "phases " + ", ".join(f"{name} {value * 1e9:.3f}" for name, value in front["phases"].items()) + " ns")
    path = column(folder, vdd, period, fields, v_trip, v_wl, wires, front["phases"], front["leak_sense"])
    say(f"{vdd:g} V: bitline {path['bl'] * 1e9:.4f} ns, sense {path['sense'] * 1e9:.4f} ns, OLE to Q {path['ole_q'] * 1e9:.4f} ns")
    blocks, sense = front["energies"], path["energies"]
    values = {
        "t_clk_wl_ns": front["clk_wl"] * 1e9, "t_bl_ns": path["bl"] * 1e9, "t_sense_ns": path["sense"] * 1e9,
        "t_clk_ole_ns": front["clk_ole"] * 1e9, "t_ole_q_ns": path["ole_q"] * 1e9,
        "e_read_pj": (blocks["read"] + BITS * sense["read"]) * 1e12,
        "e_read_one_pj": (blocks["one"] + sense["one"]) * 1e12, "e_q_pj": sense["q"] * 1e12,
        "e_write_pj": (blocks["write"] + BITS * sense["write"]) * 1e12, "e_d_pj": blocks["d"] * 1e12, "e_a_pj": blocks["a"] * 1e12,
        "e_we_pj": blocks["we"] * 1e12,
        "leak_pa_per_bit": front["leak_array"] / CELLS * 1e12,
        "i_leak_periphery_na": front["leak_periphery"] * 1e9,
    }
    say(f"{vdd:g} V: energies " + ", ".join(f"{name} {value:.4f}" for name, value in values.items() if name.startswith("e_")) + " pJ")
    extra = {"v_trip_sense_v": v_trip, "v_wordline_half_current_v": v_wl,
             "e_read_front_pj": blocks["read"] * 1e12, "e_write_front_pj": blocks["write"] * 1e12,
             "e_read_sense_pj": sense["read"] * 1e12, "e_write_sense_pj": sense["write"] * 1e12,
             "p_leak_nw": vdd * (front["leak_array"] + front["leak_periphery"]) * 1e9}
    return values, extra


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


def compile_model(folder):
    binary = folder / "model_tb.vvp"
    sources = [ROOT / "model" / "sram16x16_model.sv", ROOT / "model" / "model_access_tb.sv"]
    say("iverilog: model_access_tb")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return binary


def icarus(folder, binary, params, vdd):
    """The model's access (rise, fall in ns) and printed figures at one supply."""
    say(f"vvp: model_access_tb at {vdd:g} V")
    done = subprocess.run(["vvp", "-n", str(binary), f"+sram_params={params}", f"+vdd={vdd:g}"],
                          capture_output=True, text=True, cwd=folder)
    log = folder / f"vvp_{supply_folder(vdd)}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)\b", done.stdout + done.stderr):
        raise CheckError(f"vvp failed (exit code {done.returncode}); see {log}")
    edges, changes, found = parse_testbench(done.stdout)
    rise, fall = model_access(edges, changes)
    return rise / 1e3, fall / 1e3, found


def macro_transient(folder, vdd, fclk, fields):
    run_ngspice(folder, "macro_access.sp", fill((DECKS / "macro_access.sp").read_text(),
                                                fields | {"DIR": folder, "FCLK": f"{fclk:g}"}))
    cycles = re.search(r"(?m)^\.param cycles=(\d+)", (ROOT / "benches" / "macro_access.pwl").read_text())
    if not cycles:
        raise CheckError("benches/macro_access.pwl states no cycles")
    check_reaches(load(folder / "macro_access.dat", ["clk"] + [f"q{bit}" for bit in range(BITS)]),
                  (int(cycles.group(1)) + 0.5) / fclk, f"macro_access.sp at {vdd:g} V")
    say(f"measure/access.py on the macro transient at {vdd:g} V")
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "access.py"), str(folder / "macro_access.dat"),
                           str(ROOT / "benches" / "macro_access.expect"), "--fclk", f"{fclk:g}", "--vdd", f"{vdd:g}"],
                          capture_output=True, text=True, cwd=ROOT)
    (folder / "access.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"measure/access.py failed: {done.stderr.strip()[:300]}")
    values = dict(re.findall(r"(?m)^(t_access\w*_ns) = (\S+)$", done.stdout))
    if set(values) != {"t_access_ns", "t_access_rise_ns", "t_access_fall_ns"}:
        raise CheckError(f"measure/access.py printed {sorted(values)}")
    return {name: float(value) for name, value in values.items()}


def low_supply_folder(settings):
    """A folder beside the run's with the header at the low supply and the run's cells."""
    folder = settings["dir"] / supply_folder(LOW_SUPPLY)
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(supply_header(Path(settings["header"]).read_text(), LOW_SUPPLY))
    (folder / "cells.spice").write_text(f".include {Path(settings['netlist']).resolve()}\n")
    return folder


def main():
    try:
        settings = corner_settings(os.environ)
        folder = settings["dir"]
        vdd = settings["vdd"]
        say(f"corner {settings['corner']}: {settings['process']}, {vdd} V, {settings['temp']} C, in {folder}")
        if vdd < LOW_SUPPLY + 0.1:
            raise CheckError(f"the corner's supply {vdd:g} V is not above the low supply {LOW_SUPPLY:g} V by 0.1 V; "
                             "the model needs two supplies")
        stdcell = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / STDCELL
        if not stdcell.is_file():
            raise CheckError(f"no standard-cell netlist at {stdcell}")
        fields = {"ROOT": ROOT, "STDCELL": stdcell}
        # the decks read header.spice and cells.spice from the run folder, which signoff writes there
        for name in ("header", "netlist"):
            if Path(settings[name]).resolve().parent != folder.resolve():
                raise CheckError(f"SIGNOFF_{name.upper()} is not in SIGNOFF_DIR")
        wires = wire_capacitance(Path(settings["netlist"]).read_text(errors="replace"))
        say("array wires: " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in wires.items()))

        # blocks at both supplies, then the cell's margins over supply
        low_folder = low_supply_folder(settings)
        supplies = {vdd: (folder, FCLK), LOW_SUPPLY: (low_folder, LOW_SUPPLY_FCLK)}
        per_supply, extra = {}, {}
        for supply, (where, fclk) in supplies.items():
            per_supply[supply], extra[supply] = characterise(where, supply, fclk, fields, wires)
        fits = margin_fits(margin_sweep(settings), MARGIN_FIT_UP_TO)
        vmin = max(fits["rsnm"]["vmin"], fits["wm"]["vmin"])

        single = {"temp_c": settings["temp"]}
        for name in ("rsnm", "wm"):
            single[f"{name}_mean_mv_0"], single[f"{name}_mean_mv_per_v"] = fits[name]["mean_fit"][:2]
            single[f"{name}_sigma_mv_0"], single[f"{name}_sigma_mv_per_v"] = fits[name]["sigma_fit"][:2]
        stamp = datetime.datetime.now().isoformat(timespec="seconds")
        params_path = folder / "params.txt"
        write_params(params_path, list(supplies), per_supply, single,
                     f"Generated by model/model_check.py at corner {settings['corner']} "
                     f"({settings['process']}, {settings['temp']:g} C; blocks at {vdd:g} V, {FCLK / 1e6:g} MHz and "
                     f"{LOW_SUPPLY:g} V, {LOW_SUPPLY_FCLK / 1e6:g} MHz), {stamp}; "
                     f"margins: {MARGIN_SAMPLES} cells, seeds {MARGIN_SEED} to {MARGIN_SEED + MARGIN_SAMPLES - 1}, at {', '.join(f'{v:g}' for v in MARGIN_SUPPLIES)} V, "
                     f"lines fitted up to {MARGIN_FIT_UP_TO:g} V")
        params = read_params(params_path.read_text())

        # the model at both supplies and halfway, against its own laws here
        binary = compile_model(folder)
        model = {}
        middle = (vdd + LOW_SUPPLY) / 2
        for supply in (vdd, LOW_SUPPLY, middle):
            rise, fall, found = icarus(folder, binary, params_path, supply)
            expected = params_at(params, supply)
            if abs(found["vmin_v"] - vmin) > 1e-4 or abs(found["t_access_ns"] - max(rise, fall)) > 1e-3 \
                    or expected["t_access"] is None or abs(found["t_access_ns"] - expected["t_access"]) > 1e-3:
                raise CheckError(f"at {supply:g} V the model's own vmin {found['vmin_v']:.5f} V or t_access "
                                 f"{found['t_access_ns']:.5f} ns differs from this check's {vmin:.5f} V, "
                                 f"{max(rise, fall):.5f} ns (law {expected['t_access']})")
            idd = pattern_energy(expected, pattern.macro_idd(), pattern.idd_steady(), 1 / FCLK)
            if abs(found["e_cycle_idd_pj"] - idd) > 1e-4 * max(1.0, idd):
                raise CheckError(f"at {supply:g} V the model's idd energy {found['e_cycle_idd_pj']:.6f} pJ a cycle "
                                 f"differs from its equations' {idd:.6f} pJ")
            model[supply] = (rise, fall, found)

        # the transistors at both supplies
        transistor = {supply: macro_transient(where, supply, fclk, fields) for supply, (where, fclk) in supplies.items()}
    except (CheckError, InputError, OSError, pattern.PatternError) as error:
        say(f"FAILED: {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}
    for supply, tag in ((vdd, lambda name: name), (LOW_SUPPLY, low_name)):
        rise, fall, found = model[supply]
        tran = transistor[supply]["t_access_ns"]
        figures |= {
            tag("access_error_pct"): abs(max(rise, fall) - tran) / tran * 100,
            tag("t_access_model_ns"): max(rise, fall), tag("t_access_model_rise_ns"): rise,
            tag("t_access_model_fall_ns"): fall, tag("t_access_tran_ns"): tran,
            tag("t_access_tran_rise_ns"): transistor[supply]["t_access_rise_ns"],
            tag("t_access_tran_fall_ns"): transistor[supply]["t_access_fall_ns"],
        }
    e_idd = model[vdd][2]["e_cycle_idd_pj"]
    figures |= {"e_cycle_idd_model_pj": e_idd, "idd_model_ua": e_idd * 1e-12 * FCLK / vdd * 1e6}
    for supply, tag in ((vdd, lambda name: name), (LOW_SUPPLY, low_name)):
        figures |= {tag(name): value for name, value in (per_supply[supply] | extra[supply]).items()}
    figures |= {
        "c_blrw_ff": wires["BLRW"] * 1e15, "c_wlrw_ff": wires["WLRW"] * 1e15,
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
