# Hold of the input latches under mismatch: each input's delay chain against the shared latch close

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wrdata import InputError, check_high, crossings, load

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "hold.sp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PINS = ["we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]
CLOCKS = ["clk", "latch_open", "latch_open_b"]
COLUMNS = CLOCKS + [f"{pin}_delay" for pin in PINS]

# fixed mismatch draws, one deck each, and how many ngspice runs share the machine at once
SEEDS = range(1, 201)
JOBS = 2
# the kit's model sections that have a mismatch twin, as signoff switches them in a sampled run
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

# ngspice log lines that void a run. A 'singular matrix' warning alone does not: the first Newton try at the
# operating point meets one at a stacked chain's inner node in some samples, and gmin stepping then converges;
# an operating point that fails aborts the run, and a short run fails the measurement.
LOG_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|unable to open|could not find|unknown subckt|"
                        r"too (few|many) parameters|undefined parameter|interrupted due to error|"
                        r"doanalyses: .*failed|gmin stepping failed|source stepping failed")


def say(message):
    print(f"hold_mismatch: {message}", file=sys.stderr, flush=True)


# measurement

def first_after(time, wave, level, rising, start, stop, what):
    """The first crossing of level in (start, stop], in the given direction (None: either); there must be one."""
    found = crossings(time, wave, level, rising=rising)
    found = found[(found > start) & (found <= stop)]
    if found.size == 0:
        edge = {True: "rise", False: "fall", None: "cross"}[rising]
        raise InputError(f"{what} does not {edge} through {level:.4g} V between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(found[0])


def margins(waves, vdd, cycles):
    """{(pin, edge): hold margin in s} at every rising clock edge.

    The close is the later of latch_open falling and latch_open_b rising through VDD/2 after the edge; the
    margin is the time from it to the input's {pin}_delay crossing VDD/2, the first crossing after the edge
    and before the next one (or the end of the file). Every input must change at every edge.
    """
    time = waves["scale"]
    check_high(waves["clk"], vdd, "CLK")
    rises = crossings(time, waves["clk"], vdd / 2, rising=True)
    if rises.size != cycles:
        raise InputError(f"CLK rises {rises.size} times through VDD/2, not {cycles}: the run is short or the stimulus wrong")
    ends = list(rises[1:]) + [time[-1]]
    found = {}
    for edge, (rise, stop) in enumerate(zip(rises, ends)):
        close = max(first_after(time, waves["latch_open"], vdd / 2, False, rise, stop, f"latch_open after edge {edge}"),
                    first_after(time, waves["latch_open_b"], vdd / 2, True, rise, stop, f"latch_open_b after edge {edge}"))
        for pin in PINS:
            arrival = first_after(time, waves[f"{pin}_delay"], vdd / 2, None, rise, stop, f"{pin}_delay after edge {edge}")
            found[(pin, edge)] = arrival - close
    return found


def worst(found):
    """(margin, pin, edge) of the least margin."""
    if not found:
        raise InputError("no margins")
    (pin, edge), value = min(found.items(), key=lambda item: item[1])
    return value, pin, edge


def sample_margin(path, vdd, cycles):
    """(least margin in s, its pin, its edge) of one run's wrdata file."""
    return worst(margins(load(path, COLUMNS), vdd, cycles))


def fit(values):
    """Mean, sample sigma (ddof=1), least value and mean less four sigma of the samples' margins."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise InputError(f"{values.size} samples; a sigma needs two or more")
    if not np.isfinite(values).all():
        raise InputError("a sample's margin is not a finite number")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "min": float(np.min(values)), "4sigma": mean - 4 * sigma}


# decks

def settings(environment):
    """The corner as signoff gives a command bench: header, netlist, folder, process, supply, clock."""
    names = ("HEADER", "NETLIST", "DIR", "PROCESS", "VDD", "FCLK")
    missing = [name for name in names if not environment.get(f"SIGNOFF_{name}")]
    if missing:
        raise InputError("not set: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    told = {name.lower(): environment[f"SIGNOFF_{name}"] for name in names}
    try:
        told["vdd"], told["fclk"] = float(told["vdd"]), float(told["fclk"])
    except ValueError:
        raise InputError(f"SIGNOFF_VDD or SIGNOFF_FCLK is not a number: {told['vdd']}, {told['fclk']}") from None
    if not 0.3 < told["vdd"] < 2.0:
        raise InputError(f"SIGNOFF_VDD = {told['vdd']} V is not a supply of this macro")
    if not 1e6 <= told["fclk"] <= 1e9:
        raise InputError(f"SIGNOFF_FCLK = {told['fclk']} Hz is not a clock of this macro")
    for name in ("header", "netlist", "dir"):
        told[name] = Path(told[name])
        if not told[name].exists():
            raise InputError(f"SIGNOFF_{name.upper()}: no such path {told[name]}")
    return told


def has_section(library, section):
    return library.is_file() and re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", library.read_text(errors="replace"))


def mismatch_header(text, process, seed):
    """The run's header with the kit's mismatch model sections, the given seed, and no supply of its own."""
    lines, switched = [], []
    for line in text.splitlines():
        words = line.split()
        if re.match(r"(?i)\.option\s+seed\s*=", line):
            line = re.sub(r"(?i)seed\s*=\s*\S+", f"seed={seed}", line)
        elif re.match(r"(?i)\.param\s+vdd\s*=", line):
            continue
        elif len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_LIBS:
            section = words[2] if words[2].endswith("_mismatch") else words[2] + "_mismatch"
            if not has_section(Path(words[1]), section):
                raise InputError(f"{words[1]} has no section {section}")
            line = f".lib {words[1]} {section}"
            switched.append((Path(words[1]).name, section))
        lines.append(line)
    if ("cornerMOSlv.lib", f"mos_{process}_mismatch") not in switched:
        raise InputError(f"the header does not load cornerMOSlv.lib mos_{process}")
    if sum(bool(re.match(rf"(?i)\.option\s+seed={seed}\b", line)) for line in lines) != 1:
        raise InputError("the header has not one .option seed line to set")
    return "\n".join(lines) + "\n"


def deck_body(text, vdd, fclk):
    """hold.sp without its title, models and cells, at the corner's supply and clock."""
    lines = text.splitlines()[1:]
    body, set_params = [], 0
    for line in lines:
        if re.match(r"(?i)\.(lib|include)\b", line):
            continue
        if re.match(r"(?i)\.param\s+vdd\s*=", line):
            line, set_params = f".param vdd={vdd:g} fclk={fclk:g}", set_params + 1
        body.append(line)
    if set_params != 1:
        raise InputError(f"{DECK.name} sets vdd {set_params} times, not once")
    found = re.search(r"(?m)^\.param cycles=(\d+)\s*$", text)
    if not found:
        raise InputError(f"{DECK.name} states no cycles")
    return "\n".join(body) + "\n", int(found.group(1))


def sample_deck(header, netlist, stdcell, body, seed):
    includes = [f".include {netlist}"] + ([f".include {stdcell}"] if stdcell else [])
    return "\n".join([f"hold_mismatch: input latch hold, mismatch seed {seed}", header.rstrip(), *includes, body.rstrip(), ""])


def check_log(text, name):
    found = [match.group(0).strip() for match in LOG_ERRORS.finditer(text)]
    if found:
        raise InputError(f"{name}: ngspice: {found[0]}")


def run_sample(folder, text):
    """Run one deck in its own folder; the child's CPU time is counted by the caller's rusage."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    log = folder / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    check_log(log.read_text(errors="replace"), f"{folder.name}/run.sp")
    if done.returncode != 0:
        raise InputError(f"{folder.name}/run.sp: ngspice exit code {done.returncode}; see {log}")
    return folder / "hold.dat"


def main():
    try:
        told = settings(os.environ)
        header = Path(told["header"]).read_text()
        netlist = Path(told["netlist"]).resolve()
        stdcell = None
        if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_4\b", netlist.read_text(errors="replace")):
            stdcell = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / STDCELL
            if not stdcell.is_file():
                raise InputError(f"no standard-cell netlist at {stdcell}")
        body, cycles = deck_body(DECK.read_text(), told["vdd"], told["fclk"])
        folder = told["dir"] / "hold_samples"
        say(f"{len(SEEDS)} samples at {told['process']}, {told['vdd']:g} V, {told['fclk'] / 1e6:g} MHz in {folder}")

        def one(seed):
            where = folder / f"seed{seed}"
            text = sample_deck(mismatch_header(header, told["process"], seed), netlist, stdcell, body, seed)
            try:
                return seed, sample_margin(run_sample(where, text), told["vdd"], cycles)
            except InputError as error:
                raise InputError(f"seed {seed}: {error}") from None

        results = []
        pool = ThreadPoolExecutor(JOBS)
        try:
            with open(told["dir"] / "hold_samples.txt", "w") as table:
                table.write("# seed, least hold margin (ns), its input, its rising edge\n")
                for seed, (value, pin, edge) in pool.map(one, SEEDS):
                    table.write(f"{seed} {value * 1e9:.5f} {pin} {edge}\n")
                    table.flush()
                    say(f"seed {seed}: {value * 1e9:.4f} ns, {pin} at rising edge {edge}")
                    results.append(value)
        finally:
            # a failed sample fails the whole run: the samples not yet started are dropped
            pool.shutdown(cancel_futures=True)
        figures = fit(np.array(results) * 1e9)
    except (InputError, OSError) as error:
        say(str(error))
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"hold_margin_mean_ns = {figures['mean']:.6g}")
    print(f"hold_margin_sigma_ns = {figures['sigma']:.6g}")
    print(f"hold_margin_min_ns = {figures['min']:.6g}")
    print(f"hold_margin_4sigma_ns = {figures['4sigma']:.6g}")
    print(f"samples = {len(results)}")
    print(f"hold_mismatch_cpu_s = {usage.ru_utime + usage.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
