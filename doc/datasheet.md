# sram16x16 — 16-word x 16-bit SRAM macro, IHP SG13G2 — datasheet

sram16x16 (project customasymsram) is a synchronous 16-word by 16-bit static memory for the always-on data
memory of a battery-powered microcontroller. It is built from `sg13_lv` transistors alone, runs from one supply
of 0.85 to 1.32 V over -40 to 85 C, and needs no trim. Its bitcell is the half-differential 6T: it writes
differentially through two wordlines (WL_rw and WL_w) and reads single-ended through the read-and-write pass
gate alone, so its read side (wide pull-down, long pass gate) and its write side (minimum pull-down, long
pull-up) are sized apart. A real-number SystemVerilog model and a March C- self-test in synthesisable
SystemVerilog come with it.

Every figure in this sheet names its source and its run:

- **transistors, extracted**: the whole macro in ngspice 45, every block as `sg13_lv` PSP devices, the drawn
  array as Magic extracts it (devices and wiring capacitance), the other blocks as their hand-written
  netlists (`ctrl` with stated wire loads), pins driven and loaded by kit standard cells; from run N on, the
  drawn write driver, sense stage and row slice are extracted too, and `ctrl` and the predecoder stay
  hand-written (the wires between the blocks are not drawn yet);
- **schematic**: a hand-written netlist alone (the bitcell's margins, the blocks that the model's
  characterisation simulates);
- **model**: `model/sram16x16_model.sv` with parameters that `model_check` measured at the same corner;
- **logic**: the self-test in Icarus and through the kit's stock OpenROAD flow.

- **Run R**: `.ci/run` in a fresh clone of commit f35a8ce (the functional benches `macro_rw` and
  `macro_words` at reltol 1.5e-3), 2026-12-27: the same verdicts as run O, `sram16x16.toml` SIGNOFF PASS with
  goals 23 of 23 and planted faults 4 of 4, and every figure that the README's results table gives for
  run O; the figures below marked run O stand for both runs.
- **Run O**: `.ci/run` in a fresh clone of commit e778135 (the decks' charge tolerance chgtol 3e-15
  instead of 1e-15; the output latch's planted fault drawn into the sense stage's layout), 2026-12-26:
  `array.toml`, `wdrv.toml` and `sense.toml` SIGNOFF PASS, `rowslice.toml` SIGNOFF OPEN (its rise row, Open
  items); `sram16x16.toml` SIGNOFF PASS: every specification row met, goals 23 of 23, planted faults 4 of 4
  caught (README). Every figure below marked run O comes from it.
- **Run P**: `flow/bist_flow.sh` on commit a7ad6d3 (the self-test's constraints time A, D and WE against
  the macro's setup of 2.0 ns and hold of 0.05 ns), 2026-12-27: the self-test's flow figures.
- **Run N**: `.ci/run` in a fresh clone of commit f03165b (the write driver, sense stage and row slice drawn
  and extracted in every macro row), 2026-12-26: `array.toml`, `wdrv.toml` and `sense.toml` SIGNOFF PASS,
  `rowslice.toml` SIGNOFF OPEN (its rise row, Open items); `sram16x16.toml` SIGNOFF FAIL only on two planted
  faults that patched the schematics of blocks now simulated as extracted: every specification row met,
  goals 23 of 23 (README).
- **Run F2**: the planted faults again, on the commit after f03165b, with the write driver's fault drawn
  into its layout (README).
- **Run M**: `.ci/run` in a fresh clone of commit a62fa4c (the input chains with two-finger NMOS, the hold
  rows), 2026-12-26: `array.toml` SIGNOFF PASS; `sram16x16.toml` SIGNOFF FAIL, because seven `macro_rw`
  runs hit their 60-minute time-out while design runs shared the cores and `model_check` at ss stopped on
  its standby-current check (fixed since, run M3); every other row met, goals 23 of 23, planted faults 4 of
  4 caught (README).
- **Runs M2**: the seven timed-out `macro_rw` points by `signoff sim` in the same clone, 2026-12-26.
- **Run M3**: `model_check` at ss by `signoff sim` on commit 97b1f20, 2026-12-26.
- **Runs H**: design runs of the hold bench (200 samples a point) on the circuits of commit 638b474.
- **Runs V**: `signoff sim` of each row's bench at each point the row names, on commit 825f751 (the
  periphery with the rebuilt fall sequence and the first input chains), in `/tmp` folders, up to nine runs
  on the 8 cores, 2026-12-26.
