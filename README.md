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

The datasheet for users of the macro, its model and its self-test is `doc/datasheet.md`.

Every figure below comes from a run named in its row:

- **Run C**: `signoff run -j 7 signoff/sram16x16.toml` of commit 79dc1b0, whose cells, benches and
  limits are those of this release, 2026-12-24 (93 min wall, 445 CPU minutes, verdict SIGNOFF OPEN).
- **Run E**: `signoff run signoff/array.toml` of the same commit, 2026-12-24 (SIGNOFF PASS: DRC clean in
  the kit's deck, LVS match, extraction capacitance only, array_leakage met, the planted layout fault
  caught).
- **Run D**: `.ci/run` in a fresh clone of commit 5ec201d (the same cells and benches), empty HOME,
  8 cores, 2026-12-24: green in 79 min 7 s; its figures equal run C's.
- **Run F**: `.ci/run` in a fresh clone of commit 94620b7 (the same cells and decks, with the model,
  the self-test and its flow), empty HOME, 8 cores, 2026-12-24: green in 87 min 0 s and 469 CPU minutes (the first 35 minutes beside four datasheet runs): sign-off of the array PASS, of the macro OPEN with every failing item pending; spec rows 66 min, the four planted faults 20 min, all caught. Every figure that run C
  also has is equal in run F; the model, self-test and flow rows are run F's.
- **Run G**: the same `.ci/run` in a fresh clone of commit 50689fa (run F's code with the datasheet and
  these documents), empty HOME, 8 cores, 2026-12-25: green in 82 min 21 s and 477 CPU minutes, the same
  verdicts and faults caught. Of the later commits one changes code: `tb/bist_reset.py` shares
  `tb/bist_sim.py`'s way of running Icarus (checked by the unit tests and both Icarus benches in a fresh
  clone, not by a whole CI run); the others change documents only.
- **Crossings**: `make crossings`, 2026-12-24, table in `doc/crossings.md`.
- **Sweeps**: `make datasheet-runs`, 2026-12-24, recorded in `doc/data/` and drawn in the datasheet
  (`doc/datasheet.md`).

"Transistors, extracted array" is the whole macro in ngspice, every block as `sg13_lv` PSP devices, with
the array as Magic extracts it from `build/layout/array.gds` (devices and wiring capacitance); `ctrl`,
`rowdec`, `wdrv` and `sense` are still their hand-written netlists (`ctrl` with stated wire loads), and the pins
are driven and loaded by kit standard cells. "Schematic" is a hand-written netlist alone.

