# sram16x16 stimulus patterns

import argparse
import sys
from pathlib import Path

WORDS = 16
BITS = 16
PINS = ["CLK", "WE"] + [f"A{bit}" for bit in range(4)] + [f"D{bit}" for bit in range(BITS)]
CHECKERBOARD = (0x5555, 0xAAAA)
IDD_WARMUP = 2
IDD_STEADY = 8

# A linear ramp of 1.25 tedge has a 10-90 % time of tedge; each ramp is centred on its edge time.
HALF_RAMP = "0.625*tedge"


class PatternError(ValueError):
    """A cycle list that the macro cannot be given."""


def checkerboard(address, inverse=False):
    """Bits alternate along the row and along the column."""
    return CHECKERBOARD[(address + inverse) % 2]


def column_code(address):
    """A word whose column j holds the parity of (address AND j+1); column 15 is NOT bit 0.

    Every address gets its own word (columns 0, 1, 3 and 7 are the address bits) and every column
    its own pattern down the 16 words, so an ignored address bit or two swapped data columns read wrong.
    """
    word = 0
    for column in range(BITS - 1):
        word |= (bin(address & (column + 1)).count("1") % 2) << column
    return word | ((~address & 1) << (BITS - 1))


def macro_rw():
    """The checkerboard, then its inverse, written to all 16 words and read back."""
    cycles = [("n",)]
    for inverse in (False, True):
        cycles += [("w", address, checkerboard(address, inverse)) for address in range(WORDS)]
        cycles += [("r", address) for address in range(WORDS)]
    return cycles + [("n",)]


def macro_words():
    """A word of its own at every address, read back in descending order.

    A checkerboard passes with a decoder that ignores an address bit above A0, or with two data
    columns of the same parity swapped; this pattern reads wrong in both cases, and the reversed
    read order keeps a row aliasing slip from following the write order.
    """
    cycles = [("n",)]
    cycles += [("w", address, column_code(address)) for address in range(WORDS)]
    cycles += [("r", address) for address in reversed(range(WORDS))]
    return cycles + [("n",)]


def macro_access():
    """Every Q bit rises (0xFFFF read after 0x0000) and falls (0x0000 after 0xFFFF)."""
    low, high = 0, WORDS - 1
    return [("w", low, 0x0000), ("w", high, 0xFFFF), ("r", low), ("r", high), ("r", low), ("n",)]


def macro_idd():
    """Alternate writes and reads of a checkerboard; a last write keeps the window's input launches periodic."""
    pairs = (IDD_WARMUP + IDD_STEADY) // 2
    cycles = []
    for address in range(pairs):
        cycles += [("w", address, checkerboard(address)), ("r", address)]
    return cycles + [("w", pairs, checkerboard(pairs))]


def macro_window():
    """Writes and reads whose inputs are valid only from the setup time before each rising edge to the hold
    time after it, then reads of the two words that a late or early latch would have written instead.

    Outside its window every input holds the complement of the value it takes in the window, so a latch
    that closes late captures the complement address and word, and in a read cycle WE is high at the pins
    for the whole low phase.
    """
    return [("w", 5, 0x3CA5), ("w", 6, 0x5A3C), ("r", 5), ("r", 6), ("r", 10), ("r", 9), ("n",)]


def macro_keeper():
    """A read of 1s, then a read of 0s in a word whose column neighbours all store 1 (the bench stretches
    the second read's high phase)."""
    return [("r", 1), ("r", 0), ("n",)]


def idd_steady():
    """The steady window of macro_idd, from one falling CLK edge to another, in periods."""
    return IDD_WARMUP, IDD_WARMUP + IDD_STEADY


PATTERNS = {
    "macro_rw": macro_rw,
    "macro_words": macro_words,
    "macro_access": macro_access,
    "macro_idd": macro_idd,
    "macro_window": macro_window,
    "macro_keeper": macro_keeper,
}
WINDOWED = ("macro_window",)
STRETCHED = {"macro_keeper": 1}