- **Run K**: `.ci/run` on commit 8de3aef, 2026-12-25 (the whole of CI: unit tests, the layout rule script,
  `signoff run` of both configurations, SIGNOFF PASS): the periphery before the fall-sequence rebuild.
- **Sweeps**: `make fmax` (68 runs), `make access-sweep` (30 runs) and `make model-runs` (5 runs),
  2026-12-26, on commit 51553b0 (the slices drawn, the decks' chgtol 3e-15), four runs at a time;
  `make phases`, 2026-12-26, on commit 59f041c (39 runs, the slices drawn, chgtol 1e-15). `make shmoo` and
  `make butterfly`, 2026-12-25, on commits b3b8730 to a81a908, **the periphery before the fall-sequence
  rebuild and the decks before the shared options line**, not run again on this macro (`signoff/pending`,
  `sweeps_rerun`); the butterfly is the bitcell's alone and does not move. Each point is one `signoff sim` run recorded in `doc/data/` with its
  folder and the commit checked out when it started; `+changes` marks uncommitted files then. Up to eight
  runs shared the 8 cores, so their CPU minutes are about 1.7 times those of a run alone.
- **Crossings**: `make crossings`, 2026-12-25, on commit a81a908 (`doc/crossings.md`), the periphery before
  the fall-sequence rebuild; not run again.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; the low phase precharges the bitlines, the high phase reads or writes |
| WE | in | 1 writes D to word A; 0 reads word A to Q |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data; holds the last word read until the next read |
| VDD, VSS | supply | 0.85 to 1.32 V |

Drive the inputs from standard-cell outputs. The benches drive every pin with `sg13g2_buf_4` and give each
input 10 fF of wire. The CLK pin drives 11.6 um of gate in `ctrl` (the clock inverter, the latch-clock NOR
and the wordline-enable gate) and its 2 fF wire estimate; each of A, D and WE drives 1.44 um, the first stage
of its delay chain. So the clock reaches its pin a little later than the inputs reach theirs, and the pin rows
measure the window at the pins. Each Q drives one standard-cell input and about 10 fF of wire (the benches' load).

## Cycle

```
                   rising edge: capture               falling edge
                   v                                  v
CLK      __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾
A,D,WE   xxx=====valid=====xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx===
            |<--setup--->||<- hold
PCH_B    __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
WL_rw    ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________
Q        ==== last word read ====X========= word read, held ================
                   |<-t_access->|
```
x: don't care. PCH_B high is the end of the precharge; it falls again once the wordlines are down.

A, D and WE are captured when CLK rises. Each input reaches its latch through a short delay that lags the
latch's close at every corner, so an input may change as soon as 0.05 ns after the edge (a kit flip-flop's
fastest clock-to-output is about 0.09 ns), and must therefore arrive earlier before it. While CLK is low the
bitlines are precharged and the input latches are transparent. When CLK rises the latches close and the
addressed row's read-write wordline rises (and, in a write, its write wordline and the write drivers). A
read discharges BL_rw where the cell stores 1, and Q follows through the output latch, which holds it after
the cycle. When CLK falls the wordlines fall at once; a replica row falls more slowly than every one of
them, and when an ordinary inverter sees it fall, every real wordline is already below the pass gates'
threshold: then the write drivers and the output latch close and the input latches reopen, and the
precharge starts once the drivers are off. A write and a read each take one cycle; a read's Q is valid t_access after the rising edge and may be
sampled at the next rising edge.

## Operating conditions

| quantity | min | max | unit |
|---|---|---|---|
| VDD | 0.85 | 1.32 | V |
| temperature | -40 | 85 | C |
| clock, VDD from 1.08 V | | 100 | MHz |
| clock, VDD from 0.85 V | | 20 | MHz |

The clocks are those at which the checkerboard rows ran (100 MHz at each corner's own supply of 1.08 to
1.32 V, 20 MHz at 0.85 V), with a half-cycle high phase. The low phase must hold the fall sequence (the
wordlines down; then WEN and OLE down and the input latches open; then PCH_B down) and then the inputs' way
through the reopened latches to the decoder. At ss, -40 C, 0.85 V the fall sequence takes 1.96 ns in the
whole macro (row fall_sequence, at most 2.0 ns), and the window bench at 50 MHz there reads back with 0 wrong
bits (row setup_hold_50mhz). The sheet still rates 0.85 V at 20 MHz, the clock at which the checkerboard
ran at every corner; the highest clocks below are the window bench's, not ratings. 0.75 V at 10 MHz is a
stretch condition: the checkerboard passes there at every corner, but it is outside the range this sheet
guarantees.

Minimum clock phases, each at ss, -40 C (the slowest point: the highest clock at 0.85 V is lowest there,
Curves), at the supply's rated clock with the other phase long: the shortest phase at which the seven-cycle
window bench (two writes and four reads, inputs valid only over the stated setup and hold) still reads back
with 0 wrong bits, bisected on a 0.1 ns grid (`make phases`, 39 runs in `build/sweeps/phases`, 2026-12-26,
on commit 59f041c, the slices drawn and extracted; `+changes` in the table marks runs started while
document files were uncommitted, the circuits and benches being those of 59f041c; doc/data/phases.csv):

| supply | clock | t_CH,min | fails at | t_CL,min | fails at |
|---|---|---|---|---|---|
| 0.85 V | 20 MHz | 4.8 ns (4.6 and 4.7 ns not run: the search's run count ended first) | 4.5 ns | 2.6 ns | 2.5 ns |
| 1.08 V | 100 MHz | 1.9 ns | 1.8 ns | 1.1 ns | 1.0 ns |
| 1.32 V | 100 MHz | 1.1 ns | 1.0 ns | 0.6 ns | 0.4 ns (0.5 ns: no result) |

Before the slices were drawn (commit 638b474, 31 runs) they were 3.6 / 2.4 ns at 0.85 V, 1.5 / 1.0 ns at
1.08 V and 0.9 / 0.6 ns at 1.32 V: the extracted slices' wiring lengthens the read (t_CH) and the fall
sequence (t_CL).

The phases are those of the bench's clock source; at the CLK pin the high phase is 0.045 ns shorter at
0.85 V (0.015 ns at 1.08 V, 0.008 ns at 1.32 V). A high phase too short loses the writes (the reads return
the words from before them); a low phase too short reads extra 1s (3 to 31 wrong bits; not analysed). At
1.32 V the 0.5 ns low phase read back with 0 wrong bits but gave no figure: the bench's transient ends one
low phase after the last fall, and the last fall sequence (0.47 ns) ran past its end, so that point is not
counted. The bench's 2.0 ns setup lies partly in the high phase when the low phase is shorter than it: the
inputs must then be valid before CLK falls.

## Setup and hold

| supply | setup of A, D, WE before CLK rises | hold after CLK rises | the rows that hold them (run O) |
|---|---|---|---|
| 0.85 V | 2.0 ns | 0.05 ns | setup_hold_slow (ss, -40 C, 20 MHz) and setup_hold_50mhz (ss, -40 C, 50 MHz): 0 wrong bits; the bench's window at the pins 1.910 ns of setup and 0.027 ns of hold (at 20 and at 50 MHz) |
| 1.08 V | 2.0 ns | 0.05 ns | no window row at this supply; it lies between the two points above and below, and rw_corners at ss and sf (1.08 V, 100 MHz) and access_ss change the inputs 0.05 ns after each edge: 0 wrong bits |
| 1.32 V | 2.0 ns | 0.05 ns | setup_hold_fast (ff, 85 C, 100 MHz): 0 wrong bits; window at the pins 1.864 / 0.040 ns |
| 0.75 V (stretch) | 4.6 ns | 0.05 ns | setup_hold_low (sf, -40 C, 10 MHz): 0 wrong bits; window at the pins 4.586 / 0.023 ns |

Timing at the pins is from CLK's 50 % crossing. `macro_window` holds the inputs valid only over the stated
window, with their complement outside it, and reads back both the words addressed and the words a late latch
would have written. The pin rows hold the window that the bench gives at the pins to the stated setup and
to 0.05 ns of hold (setup_pins_*, hold_pins_*). Every other macro bench changes its inputs 0.05 ns
after each rising edge, so every checkerboard row also runs at the stated hold. The control block alone
passes at every crossing with the same 0.05 ns hold, sf, -40 C, 0.75 V included (`doc/crossings.md`, on the
periphery before the fall-sequence rebuild). Under mismatch, one input path (its pin driver, delay chain
and latch, with the shared latch-clock stages and the other 20 latches as their load) ran 200 fixed-seed
samples at each window point; its hold margin is the time from the close to the delayed input reaching the
latch, the least of a rising, a falling and a rising input (rows hold_mean_* and hold_sigma_*, goals
hold_4sigma_*_ns at least 0; `make hold-mismatch`):

| point | mean | sigma | mean - 4 sigma | run |
|---|---|---|---|---|
| ss, -40 C, 0.85 V, 20 MHz | 0.501 ns | 0.062 ns | 0.253 ns | O (0.502 / 0.254 ns in runs H, M and N) |
| ff, 85 C, 1.32 V, 100 MHz | 0.117 ns | 0.0036 ns | 0.103 ns | O, H, M, N |
| sf, -40 C, 0.75 V, 10 MHz | 0.519 ns | 0.081 ns | 0.193 ns | O (sigma 0.082 ns in runs H, M and N) |

The input chains' NMOS are two fingers since these runs' design step: with one finger, mean minus four
sigma was -0.089 ns at sf, -40 C, 0.75 V (design notes).

The setup is long because the same delay also holds the address back from the decoder: the row must be
decoded before the wordline enable rises. A shorter setup still reads and writes right for a while, but the
wordline rises late and the read access grows; the stated setup leaves it unchanged (design notes).

## Characteristics

Unless a row says otherwise: transistors, extracted array and slices (the array, the write drivers, the
sense stages and the row slices as Magic extracts them; `ctrl` and the predecoder hand-written), run O
(commit e778135). Limits are the specification's.

**Function** — the checkerboard and its inverse written to all 16 words and read back (wrong bits):

| condition | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| own supply and temperature (1.2 / 1.08 / 1.32 / 1.08 / 1.32 V), 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.85 V, 20 MHz, -40 C | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.85 V, 20 MHz, 85 C | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.75 V, 10 MHz, own temperature (stretch) | 0 | 0 | 0 | 0 | 0 | 0 |
| 16 distinct words, 1.2 V, 27 C, 100 MHz | 0 | | | | | 0 |

**Timing** — read access from CLK (50 %) to the last crossing of the slowest Q; the model's figure and its
error against the transistors come from `model_check`'s own whole-macro transients (the `macro_access`
pattern) at each corner:

| corner, supply, temperature | transistors, extracted | model | model error | limit |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 1.770 ns (1.762 ns with chgtol 1e-15, run N; 1.554 ns with the array alone drawn, run M) | 1.693 ns | 4.37 % | 4 ns (stretch 3 ns) |
| ss, 1.08 V, 85 C | 1.770 ns | | | 4 ns (stretch 3 ns) |
| tt, 1.20 V, 27 C | 1.082 ns | 1.035 ns | 4.35 % | model: 15 % |
| ff, 1.32 V, 85 C | 0.753 ns | 0.728 ns | 3.23 % | model: 15 % |
| sf, 1.08 V, -40 C | 1.357 ns | 1.324 ns | 2.42 % | model: 15 % |
| fs, 1.32 V, 85 C | 0.949 ns | 0.906 ns | 4.57 % | model: 15 % |
| tt, 0.85 V, 27 C, 20 MHz | 2.709 ns | 2.612 ns | 3.60 % | model: 15 % |
| ss, 0.85 V, -40 C, 20 MHz | 4.458 ns | 4.320 ns | 3.09 % | model: 15 % |
| ff, 0.85 V, 85 C, 20 MHz | 1.802 ns | 1.742 ns | 3.31 % | model: 15 % |
| sf, 0.85 V, -40 C, 20 MHz | 3.045 ns | 2.999 ns | 1.52 % | model: 15 % |
| fs, 0.85 V, 85 C, 20 MHz | 2.592 ns | 2.442 ns | 5.76 % | model: 15 % |

The slices' extracted wiring slows the read by about 0.2 ns at ss, 1.08 V (the sense stage's own wiring
about 0.08 ns, the rest in the wordline's rise and WLEN's load); the specification clocks 0.85 V at 20 MHz,
where the high phase is 25 ns. The model's error grew from 1.2 to 2.1 % (runs M and M3) to 1.7 to 6.2 %
with the slices extracted (run N; 1.5 to 5.8 % in run O); the model reads 2 to 6 % fast at every corner, and
the cause was not traced (the limit is 15 %). The model's delays at tt, 1.2 V are 0.587 (clock to
wordline) + 0.135 (bitline to the sense trip point) + 0.313 ns (sense to Q) (`model_check` at tt, run O).