| row | limit | figure | from | run |
|---|---|---|---|---|
| rw_typical: wrong bits, checkerboard and inverse, tt 1.2 V 27 C 100 MHz | 0 | 0 (met) | transistors, extracted array | C |
| rw_words: 16 distinct words and columns, tt 100 MHz | 0 | 0 (met) | transistors, extracted array | C |
| rw_corners: every corner at its own supply, 100 MHz | 0 | 0 at tt, ss, ff, sf and fs (met) | transistors, extracted array | C |
| rw_085v: 0.85 V 20 MHz, every corner, -40 and 85 C | 0 | 0 in nine of ten runs; fs -40 C not measured: the transient stops at 952 ns (open, `signoff/pending`; a deck with reltol 5e-4 added gave 0 there, see the design notes) | transistors, extracted array | C |
| rw_075v (stretch): 0.75 V 10 MHz | 0 | 0 at tt, ff, fs; 208 at sf; ss stops at 2.27 us (unmet) | transistors, extracted array | C |
| access_ss: read access, ss 1.08 V, -40 and 85 C | 4 ns | 1.362 ns at -40 C, 1.362 ns at 85 C (met) | transistors, extracted array | C |
| access_ss_3ns (stretch) | 3 ns | 1.362 ns (met) | transistors, extracted array | C |
| read-side SNM, mean - 4 sigma, 0.85 V, worst of ten points | 30 mV | 78.0 mV at ff 85 C (met) | schematic bitcell, 200 samples a point | C |
| write margin, mean - 4 sigma, 0.85 V, worst of ten points | 50 mV | 113.9 mV at sf -40 C (met) | schematic bitcell, 200 samples a point | C |
| array_leakage: per bit, ff 1.32 V 85 C | 2 nA | 1.669 nA (met) | extracted array | C, E |
| idd_100mhz: tt 1.2 V 27 C, alternating W/R | 200 uA | 110.8 uA (met) | transistors, extracted array | C |
| setup_hold_slow: inputs valid only over the stated setup and hold, ss 0.85 V -40 C 20 MHz | 0 | 0 (met) | transistors, extracted array | C |
| setup_hold_fast: same, ff 1.32 V 85 C 100 MHz | 0 | 0 (met) | transistors, extracted array | C |
| setup_pins_slow / hold_pins_slow: the window the bench gives at the pins | 0.30 / 0.50 ns | 0.292 / 0.480 ns (met) | transistors, extracted array | C |
| setup_pins_fast / hold_pins_fast | 0.30 / 0.50 ns | 0.287 / 0.475 ns (met) | transistors, extracted array | C |
| keeper: a read of 0s with a 15 us high phase, neighbours storing 1, 1.32 V 85 C | 0 | 0 at ff and fs (met); BL_rw droops 2.7 mV (ff) and 1.5 mV (fs) | transistors, extracted array | C |
| model_access: model read access against a whole-macro transient at the same corner | 15 % | 2.96 % tt, 2.75 % ss, 2.06 % ff, 2.31 % sf, 2.27 % fs (met) | model, against transistors with the extracted array | F |
| bist_bench: failed checks of the March C- bench on the model, nine cases with planted memory faults | 0 | 0 (met) | logic | F |
| bist_reset: outputs unknown after reset in Icarus | 0 | 0 (met) | logic | F |
| flow_route: route violations in the stock OpenROAD flow, 100 MHz | 0 | 0 (met) | logic | F |
| flow_setup_slow / flow_setup_fast: setup slack, 5 % derate | 0 ns | 4.817 / 5.523 ns (met) | logic | F |
| flow_hold_slow / flow_hold_fast: hold slack, 5 % derate | 0 ns | 0.346 / 0.147 ns (met) | logic | F |

The far-end write wordline is below 0.3 V before PCH_B falls in every `macro_rw` run that finished: the
least gap is 0.79 ns (ff, 1.32 V, 100 MHz) and 1.85 ns at 0.85 V (`wl_pch_gap_ns`, run C). The
margin goals per point (mean minus four sigma of 200 fixed-seed samples, run C):

| point | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 | sf -40 | sf 85 | fs -40 | fs 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| read-side SNM, mean - 4 sigma (mV) | 132.8 | 106.7 | 147.9 | 132.1 | 112.0 | 78.0 | 155.9 | 131.3 | 112.1 | 82.9 |
| write margin, mean - 4 sigma (mV) | 153.1 | 221.2 | 118.5 | 181.0 | 190.3 | 256.4 | 113.9 | 176.6 | 194.0 | 263.7 |

Each block's short bench also ran once at the specification's crossings (ss -40 C, ff 85 C, sf -40 C and
fs 85 C at 0.85 V, and ff 85 C at 1.32 V): the column (cell, precharge, write driver, sense with a 15 us
read against 15 leaking neighbours), `ctrl` with `rowdec` driving the extracted array, the array's
leakage and one nominal bitcell's margins. All pass; the table is `doc/crossings.md`.

Unmet and unbuilt items, each with its reason, stand in `signoff/pending`, which CI prints. The design
notes (`doc/design-notes.md`) keep each failure met and its fix; `doc/design_review.rst` is the review
table with the state of each finding.

## Layout

![bitcell](doc/img/hdcell.png) ![array](doc/img/array.png)

