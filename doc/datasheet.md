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
  netlists, pins driven and loaded by kit standard cells;
- **schematic**: a hand-written netlist alone (the bitcell's margins, the blocks that the model's
  characterisation simulates);
- **model**: `model/sram16x16_model.sv` with parameters that `model_check` measured at the same corner;
- **logic**: the self-test in Icarus and through the kit's stock OpenROAD flow.

- **Run F**: `.ci/run` (the whole of CI: unit tests, the layout rule script, `signoff run` of both
  configurations) in a fresh clone of commit 94620b7, empty HOME, 8 cores, 2026-12-24. Its cells, decks and
  model are those of this sheet; the later commits change documents, the plot script, the pending list and
  one bench script (`tb/bist_reset.py`, which now shares `tb/bist_sim.py`'s way of running Icarus).
- **Sweeps**: `make shmoo`, `make access-sweep`, `make model-runs` and `make butterfly`, 2026-12-24, each
  point one `signoff sim` run recorded in `doc/data/` with its folder and commit.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; the low phase precharges the bitlines, the high phase reads or writes |
| WE | in | 1 writes D to word A; 0 reads word A to Q |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data; holds the last word read until the next read |
| VDD, VSS | supply | 0.85 to 1.32 V |

Drive the inputs from standard-cell outputs (the benches use `sg13g2_buf_4` for CLK and `sg13g2_buf_1` for
the others). Each Q drives one standard-cell input and about 10 fF of wire (the benches' load).

## Cycle

```
                   rising edge: capture               falling edge
                   v                                  v
CLK      __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾
A,D,WE   xxxxxxx===valid===xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx===
                |<>|<-->|
            setup   hold
PCH_B    __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
WL_rw    ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________
Q        ==== last word read ====X========= word read, held ================
                   |<-t_access->|
```
x: don't care. PCH_B high is the end of the precharge; it falls again once the wordlines are down.

A, D and WE are captured when CLK rises. While CLK is low the bitlines are precharged and the input
latches are transparent. When CLK rises the latches close and the addressed row's read-write wordline rises
(and, in a write, its write wordline and the write drivers). A read discharges BL_rw where the cell stores 1,
and Q follows through the output latch, which holds it after the cycle. When CLK falls the wordlines fall at
once; a replica row follows them down, and only when its far end is below the threshold do the write drivers
and the output latch close and the precharge start. A write and a read each take one cycle; a read's Q is
valid t_access after the rising edge and may be sampled at the next rising edge.

## Operating conditions

| quantity | min | max | unit |
|---|---|---|---|
| VDD | 0.85 | 1.32 | V |
| temperature | -40 | 85 | C |
| clock, VDD from 1.08 V | | 100 | MHz |
| clock, VDD from 0.85 V | | 20 | MHz |

The clocks are those at which the checkerboard rows ran (100 MHz at each corner's own supply of 1.08 to
1.32 V, 20 MHz at 0.85 V), with a half-cycle high phase; a read's Q must settle inside the high phase.

## Setup and hold

| timing at the pins, from CLK 50 % | value | how it was shown |
|---|---|---|
| setup of A, D, WE before CLK rises | 0.30 ns | inputs valid only over the window, with their complement outside it: 0 wrong bits at ss, -40 C, 0.85 V, 20 MHz and at ff, 85 C, 1.32 V, 100 MHz (rows setup_hold_slow and setup_hold_fast); the window the bench gives at the pins is held to 0.30 / 0.50 ns by rows setup_pins_* and hold_pins_* |
| hold of A, D, WE after CLK rises | 0.50 ns | the same runs |

The hold is longer than the setup because the input latches close on the buffered clock: with inputs
changing 0.2 ns after the edge, the control block at ss, -40 C, 0.85 V took the next cycle's inputs before
its latches closed (design notes).

## Characteristics

Unless a row says otherwise: transistors, extracted array, run F. Limits are the specification's.

**Function** — the checkerboard and its inverse written to all 16 words and read back (wrong bits):

| condition | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| own supply and temperature (1.2 / 1.08 / 1.32 / 1.08 / 1.32 V), 100 MHz | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.85 V, 20 MHz, -40 C | 0 | 0 | 0 | 0 | no result (the transient stops at 952 ns) | 0 |
| 0.85 V, 20 MHz, 85 C | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.75 V, 10 MHz, own temperature (stretch) | 0 | no result (stops at 2.27 us) | 0 | 208 (-40 C) | 0 | 0 |
| 16 distinct words, 1.2 V, 27 C, 100 MHz | 0 | | | | | 0 |

The one run without a result, fs at -40 C, 0.85 V, is a simulator stop (a replica-detector flip in `ctrl`
that ngspice's time step cannot follow); the same deck with a tighter relative tolerance ran through with 0
wrong bits (design notes). It stays open in `signoff/pending`.

**Timing** — read access from CLK (50 %) to the last crossing of the slowest Q:

| corner, supply, temperature | transistors, extracted | model | model error | limit |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 1.3619 ns | 1.324 ns | 2.75 % | 4 ns (stretch 3 ns) |
| ss, 1.08 V, 85 C | 1.3615 ns | | | 4 ns (stretch 3 ns) |
| tt, 1.20 V, 27 C | 0.834 ns | 0.810 ns | 2.96 % | model: 15 % |
| ff, 1.32 V, 85 C | 0.588 ns | 0.576 ns | 2.06 % | model: 15 % |
| sf, 1.08 V, -40 C | 1.069 ns | 1.044 ns | 2.31 % | model: 15 % |
| fs, 1.32 V, 85 C | 0.728 ns | 0.711 ns | 2.27 % | model: 15 % |

The model's delays (clock to wordline + bitline to the sense trip point + sense to Q, from the block runs)
at tt are 0.427 + 0.129 + 0.254 ns; at ss 0.684 + 0.221 + 0.419 ns. Setup and hold at the pins: above.

**Power**:

| figure | tt | ss | ff | sf | fs | source | limit |
|---|---|---|---|---|---|---|---|
| supply current, alternating writes and reads of a checkerboard, 1.2 V, 27 C, 100 MHz | 110.8 uA | | | | | transistors, extracted | 200 uA |
| energy a read (pJ), own supply | 1.03 | 0.81 | 1.32 | 0.83 | 1.26 | model (block runs) | |
| energy a write (pJ), own supply | 1.08 | 0.86 | 1.39 | 0.87 | 1.33 | model (block runs) | |
| array leakage a bit, 1.32 V, 85 C, wordlines low, bitlines precharged | | | 1.669 nA | | | extracted array | 2 nA |
| standby power, whole macro, own supply and temperature | 21.6 nW | 2.8 nW | 1,343 nW | 5.2 nW | 287 nW | model (block runs) | |

The model's energy a cycle at tt (1.06 pJ, the mean of a read and a write) is about 20 % below what the
supply current gives (110.8 uA x 1.2 V / 100 MHz = 1.33 pJ); the difference is not yet traced, so take the
supply current from the transistor row. The model's array leakage a bit at ff, 1.32 V, 85 C (1.77 nA, from
the idle tail of its own block run with a checkerboard stored) is 6 % above the array_leakage row's 1.669 nA
(the worse of all-0 and all-1 data); that difference is not traced either.

**Bitcell margins** at 0.85 V, mean minus four sigma of 200 fixed-seed samples (schematic, run F):

| point | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 | sf -40 | sf 85 | fs -40 | fs 85 | limit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| read-side SNM (mV) | 132.8 | 106.7 | 147.9 | 132.1 | 112.0 | 78.0 | 155.9 | 131.3 | 112.1 | 82.9 | 30 |
| write margin (mV) | 153.1 | 221.2 | 118.5 | 181.0 | 190.3 | 256.4 | 113.9 | 176.6 | 194.0 | 263.7 | 50 |

The model's supply floor `vmin` (the higher supply where a fit of mean minus four sigma reaches zero) is
0.43 V (tt), 0.54 V (ss), 0.37 V (ff), 0.60 V (sf) and 0.37 V (fs), set by the write margin except at fs.

**Self-test** (logic, run F): its bench on the model reports 0 failed checks over nine cases (fault-free at
1.2 and 0.85 V, stuck-at 0 and 1, a bit that cannot rise, coupling faults up and down, an aliased address,
and a supply below the model's floor, each with its expected map of failing addresses); 0 unknown outputs
after reset in Icarus; through the kit's stock OpenROAD flow at 100 MHz with a 5 % derate, 0 route
violations, setup slack 4.817 ns (slow) and 5.523 ns (fast), hold slack 0.346 ns (slow) and 0.147 ns (fast).

## Curves

![read-side butterfly](img/butterfly.png)

The read-side butterfly at the corner of the least read-side margin (ff, 85 C, 0.85 V; run C's goals), with
the read-and-write wordline on and the write wordline off: the nominal cell (145.5 mV) and 30 fixed-seed
mismatch samples (least 120 mV). Only the upper-left lobe (S low, SB high) is the state a read disturbs; the
lower-right lobe is held by the write side, which a read does not touch. Schematic bitcell, `make butterfly`
(runs in `build/sweeps/butterfly`, 2026-12-24).

![margins against supply](img/margins.png)

Both margins, mean minus four sigma of 30 fixed-seed cells (seeds 11 to 40), against supply at each corner at
its own temperature, with the straight lines that the model fits from 0.40 to 0.85 V and the supply `vmin`
where the higher of the two reaches zero. The bars are the specification's limits at 0.85 V (30 and 50 mV,
taken over 200 samples by the sign-off rows). Schematic bitcell, `make model-runs` (runs in
`build/sweeps/model`, 2026-12-24; doc/data/model.csv).

![access against supply](img/access.png)

Read access from CLK (50 %) to the last crossing of the slowest Q, both Q edges, at 20 MHz, against supply at
each corner's own temperature and at ss, 85 C. At ss, 1.08 V it is 1.361 ns (-40 C) and 1.362 ns (85 C)
against the 4 ns limit; the slowest point of the range is ss, -40 C, 0.85 V at 3.45 ns, inside the 25 ns high
phase of the 20 MHz clock that the specification sets at 0.85 V. Transistors, extracted array, `make
access-sweep` (30 runs in `build/sweeps/access`, 2026-12-24; doc/data/access.csv).

![checkerboard pass/fail map](img/shmoo.png)

The checkerboard and its inverse written to all 16 words and read back, at sf (the corner of the weakest
write margin) over supply and temperature at 20 MHz: every point from 0.80 V passes, and 0.75 V passes at
27 and 85 C. It fails at -40 C, 0.75 V (208 wrong bits) and at 0.70 V (208 to 248). At -40 C, 0.75 V the
control block runs without error once its inputs are held 1.0 ns instead of the stated 0.50 ns (design
notes): the input latches' hold sets that point, not the cell, whose margins are still positive there. The
0.70 V failures are not analysed. Transistors, extracted array, `make shmoo` (15 runs in `build/sweeps/shmoo`, 2026-12-24, on
commits 2409abc to 94620b7, across which `cells/`, the decks, their stimulus and `measure/` did not change;
doc/data/shmoo.csv).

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

It reads as its equations:

- read access from the clock edge, for a Q bit that rises (the cell discharges BL_rw):
  `t_read1 = t_clk_wl + t_bl + t_sense` (clock to wordline, wordline to BL_rw at the sense inverter's trip
  point, trip point to Q); for a bit that falls (Q follows the output latch as it opens):
  `t_read0 = t_clk_ole + t_ole_q`; `t_access = max(t_read1, t_read0)`;
- energy `e_read_pj` a read and `e_write_pj` a write, added to `energy_pj` at each rising edge, and the standby
  power `p_leak_nw = VDD_char x (256 x leak_per_bit + I_leak_periphery)` between edges;
- the read-side SNM and the write margin as straight lines of mean and sigma against supply, fitted from
  0.40 to 0.85 V; `vmin_v` is the higher of the two supplies where mean - 4 sigma reaches zero. A read below
  `vmin_v` drives X on Q and a write stores X in the word, each with a message; `low_supply_fail` is 1 there.

Delays and energies are those of the corner and supply at which `model_check` measured them; the model does
not scale them with VDD, which sets only the margin check. `model_check` (a command bench that signoff runs
at every corner) simulates the blocks through the corner's header and netlist: `ctrl` with `rowdec` driving
the extracted array (clock to wordline, clock to OLE, energy a cycle, standby leakage), one column (cell,
precharge, write driver, sense: bitline and sense delays, each taken to the threshold where the next stage
switches), DC runs for the sense inverter's trip point, and 30 fixed-seed mismatch bitcells (seeds 11 to
40) at seven supplies for the margin fits. It writes the parameter file, runs the model in Icarus, and
compares the model's read access with a whole-macro transient that it runs itself at that corner (never
its block runs): `access_error_pct`, held to 15 % at every corner.

The model's floor is the cell's: at sf, -40 C it is 0.60 V, while the whole macro already fails the
checkerboard at 0.75 V there (the map above). Below 0.85 V the model is not a functional sign-off.

## The March C- self-test

`rtl/bist_marchcm.sv` (module `bist_marchcm`) runs March C- over the 16 words — up w0; up r0 w1; up r1 w0;
down r0 w1; down r1 w0; down r0 — once with a solid background (0x0000 and its inverse) and once with a
checkerboard (0x5555 on even words, 0xAAAA on odd words, and the inverse), 320 operations in all. It drives
A, D and WE from registers on the macro clock's rising edge, as the microcontroller does, and compares a
read's Q at the next rising edge.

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

- the checkerboard at fs, -40 C, 0.85 V has no result: the simulator stops (three recorded attempts);
- the 0.75 V stretch row: 208 wrong bits at sf, -40 C (the input latches' hold, found and not yet fixed) and
  no result at ss (the simulator stops);
- CI's time: 469 CPU minutes in run F, so it does not fit a two-core machine within 120 minutes.

Not yet traced: the model's energy a cycle, about 20 % below the transistors' supply current at tt. The
model does not scale its delays and energies with supply; use the parameter file of the corner and supply
at hand.