**Power**:

| figure | tt | ss | ff | sf | fs | source | limit |
|---|---|---|---|---|---|---|---|
| supply current, alternating writes and reads of a checkerboard, 1.2 V, 27 C, 100 MHz | 158.5 uA (158.7 uA with chgtol 1e-15, run N; 141.5 uA with the array alone drawn, run M) | | | | | transistors, extracted | 200 uA |
| the same pattern at each corner's own supply and temperature, 100 MHz | 157.1 uA | 138.7 uA | 181.8 uA | 141.2 uA | 175.7 uA | model (block runs, `model_check`) | |
| array leakage a bit, 1.32 V, 85 C, wordlines low, bitlines precharged | | | 1.669 nA | | | extracted array | 2 nA |

The model's energy a cycle of that pattern at tt, 1.2 V is 1.885 pJ (157.1 uA), 0.9 % below the
transistors' 158.5 uA. The supply current rose from 110.8 uA with the periphery rebuild, mostly in the
input delays (6.9 fJ a toggle at tt), to 137.7 uA with the fall-sequence rebuild (its wider WLEN driver,
wordline gates, precharge stack and enable drivers), to 141.5 uA with the input chains' doubled NMOS and
wire, and to 158.7 uA with the slices' extracted wiring (run N; 158.5 uA in run O) (design notes).