def check(cycles):
    for index, cycle in enumerate(cycles):
        kind, *fields = cycle
        sizes = {"w": 2, "r": 1, "n": 0}
        if kind not in sizes or len(fields) != sizes[kind]:
            raise PatternError(f"cycle {index}: not a cycle: {cycle!r}")
        if fields and not (isinstance(fields[0], int) and 0 <= fields[0] < WORDS):
            raise PatternError(f"cycle {index}: address {fields[0]!r} out of range")
        if kind == "w" and not (isinstance(fields[1], int) and 0 <= fields[1] < 1 << BITS):
            raise PatternError(f"cycle {index}: word {fields[1]!r} out of range")
    if not cycles:
        raise PatternError("no cycles")


def expected_reads(cycles, start=None):
    """(cycle, address, word) of every read, the word being the last one written to that address, or its
    start word where the array starts from a stated state."""
    check(cycles)
    if start is not None and len(start) != WORDS:
        raise PatternError(f"a start state has {WORDS} words, not {len(start)}")
    memory, reads = dict(enumerate(start)) if start is not None else {}, []
    for index, (kind, *fields) in enumerate(cycles):
        if kind == "w":
            memory[fields[0]] = fields[1]
        elif kind == "r":
            if fields[0] not in memory:
                raise PatternError(f"cycle {index}: reads address {fields[0]}, never written")
            reads.append((index, fields[0], memory[fields[0]]))
    return reads


def pin_levels(cycles):
    """{pin: [level of each cycle]}, inputs holding their last value where a cycle leaves them free."""
    check(cycles)
    enable, address, word = 0, 0, 0
    levels = {pin: [] for pin in PINS[1:]}
    for kind, *fields in cycles:
        enable = int(kind == "w")
        if kind in ("w", "r"):
            address = fields[0]
        if kind == "w":
            word = fields[1]
        levels["WE"].append(enable)
        for bit in range(4):
            levels[f"A{bit}"].append(address >> bit & 1)
        for bit in range(BITS):
            levels[f"D{bit}"].append(word >> bit & 1)
    return levels


def _level(bit):
    return "{vdd}" if bit else "0"


def _edge(periods, offset, old, new):
    start = f"{{{periods:g}*per{offset}-{HALF_RAMP}}}"
    stop = f"{{{periods:g}*per{offset}+{HALF_RAMP}}}"
    return f"{start} {_level(old)} {stop} {_level(new)}"


def _source(pin, points):
    lines = [f"V{pin} p{pin.lower()} 0 PWL("] + [f"+ {point}" for point in points] + ["+ )"]
    return "\n".join(lines)


def pwl_text(cycles, name, steady=None, stretched=None):
    """ngspice PWL sources for every pin, timed by the deck's per, tedge and thold.

    With `stretched`, that cycle's high phase lasts tstretch longer, and every later edge moves with it.
    """
    check(cycles)
    if stretched is not None and not 0 <= stretched < len(cycles):
        raise PatternError(f"cycle {stretched} to stretch is not in the pattern")

    def after(index):
        return "+tstretch" if stretched is not None and index > stretched else ""

    clock = ["0 0"]
    for index in range(len(cycles)):
        clock += [_edge(index + 0.5, after(index), 0, 1), _edge(index + 1, after(index + 0.5), 1, 0)]
    sources = [_source("CLK", clock)]

    # Launch cycle k's inputs thold after the rising edge of cycle k-1
    for pin, values in pin_levels(cycles).items():
        points = [f"0 {_level(values[0])}"]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                points.append(_edge(index - 0.5, after(index - 1) + "+thold", values[index - 1], values[index]))
        sources.append(_source(pin, points))
    header = [f"* {name} stimulus, generated by measure/pattern.py", f".param cycles={len(cycles)}"]
    if steady:
        header.append(f".param steady_from={steady[0]} steady_to={steady[1]}")
    return "\n".join(header + sources) + "\n"