`layout/hdcell.tcl` paints the cell in Magic under the kit's ordinary logic rules: 3.90 x 1.44 um =
5.62 um2 against the plan's budget of 8 um2. `layout/array.tcl` mirrors and tiles it into the 16 x 16
array with three tap rows and the precharge row (`layout/hdtap.tcl`, `layout/precharge.tcl`): the core is
62.40 x 29.26 um = 1,826 um2 (signoff's `array.area_um2`, the drawn bounding box with the VSS bus on the left, is 1,910.9 um2, run E). The
bitlines run vertically in Metal2, the wordlines horizontally in Metal3, VDD in Metal2 and VSS in Metal3;
the cell file says why. Every n+ point outside a well is within 6.3 um of a substrate tie (run D; LU.b allows
20 um), measured by `layout/check_rules.py` (`make rules`), which also measures the wide-line spacing
rules that the kit's deck misses in two cases (design notes).

Extracted wiring capacitance a line (run C's netlist), against the schematic estimates of the first cut:

| line | estimate | extracted |
|---|---|---|
| BL_rw | 7.04 fF | 6.23 to 6.36 fF |
| BL_w | 7.04 fF | 6.65 to 6.66 fF |
| WL_rw | 8.32 fF | 24.50 to 24.52 fF |
| WL_w | 8.32 fF | 23.86 to 24.04 fF |

The wordlines carry three times their estimate (a 62.4 um row at minimum Metal3 pitch beside its pair
and the VSS rail); the replica row in `ctrl` now loads its wordline with 24.5 fF, and the read access at
ss, 1.08 V rose from 1.24 ns (the first cut's schematic array with estimated wires) to 1.36 ns.

### Simulation cost

CPU seconds of ngspice's transient (its own `rusage`, run C, 7 runs sharing 8 cores, so about 20 ms a
Newton iteration for the macro's 10,139 equations; a machine to itself is faster):

| bench | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `macro_rw`, own supply, 100 MHz (66 cycles) | 1,315 | 1,390 | 1,257 | 1,338 | 1,327 |
| `macro_rw`, 0.85 V, 20 MHz, -40 C | 1,333 | 1,645 | 1,472 | 1,553 | 479 (stops) |
| `macro_rw`, 0.85 V, 20 MHz, 85 C | 1,303 | 1,547 | 1,444 | 1,448 | 1,459 |
| `macro_rw`, 0.75 V, 10 MHz | 1,225 | 515 (stops) | 1,134 | 1,186 | 1,252 |
| `macro_words`, 1.2 V, 100 MHz (34 cycles) | 608 | | | | |
| `macro_idd`, 1.2 V, 100 MHz (11 cycles) | 205 | | | | |
| `macro_access`, 1.08 V, -40 / 85 C (6 cycles) | | 116 / 114 | | | |
| `macro_window` (7 cycles) | | 174 (-40 C, 0.85 V) | 163 (85 C, 1.32 V) | | |
| `macro_keeper`, 1.32 V, 85 C (3 cycles, one 15 us high phase) | | | 63 | | 67 |
| `cell_margins`, one sample (2,000 in all) | about 0.2 | | | | |
| `model_check`, own supply and temperature (its ngspice and Icarus processes, run F) | 217 | 229 | 219 | 223 | 236 |
| `bist_sim`, `bist_reset` (Icarus) and `bist_flow` (OpenROAD, two threads, about 80 s wall) | seconds; the flow 79 s on two threads, so at most 2.6 CPU min | | | | |

The four planted faults of the macro rerun `rw_typical`, `rw_words`, `idd_100mhz` and `bist_bench` once
each. Run F, the whole of CI in a fresh clone on 8 cores, took 87 minutes and 469 CPU minutes, so a
2-core machine needs at least 235 minutes: CI does not fit two cores, and `ci_time` stands in
`signoff/pending` with the levers measured (design notes). It was not timed on two cores. (Run C, the
sign-off alone, took 93 minutes on 7 jobs and 445 CPU minutes; run D, the whole CI before the model and
the self-test, 79 min 7 s and 439 CPU minutes.)

## Use

You need ngspice 45, Magic, KLayout's Python module, Python 3 with numpy and pytest, GNU make and the IHP
SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on this
machine: it runs the benches at every corner and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes and reads the checkerboard and its inverse in all 16 words at the typical corner (1.2 V, 27 C, 100 MHz) and prints `errors` and `wl_pch_gap_ns` |
| `make test` | the unit tests, the layout rule script on the drawn array, then `signoff run` on each configuration in `signoff/`, then the pending list; CI runs exactly this |
| `make layout` | draws the cells and tiles the array: `build/layout/array.gds` |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn array |
| `make layout-png` | redraws `doc/img/hdcell.png` and `doc/img/array.png` |
| `make crossings` | each block's short bench at the five crossings, two runs at a time (about 20 minutes; not part of `make test`), writing `doc/crossings.md` |
| `make netlists` | rewrites the typed-out netlists, stimulus and start states from their generators |
| `make model` | `model_check` at the typical corner: the block runs, the margin sweep, the model in Icarus and the whole-macro access transient (about 4 CPU minutes) |
| `make bist` | the March C- self-test's bench on the model and its reset test, in Icarus |
| `make flow` | the self-test through the kit's stock OpenROAD flow, with its slacks at the slow and fast corners (about 1.5 minutes on two threads) |
| `make datasheet-runs` | the datasheet's runs: `shmoo` (15 `macro_rw` runs at sf over supply and temperature, about 19 CPU minutes each), `access-sweep` (30 `macro_access` runs), `model-runs` (`model_check` at the five corners) and `butterfly`; results in `doc/data/`, failures too |
| `make plots` | draws `doc/img/{butterfly,shmoo,access,margins}.png` from those runs |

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

A, D and WE must be stable from 0.30 ns before CLK rises (setup) to 0.50 ns after it (hold), at the
pins, over the whole operating range. `macro_window` holds the inputs valid only over that window, with
their complement outside it, at ss, -40 C, 0.85 V and at ff, 85 C, 1.32 V, and reads back both the word
addressed and the word addressed before (rows setup_hold_slow and setup_hold_fast, 0 wrong bits, run C).
All other macro benches launch A, D and WE at the stated hold, 0.50 ns after each rising edge.

| timing (from CLK at the pin, 50 %) | ss -40 C 0.85 V | ss 1.08 V | ff 85 C 1.32 V |
|---|---|---|---|
| setup of A, D, WE before CLK rises (stated) | 0.30 ns | 0.30 ns | 0.30 ns |
| hold of A, D, WE after CLK rises (stated) | 0.50 ns | 0.50 ns | 0.50 ns |
| CLK to WLEN (`ctrl` with `rowdec`, crossings) | 0.70 ns | | 0.14 ns |
| read access, last Q crossing (run C) | | 1.36 ns (-40 and 85 C) | |

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `hdcell`, `precharge`, `wdrv`, `sense` (hand-written); `rowdec` and `ctrl` (typed out by `cells/gen_rowdec.py` and `cells/gen_ctrl.py`, whose sizes and comments are hand-written); `array` and `sram16x16` (typed out by `cells/gen_netlists.py`) |
| `layout/` | Magic scripts of the bitcell, tap and precharge cells and the tiling script; the rule script `check_rules.py`; `pictures.py` for the PNGs |
| `benches/` | ngspice decks, one a bench; `macro_pins.inc` holds the drivers and loads they share; `*.pwl`, `*.expect` and `*.ic` are written by `benches/gen_stimulus.py`; `blocks/` holds the block benches and `crossings.py` runs them |
| `measure/` | stimulus patterns, start states, read-back error count, access time, setup and hold window, keeper droop, control-block check, bitcell margins |
| `tests/` | pytest of `measure/`, the layout rule script, the crossings table and the generated files; `faults/` holds the planted faults |
| `signoff/` | the configurations (`sram16x16.toml`, `array.toml`), the locked limits and `pending` |
| `model/` | the real-number model `sram16x16_model.sv`, its check `model_check.py` with the decks it fills in (`decks/`), its Icarus bench, and `params_tt.txt` (written by `model_check` at tt) |
| `rtl/` | the March C- self-test, `bist_marchcm.sv` |
| `tb/` | the self-test's bench on the model with planted memory faults (`bist_sim.py`) and its reset test (`bist_reset.py`) |
| `flow/` | the self-test's run through the kit's stock OpenROAD flow (`bist_flow.sh`, its settings, SDC and report reader) |
| `doc/` | the datasheet, design notes, the design review table, the crossings table, the datasheet's recorded sweeps (`data/`) and the plots (`img/`) |