**Bitcell margins** at 0.85 V, mean minus four sigma of 200 fixed-seed samples (schematic, run O; the same as
runs K, M and N, the bitcell and its deck being unchanged):

| point | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 | sf -40 | sf 85 | fs -40 | fs 85 | limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| read-side SNM (mV) | 132.8 | 106.7 | 147.9 | 132.1 | 112.0 | 78.0 | 155.9 | 131.3 | 112.1 | 82.9 | 30 |
| write margin (mV) | 153.1 | 221.2 | 118.5 | 181.0 | 190.3 | 256.4 | 113.9 | 176.6 | 194.0 | 263.7 | 50 |

The model's supply floor `vmin` (the higher supply where a fit of mean minus four sigma reaches zero) is
0.43 V (tt), 0.54 V (ss), 0.37 V (ff), 0.60 V (sf) and 0.37 V (fs) (run O, as in runs K and N).

**Fall sequence and replica race** — the fall bench (`ctrl` and `rowdec`, its row slices extracted, with row 0's cells and wires, a
write and a read of word 0; run O), at every corner, both temperature ends and three supplies. The fall
sequence runs from CLK's fall to the last of PCH_B falling and both latch clocks opening; the race is the
time from the last real wordline going below the pass gates' Vtn (100 nA x W/L at 50 mV, the lower of
PG_rw and PG_w) to the trip (the first of WEN, OLE and PCH_B falling or latch_open rising), the least of the
write's and the read's fall (row fall_trip, at least 0):

