# customasymsram

customasymsram is a 16-word by 16-bit synchronous SRAM macro in IHP SG13G2, built from `sg13_lv`
transistors only, for the always-on data memory of a battery-powered microcontroller. It runs from one
supply of 0.85 to 1.32 V over -40 to 85 C with no trim. Its cell is the half-differential 6T: it writes
differentially through two wordlines and reads single-ended through the read-and-write pass gate alone,
so the read side (wide pull-down, long pass gate) and the write side (minimum pull-down, long pull-up)
are sized apart.

```
            CLK WE A[3:0] D[15:0]
             |   |    |      |
        +----v---v----v------v-----+   PCH_B, WLEN, WEN, OLE
        | ctrl: clock buffer, input |-------------------------------+
        | latches, phase generator, |                               |
        | replica row               |                               |
        +----+---------------+------+                               |
             | AL[3:0]       | DL[15:0]                             |
        +----v--------+   +--v-----------------------------------+  |
        | rowdec:     |   | array                                 |  |
        | 2+2 predec, |==>|  precharge row (BL_rw, BL_w a column) <-+
        | WL_rw and   |   |  16 rows x 16 columns of hdcell       |
        | WL_w a row  |   |                                       |
        +-------------+   +--+-------------------------------+----+
                             | BL_rw, BL_w x16               | BL_rw x16
                          +--v----------+              +-----v---------------+
                          | wdrv x16    |              | sense x16: skewed   |
                          | tri-state   |              | inverter, keeper,   |
                          | drivers     |              | latch, Q buffer     |--> Q[15:0]
                          +-------------+              +---------------------+
```

## Results

Every figure below comes from the sign-off run named in its row. "Schematic" is the hand-written
netlist with estimated wire loads (the array is not drawn yet); "transistors" is the whole macro in
ngspice, every block as `sg13_lv` devices, driven and loaded by kit standard cells.

Run A is the CI run of commit 1130647 (`.ci/run` in a fresh clone, `signoff run signoff/sram16x16.toml`,
2026-12-24); run B is `signoff sim signoff/sram16x16.toml macro_idd --corner tt` after the idd deck was
mended. Every figure is from ngspice with the kit's PSP models.

| row | limit | figure | from | run |
|---|---|---|---|---|
| rw_typical: wrong bits, checkerboard and inverse, tt 1.2 V 27 C 100 MHz | 0 | 0 (met) | transistors | A |
| rw_words: wrong bits, 16 distinct words and columns, tt 100 MHz | 0 | 0 (met) | transistors | A |
| rw_corners: same, every corner at 100 MHz | 0 | 0 at tt, ff, fs; ss and sf not measured (open) | transistors | A |
| rw_085v: same, 0.85 V 20 MHz, -40 and 85 C | 0 | 0 at ss -40 C, ff -40/85 C, tt/sf/fs 85 C; tt/sf/fs -40 C and ss 85 C not measured (open) | transistors | A |
| rw_075v (stretch): 0.75 V 10 MHz | 0 | 0 at tt, ff, fs; ss and sf not measured | transistors | A |
| access_ss: read access, ss 1.08 V, -40 and 85 C | 4 ns | 1.240 ns (met; 1.210 ns at 85 C) | transistors (schematic array) | A |
| access_ss_3ns (stretch) | 3 ns | 1.240 ns (met) | transistors (schematic array) | A |
| read-side SNM, mean minus 4 sigma, 0.85 V, worst of ten points | 30 mV | 78.0 mV at ff 85 C (met) | schematic, 200 samples a point | A |
| write margin, mean minus 4 sigma, 0.85 V, worst of ten points | 50 mV | 113.9 mV at sf -40 C (met) | schematic, 200 samples a point | A |
| array_leakage: per bit, ff 1.32 V 85 C | 2 nA | 1.678 nA (met) | schematic | A |
| idd_100mhz: tt 1.2 V 27 C, alternating W/R | 200 uA | 97.3 uA (met) | transistors | B |
| model_access | 15 % | model not built (open) | model | - |
| bist_bench, bist_reset, flow_* | 0 / 0 ns | self-test not built (open) | logic | - |

The far-end write wordline is below 0.3 V before PCH_B falls in every `macro_rw` run that finished:
the least gap is 0.61 ns (ff, 100 MHz) and 3.0 ns at ss, -40 C, 0.85 V (`wl_pch_gap_ns`, run A). The
mean and sigma of each margin point are in `build/signoff/sram16x16/spec/table.md` after a run; the
read-side SNM and write margin goals per point are:

| point | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 | sf -40 | sf 85 | fs -40 | fs 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| read-side SNM, mean - 4 sigma (mV) | 132.8 | 106.7 | 147.9 | 132.1 | 112.0 | 78.0 | 155.9 | 131.3 | 112.1 | 82.9 |
| write margin, mean - 4 sigma (mV) | 153.1 | 221.2 | 118.5 | 181.0 | 190.3 | 256.4 | 113.9 | 176.6 | 194.0 | 263.7 |

Unmet and unbuilt items, each with its reason, stand in `signoff/pending`, which CI prints.

### Simulation cost

One `macro_rw` run at ss, -40 C, 0.85 V, 20 MHz (66 cycles, about 2,800 PSP devices) took 18 min 46 s
on one core with the Sparse solver and Gear integration (`signoff sim`, 6,340 time points); with KLU the
same deck's cost is set by device evaluation, about 26 ms a Newton iteration. Run A took about 81
minutes on 8 cores (spec rows 62 min, the two planted faults 18 min), above the 30-minute aim; on a
2-core machine it would not fit the 120-minute limit, which stays open in `signoff/pending`.

## Use

You need ngspice 45, Python 3 with numpy and pytest, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`.
The project also needs `signoff`, the sign-off command installed on this machine: it runs the benches at
every corner and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes and reads the checkerboard and its inverse in all 16 words at the typical corner (1.2 V, 27 C, 100 MHz) and prints `errors` and `wl_pch_gap_ns` |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/`, then the pending list; CI runs exactly this |
| `make netlists` | rewrites the typed-out netlists, stimulus and start states from their generators |

## Pins and cycle

| pin | direction | function |
|---|---|---|
| CLK | in | clock; the low phase precharges, the high phase reads or writes |
| WE | in | 1 writes D to address A, 0 reads address A to Q |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| VDD, VSS | supply | 0.85 to 1.32 V |

A, D and WE are captured when CLK rises. While CLK is low the bitlines are precharged and the input
latches are transparent. When CLK rises, PCH_B rises and closes the latches, then WLEN raises the
addressed row's read-write wordline (and, in a write, its write wordline and the write drivers). A read
discharges BL_rw when the cell stores 1, and Q follows through the output latch. When CLK falls, WLEN
drops the wordlines at once; a replica row follows them down, and only when its far end is below Vtn do
WEN and OLE fall, then PCH_B, which starts the precharge and reopens the input latches. So no input
change reaches the array while a wordline is up.

| timing (from CLK at the pin, 50 %) | ss -40 C 0.85 V | ss -40 C 1.08 V | tt 27 C 1.2 V | ff 85 C 1.32 V |
|---|---|---|---|---|
| setup of A before CLK rises | 0.24 ns | | | |
| hold of A, D, WE after CLK rises (latches closed) | 0.50 ns | | | 0.11 ns |
| CLK to WLEN | 0.65 ns | 0.28 ns | 0.18 ns | 0.13 ns |
| read access, last Q crossing | | 1.24 ns (run A) | | |

Setup and hold come from a block bench of `ctrl` with `rowdec` (stand-in loads on PCH_B, WEN, OLE and
DL); at 0.75 V, ss, -40 C the latches close 0.94 ns after the edge. The benches launch A, D and WE
0.2 ns after each rising edge. That is shorter than the 0.50 ns closing time at ss, -40 C, 0.85 V, yet
the rows read back correctly there, because the inputs still pass the kit buffers and the latches'
input stage (the functional hold there is -0.14 ns). No bench yet runs the inputs at both limits.

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `hdcell`, `precharge`, `wdrv`, `sense` (hand-written); `rowdec` and `ctrl` (typed out by `cells/gen_rowdec.py` and `cells/gen_ctrl.py`, whose sizes and comments are hand-written); `array` and `sram16x16` (typed out by `cells/gen_netlists.py`) |
| `benches/` | ngspice decks, one a bench; `macro_pins.inc` holds the drivers and loads they share; `*.pwl`, `*.expect` and `*.ic` are written by `benches/gen_stimulus.py` |
| `measure/` | stimulus patterns, start states, read-back error count, access time, bitcell margins |
| `tests/` | pytest of `measure/` and of the generated files; `faults/` holds the planted faults |
| `signoff/` | the configuration, the locked limits and `pending` |
| `docs/` | design notes and the review table; `doc/design_review.rst` is the design review |