def window_pwl_text(cycles, name):
    """ngspice PWL sources whose inputs hold cycle k's value only from tsetup before its rising edge to thold
    after it, and the complement outside; timed by the deck's per, tedge, tsetup, thold and thigh.

    CLK rises at (k + 0.5) per and falls thigh later (the deck's high phase, per/2 for a half-cycle clock),
    so the bench can shorten either phase. Where the complement after one window is the value of the next,
    the input returns to the other level halfway between the two rising edges (the falling edge of a
    half-cycle clock), so every input changes at every window's start and end.
    """
    check(cycles)
    clock = ["0 0"]
    for index in range(len(cycles)):
        clock += [_edge(index + 0.5, "", 0, 1), _edge(index + 0.5, "+thigh", 1, 0)]
    sources = [_source("CLK", clock)]
    for pin, values in pin_levels(cycles).items():
        now = 1 - values[0]
        points = [f"0 {_level(now)}"]
        for index, value in enumerate(values):
            if index and now == value:
                points.append(_edge(index, "", now, 1 - value))
                now = 1 - value
            points.append(_edge(index + 0.5, "-tsetup", now, value))
            points.append(_edge(index + 0.5, "+thold", value, 1 - value))
            now = 1 - value
        sources.append(_source(pin, points))
    header = [f"* {name} stimulus, generated by measure/pattern.py", f".param cycles={len(cycles)}"]
    return "\n".join(header + sources) + "\n"


def expect_text(cycles, name, steady=None, start=None):
    lines = [f"# measure/pattern.py {name}", f"# cycles {len(cycles)}"]
    if steady:
        lines.append(f"# steady {steady[0]} {steady[1]}")
    lines += [f"{index} {address} 0x{word:04X}" for index, address, word in expected_reads(cycles, start)]
    return "\n".join(lines) + "\n"


def read_expect(path):
    """The reads of an .expect file as [(cycle, address, word)], plus its header fields {key: [numbers]}."""
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"{path}: no such file")
    reads, header = [], {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        try:
            if not words:
                continue
            if words[0] == "#":
                if len(words) > 1 and words[1] in ("cycles", "steady"):
                    header[words[1]] = [int(word) for word in words[2:]]
                continue
            if len(words) != 3:
                raise ValueError
            cycle, address, word = int(words[0]), int(words[1]), int(words[2], 16)
        except ValueError:
            raise PatternError(f"{path}:{number}: garbled line: {line.strip()[:60]}") from None
        if not (0 <= address < WORDS and 0 <= word < 1 << BITS and cycle >= 0):
            raise PatternError(f"{path}:{number}: out of range: {line.strip()}")
        if reads and cycle <= reads[-1][0]:
            raise PatternError(f"{path}:{number}: cycles out of order")
        reads.append((cycle, address, word))
    if not reads:
        raise PatternError(f"{path}: no reads")
    return reads, header


def write(name, folder, start=None):
    cycles = PATTERNS[name]()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steady = idd_steady() if name == "macro_idd" else None
    if name in WINDOWED:
        text = window_pwl_text(cycles, name)
    else:
        text = pwl_text(cycles, name, steady, STRETCHED.get(name))
    (folder / f"{name}.pwl").write_text(text)
    (folder / f"{name}.expect").write_text(expect_text(cycles, name, steady, start))
    print(f"pattern: wrote {name}.pwl and {name}.expect in {folder}", file=sys.stderr)
    print(f"cycles = {len(cycles)}")
    print(f"reads = {len(expected_reads(cycles, start))}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write NAME.pwl and NAME.expect for a whole-macro bench.")
    parser.add_argument("name", choices=sorted(PATTERNS))
    parser.add_argument("--out-dir", required=True)
    args = parser.parse_args(argv)
    try:
        write(args.name, args.out_dir)
    except (PatternError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