| fall sequence / race (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0.75 V, -40 C | 2.33 / 0.896 | 3.70 / 1.527 | 1.53 / 0.558 | 2.42 / 0.913 | 2.32 / 0.869 |
| 0.75 V, 85 C | 1.71 / 0.620 | 2.58 / 0.989 | 1.20 / 0.404 | 1.74 / 0.612 | 1.74 / 0.606 |
| 0.85 V, -40 C | 1.38 / 0.514 | 1.94 / 0.763 | 0.99 / 0.349 | 1.39 / 0.507 | 1.38 / 0.500 |
| 0.85 V, 85 C | 1.16 / 0.406 | 1.61 / 0.594 | 0.86 / 0.283 | 1.17 / 0.397 | 1.18 / 0.398 |
| 1.32 V, -40 C | 0.41 / 0.136 | 0.49 / 0.169 | 0.34 / 0.107 | 0.41 / 0.135 | 0.41 / 0.133 |
| 1.32 V, 85 C | 0.44 / 0.136 | 0.54 / 0.176 | 0.36 / 0.105 | 0.44 / 0.135 | 0.45 / 0.134 |

The least race is 0.105 ns, at ff, 85 C, 1.32 V (row fall_trip, at least 0, run O; 0.106 ns in run N with
chgtol 1e-15; `make fall`). The sequence is longest at ss, -40 C: 1.94 ns at 0.85 V and 3.70 ns at the
0.75 V stretch supply; in the whole macro the window bench gives 1.964 ns there (row fall_sequence, at most
2.0 ns; 1.948 ns with chgtol 1e-15, run N; 1.854 ns with the array alone drawn, run M). The decks' looser
charge test (3e-15 instead of 1e-15) places these edges up to 0.04 ns later (about 1 %). The drawn row slices load WLEN with their wiring, so WLEN and the replica behind it
fall later and the whole sequence grew by about 5 % at every point; the race, which compares the replica
with the real wordlines that WLEN also turns off, did not move.

**Self-test** (logic; the bench and Icarus in run O, the flow in run P): its bench on the model reports 0 failed checks over nine cases (fault-free at
1.2 V and at 0.85 V with the model's 0.85 V delays, stuck-at 0 and 1, a bit that cannot rise, coupling faults
up and down, an aliased address, and a supply below the model's floor, each with its expected map of failing
addresses); 0 unknown outputs after reset in Icarus; through the kit's stock OpenROAD flow at 100 MHz with a
5 % derate and the macro's setup of 2.0 ns and hold of 0.05 ns on A, D and WE, 0 route violations, setup
slack 4.526 ns (slow) and 4.802 ns (fast), hold slack 0.338 ns (slow) and 0.144 ns (fast), each worst on a
microcontroller input passed through to the macro's D.

## Curves

![read-side butterfly](img/butterfly.png)

The read-side butterfly at the corner of the least read-side margin (ff, 85 C, 0.85 V; run K's goals), with
the read-and-write wordline on and the write wordline off: the nominal cell (145.5 mV) and 30 fixed-seed
mismatch samples (least 119.5 mV). Only the upper-left lobe (S low, SB high) is the state a read disturbs;
the lower-right lobe is held by the write side, which a read does not touch. Schematic bitcell, `make
butterfly` (runs in `build/sweeps/butterfly`, 2026-12-25).

![margins against supply](img/margins.png)

Both margins, mean minus four sigma of 30 fixed-seed cells (seeds 11 to 40), against supply at each corner at
its own temperature, with the straight lines that the model fits from 0.40 to 0.85 V and the supply `vmin`
where the higher of the two reaches zero. The bars are the specification's limits at 0.85 V (30 and 50 mV,
taken over 200 samples by the sign-off rows). Schematic bitcell, `make model-runs` (runs in
`build/sweeps/model`, 2026-12-26, on commit 51553b0; doc/data/model.csv, which also records each corner's
model access error: 4.35 % tt, 4.37 % ss, 3.23 % ff, 2.42 % sf and 4.57 % fs, as in run O).

The map below was made on the periphery before the fall-sequence rebuild (Sweeps, above), and the fall
sequence that set its 0.60 V floor is now far shorter; it stands until it runs again. The access sweep, the
highest-clock curve and the margins' model runs ran again on commit 51553b0 (the slices drawn, chgtol
3e-15); the minimum phases (Operating conditions) ran on the slices with the decks' chgtol still 1e-15.

![access against supply](img/access.png)

Read access from CLK (50 %) to the last crossing of the slowest Q, both Q edges, at 20 MHz, against supply at
each corner's own temperature and at ss, 85 C. At ss, 1.08 V it is 1.768 ns (-40 C) and 1.770 ns (85 C)
against the 4 ns limit; the slowest point of the range is ss, -40 C, 0.85 V at 4.46 ns, inside the 25 ns high
phase of the 20 MHz clock that the specification sets at 0.85 V. Transistors, extracted array and slices,
`make access-sweep` (30 runs in `build/sweeps/access`, 2026-12-26, on commit 51553b0, the decks' chgtol
3e-15; `+changes` in the table marks runs started while `doc/data/model.csv` and `model/params_tt.txt`, which
no macro deck reads, were uncommitted; doc/data/access.csv). On the periphery before the fall-sequence
rebuild (2026-12-25, commit b3b8730) it was 1.354 and 1.347 ns at ss, 1.08 V and 3.43 ns at ss, -40 C, 0.85 V.

![checkerboard pass/fail map](img/shmoo.png)

The checkerboard and its inverse written to all 16 words and read back, at sf (the corner of the weakest
write margin) over supply and temperature at 20 MHz: every point passes down to 0.65 V, and 0.60 V passes at
27 and 85 C. At -40 C, 0.60 V no write wordline rises (256 wrong bits): the fall sequence there takes about
24 ns of the 25 ns low phase, so the input latches open too late to take the next inputs (design notes).
The model's floor for the cell at sf, -40 C is also 0.60 V (below). Before the periphery rebuild this map
failed from 0.75 V at -40 C, on the input latches' hold. Transistors, extracted array, `make shmoo` (21
runs in `build/sweeps/shmoo`, 2026-12-25: 18 by `make shmoo`, the three 0.60 V points by the same script's
`run_points` once that column was added, and the table by `benches/sweeps.py shmoo --table` from all 21;
doc/data/shmoo.csv).

![highest clock at 0.85 V](img/fmax.png)

The highest clock at 0.85 V, at each corner at -40 and 85 C, at which the seven-cycle window bench (two
writes and four reads with every input valid only over the stated setup and hold, half-cycle high phase)
reads back with 0 wrong bits, bisected on a 5 MHz grid from 50 MHz: 105 MHz at ss, -40 C (fails at 110),
130 MHz at ss, 85 C (135), 155 MHz at tt, -40 C (160), 185 MHz at tt, 85 C (190), 155 MHz at sf, -40 C (160),
190 MHz at sf, 85 C (195), 150 MHz at fs, -40 C (155), 180 MHz at fs, 85 C (185) and 225 MHz at ff, -40 C
(230); at ff, 85 C the bench still passes at 230 MHz, the fastest clock at which it can tell its inputs'
window from their return, so that point is not resolved. 50 MHz passes at all ten. Where it fails it reads
11 to 31 wrong bits (23 at most failing points, where the two writes are lost and the reads return the words
from before them; the other counts were not analysed). These are not ratings; the sheet rates 20 MHz at
0.85 V. Transistors, extracted array and slices, `make fmax` (68 runs in `build/sweeps/fmax`, 2026-12-26, on
commit 51553b0 with the decks' chgtol 3e-15; `+changes` marks runs started while `doc/data/model.csv`,
`doc/data/access.csv` and `model/params_tt.txt`, which no macro deck reads, were uncommitted;
doc/data/fmax.csv). Before the slices were drawn (commit 638b474, 63 runs) the same search gave 140 MHz at
ss, -40 C and 200 MHz at tt, -40 C: the slices' extracted wiring slowed the read (4.46 ns at ss, -40 C,
0.85 V in the access sweep above) and lengthened the high phase that a write needs (t_CH,min at ss, -40 C,
0.85 V from 3.6 to 4.8 ns, Operating conditions).

![write driver](img/wdrv.png) ![sense](img/sense.png)

![row slice](img/rowslice.png)

The write driver (3.90 x 5.25 um) and the sense stage (3.90 x 10.18 um) stack under each column on its
bitline and VDD tracks; the row slice (20.30 um on the 1.44 um row pitch) stands beside each row
(`layout/`, `make layout-png`). `ctrl` and the predecoder are not drawn yet.

![bitcell](img/hdcell.png) ![array](img/array.png)

The bitcell is 3.90 x 1.44 um = 5.62 um2 under the kit's ordinary logic rules; the array with its tap rows and
precharge row is 62.40 x 29.26 um (`layout/`, `make layout-png`).

## The model

`model/sram16x16_model.sv` is a real-number SystemVerilog model with the macro's pins and cycle, plus the
supply as a real input:

```systemverilog
sram16x16_model u_mem (.CLK(clk), .WE(we), .A(a), .D(d), .Q(q), .VDD(vdd));   // vdd: real, volts
// run with +sram_params=model/params_tt.txt (or the params.txt that model_check writes at a corner)
```

Its parameter file carries each delay, energy and leakage at two supplies of one corner, the corner's own
(1.2 V at tt, 1.08 V at ss and sf, 1.32 V at ff and fs, at 100 MHz) and 0.85 V (at 20 MHz), both at the
corner's temperature. At each rising edge the model takes them to the supply on its VDD input:

- a delay by `1/t` linear in VDD, that is `t = k / (VDD - Vt)` with `k` and `Vt` set by the two points (at tt,
  1.0 V, a whole-macro transient gave 1.2695 ns and the law 1.2359 ns, -2.6 %; a straight line in `t` gave
  +18.9 %);
- an energy by `E / VDD^2` linear in VDD, and a leakage by `log I` linear in VDD;
- read access from the clock edge: for a Q bit that rises (the cell discharges BL_rw)
  `t_read1 = t_clk_wl + t_bl + t_sense` (clock to wordline, wordline to BL_rw at the sense inverter's trip
  point, trip point to Q), for a bit that falls (Q follows the output latch as it opens)
  `t_read0 = t_clk_ole + t_ole_q`; `t_access = max(t_read1, t_read0)`;
- energy a cycle: a read costs `e_read` plus `e_read_one` for each bit read as 1 and `e_q` for each Q bit that
  changes, a write costs `e_write` (the mean of the two flip directions, so a write that flips no cell is
  counted too high), and each D, A or WE pin that toggles adds `e_d`, `e_a` or `e_we`; the standby power is
  `VDD x (256 x leak_per_bit + I_leak_periphery)`;
- the read-side SNM and the write margin as straight lines of mean and sigma against supply, fitted from
  0.40 to 0.85 V; `vmin_v` is the higher of the two supplies where mean - 4 sigma reaches zero. A read below
  `vmin_v`, or where a delay law has no finite value, drives X on Q, and a write below `vmin_v` stores X in
  the word, each with a message; `low_supply_fail` is 1 there.

`model_check` (a command bench that signoff runs at every corner) simulates the blocks through the corner's
header and netlist at both supplies: `ctrl` with `rowdec` driving the extracted array, with the sense stages
on the bitlines (clock to wordline, clock to OLE, the read and both writes, each pin group's toggle, standby
currents), one column in six cycles with `ctrl`'s own phase timing (bitline and sense delays, each taken to
the threshold where the next stage switches, a read of 0, a read of 1, a Q change), DC runs for the sense
inverter's trip point, and 30 fixed-seed mismatch bitcells at seven supplies for the margin fits. It writes
the parameter file, runs the model in Icarus at both supplies and half-way between, and compares the model's
read access with whole-macro transients that it runs itself at both supplies (never its block runs):
`access_error_pct` at the corner's supply and `access_error_085v_pct` at 0.85 V, each held to 15 % at every
corner (1.1 to 1.9 % at the corners' own supplies and 1.2 to 2.1 % at 0.85 V in run K, on the periphery
before the fall-sequence rebuild; 1.70 and 1.62 % at tt on this commit, runs V). Its energy a cycle of the
`macro_idd` pattern at tt, 1.2 V, 100 MHz is 1.640 pJ against 1.652 pJ from `macro_idd` (137.7 uA x 1.2 V /
100 MHz), -0.7 % (runs V).

The model's floor is the cell's: at sf, -40 C its `vmin_v` is 0.60 V, where the whole macro at 20 MHz fails
too, but through its fall sequence, not its cells (the map above); at 27 and 85 C the macro passes at
0.60 V. The model knows the cell's floor and not the periphery's, so below 0.85 V it is no functional
sign-off.

## The March C- self-test

`rtl/bist_marchcm.sv` (module `bist_marchcm`) runs March C- over the 16 words — up w0; up r0 w1; up r1 w0;
down r0 w1; down r1 w0; down r0 — once with a solid background (0x0000 and its inverse) and once with a
checkerboard (0x5555 on even words, 0xAAAA on odd words, and the inverse), 320 operations in all. It drives
A, D and WE from registers on the macro clock's rising edge, as the microcontroller does, and compares a
read's Q at the next rising edge. With the macro's hold of 0.05 ns, the flip-flops that drive A, D and WE need
no hold buffers (the stock flow's only two, in run P, are delay cells on the start and rst_n inputs).

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock |
| rst_n | in | synchronous reset, active low |
| start | in | starts a test while `busy` is 0 |
| cpu_a, cpu_d, cpu_we | in | the microcontroller's A, D, WE, passed to the macro while no test step is on the pins |
| sram_a, sram_d, sram_we | out | to the macro's A, D, WE |
| sram_q | in | from the macro's Q |
| busy | out | 1 from start until the last read is compared |
| done | out | 1 once the test has ended (321 rising edges after start) |
| pass | out | done and no read failed |
| fail_map[15:0] | out | bit a is 1 when a read of word a failed, over both backgrounds |

A microcontroller write during the test is dropped, because the test overwrites every word; save what the
memory holds first. The timing constraints (`flow/constraint.sdc`) take the macro's CLK from the clk port,
ahead of this block's clock tree.

## Open items

These stand in `signoff/pending`, which CI prints, each with its reason and its best figure:

- CI's time: the decks need a charge tolerance of 3e-15 C (ngspice's default, 1e-14 C, still stops
  `macro_rw` at fs, -40 C, 0.85 V); 3e-15 takes about 0.76 times the Newton iterations of the 1e-15 used
  before, the rebuilt fall sequence saved about 8 %, and the functional benches (`macro_rw`, `macro_words`)
  at reltol 1.5e-3 a further 9 to 15 % (design notes). The whole CI took 682.6 CPU minutes and 90 min 55 s on
  8 cores (run R; 835.3 and 113 min 8 s on the same host before the functional benches' line, run Q),
  against the 230 that a two-core machine allows in 120 minutes.
- The map and the crossings table are the periphery's before the
  fall-sequence rebuild (Sweeps and Crossings, above).

- The drawn row slice's wordline rise, WLEN to the later wordline at 90 % of VDD, misses the read budget's
  0.35 ns share at tt, ss and sf (0.374, 0.565 and 0.438 ns extracted, runs N and O); the read access that it is a
  part of meets its budget and its limit (Timing, above).

Not built yet, and so not stated here: `ctrl` with its replica row and the predecoder drawn, the top cell
that abuts the blocks, the whole macro's DRC, LVS and extraction, and its abstract (LEF).
