# Design notes

Each entry is a failure met while designing the macro, with its cause and the fix. Figures name the run
that gave them; runs marked "sizing sweep" were plain ngspice decks outside the sign-off, at the nominal
model with 40 fixed-seed mismatch draws, and are superseded by the sign-off rows in the README. Runs marked
"design run" (2026-12-25) were `signoff sim` of a bench, or of a copy of one with more nodes saved or one
option changed, at one corner, on the cells of that stage of the periphery rebuild; the rows in the README
come from the whole CI run on the final cells.

## Write margin of SB from 1 to 0 was the weak direction

The first cut (PG_w 0.20/0.13, PU_w 0.15/0.20, PU_rw 0.15/0.50) flipped when writing S from 0 to 1 at a
wordline of 0.695 V at sf, -40 C, 0.85 V (sizing sweep, nominal model): a mean margin of about 155 mV
against a spread near 24 mV, so mean minus four sigma was about 64 mV, close to the 50 mV limit. Writing
S from 1 to 0, the case design-review finding 4 warned about, had 260 mV.

The cause is the read-side inverter. PD_rw is wide and PU_rw is long, so its trip point sits near Vtn,
and SB has to be pulled almost to ground through PG_w against PU_w before S can rise. The fix widens
PG_w to 0.30 um and lengthens PU_w to 0.25 um, and shortens PU_rw to 0.40 um to lift that trip point a
little. The 200-sample sign-off rows now give a worst mean minus four sigma of 114 mV (sf, -40 C).

## Long NMOS devices leak more in this kit

With PD_rw 0.52/0.13 and PG_rw 0.30/0.18, the array leaked 1.97 nA a bit on average at ff, 1.32 V,
85 C (sizing sweep, one cell in each state), too close to the 2 nA limit. A single-device sweep at the
same corner showed the cause: the sg13_lv NMOS off-current rises with gate length (1.7 nA/um at 0.13 um,
4.1 nA/um at 0.18 um, 13 nA/um at 0.40 um), the reverse short-channel effect of its halo implants, while
the PMOS off-current falls with length as usual. A long pass gate therefore costs leakage here instead of
saving it. The fix narrows PD_rw to 0.45 um and brings PG_rw to 0.26/0.16, which keeps its W/L near 1.6
for the write and the read lobe. The array now leaks 1.68 nA a bit (array_leakage, ff, 1.32 V, 85 C,
schematic). This misses the 0.8 nA design budget but meets the 2 nA limit.

## Mismatch draws in hand-run decks

A hand-run margin deck that set `rndseed` drew new mismatch at every `reset`, so the butterfly's two
curves and the two write sweeps came from different devices. The deck now relies on `.option seed`,
which the sign-off sets and which keeps a sample's draw across `alterparam` and `reset`.

## Transient stops at the bench's clock driver at cold and slow corners

In the first full sign-off run, eight of the twenty `macro_rw` corner runs stopped with ngspice's
"Timestep too small", 0.3 to 2.2 us into the run, a few nanoseconds after a falling clock edge, naming
the bench's clock buffer (`xdclk.net1`). Every run that finished read back with no wrong bit.

The named node is only the first unconverged node in ngspice's order; the bench buffer is the first
instance of every deck. A run with every node saved (`macro_window`, ss, -40 C, 0.85 V, stopping at
207 ns) showed the cause in `ctrl`: as PCH_B fell and the input latches opened, address latch A0 flipped
inside one accepted 0.5 ns step (its keeper node from -0.02 V to 0.65 V), which kicked the floating
node between its two hold PMOS devices to 1.05 V, 0.2 V above VDD; from that point no step down to
6e-20 s converged. ngspice accepts a step when each device charge's truncation error is within
trtol x reltol x max(|q|, chgtol) / h. The default chgtol, 1e-14 C, is some 50 times the gate charge of
a minimum device here (0.15 x 0.13 um, about 2e-16 C), so for these small nodes the charge test never
limited the step. `chgtol = 1e-15` makes it count.

Measured on that deck and corner (one run each, Gear, maximum step one period), and on `macro_rw`:

| change | result |
|---|---|
| KLU (the decks' solver), defaults | stops at 207 ns; at sf, -40 C at 155 ns |
| Sparse solver | stops at 154 ns |
| maximum step per/20 | stops at 107 ns |
| Newton limit itl4 = 100 | stops at 207 ns, the same step |
| maxord = 1; trapezoidal integration | stops at 153 ns; stops at 257 ns |
| cshunt = 1e-18, 1e-17, 1e-16 F | stops, runs, stops: cshunt reaches only the 1,278 netlist nodes, not the devices' 8,800 internal ones |
| reltol = 1e-4 (KLU) | runs at ss and sf, but stops at 31 ns once the window bench's input edges moved by 0.1 ns |
| reltol = 1e-4 (Sparse) | stops at 203 ns |
| chgtol = 1e-13 | stops at 4 ns |
| trtol = 3 | runs at ss; stops at sf (window 255 ns, `macro_rw` 205 ns) and `macro_rw` at ss (507 ns) |
| chgtol = 1e-16 | runs; 3,495 accepted time points, about four times the default's |
| chgtol = 1e-15 | runs at ss and sf (window), `macro_rw` at sf, -40 C and tt, 1.2 V; 1,678 accepted time points on this deck |

`chgtol = 1e-15` costs 1.5 times the Newton iterations of the default where both run (`macro_rw`, tt,
1.2 V, 27 C, 100 MHz: 67,754 iterations and 17,606 time points, against 45,192 and 8,338). The macro
decks use it with Gear and KLU. Launching the inputs at the falling clock edge instead of 0.5 ns after
the rising one, so that their edges fall in the clock's cluster of short steps, saved only 3.4 % of the
iterations (65,469); the decks keep the launch at the stated hold, which also changes the inputs while
a wordline is up.

### macro_rw at fs, -40 C, 0.85 V (closed)

In run C (the full sign-off of commit 79dc1b0) nineteen of the twenty `macro_rw` runs at 0.85 V and
100 MHz ran through with `chgtol = 1e-15`, but fs, -40 C, 0.85 V stopped at 952 ns. With every node
saved, the last accepted step flipped the replica detector in `ctrl` (replica_high from 0.81 V to
0.55 V, replica_low from 0.51 V to 0.60 V) inside one 0.23 ns step; no later step converged. Recorded
attempts on that corner (the same deck with one change each, one run each):

| change | result |
|---|---|
| chgtol 1e-15, KLU (the deck) | stops at 952.5 ns |
| chgtol 1e-15, Sparse | stops at 952.5 ns, the same step: the solver is not the cause |
| operating-point start instead of `uic`, default chgtol | stops at 256 ns (also stops the ss window deck) |
| chgtol 1e-15 and reltol 5e-4 | runs through: 0 wrong bits, `wl_pch_gap_ns` 2.65, 93,894 iterations (1.4 times) |

The last one would add 40 % to every macro run, on top of the 50 % of chgtol, and was not run at the
other corners, so the deck kept chgtol alone and `rw_085v` stood in `signoff/pending` for this
corner. The 0.75 V stretch run at ss stopped the same way (2.27 us). Both ran through with 0 wrong bits
once the detector had lost its feedback loop (design runs, chgtol 1e-15: fs, -40 C, 0.85 V, 20 MHz and ss,
-40 C, 0.75 V, 10 MHz; see the periphery rebuild below).

## CI does not fit two cores

Run C, the sign-off alone, took 93 minutes on 7 jobs (other runs shared the machine) and 445 CPU
minutes. The twenty `macro_rw` runs are most of it: 21 to 27 minutes each (63,900 to 71,200 Newton
iterations, about 20 ms an iteration for the 10,139 equations of 2,950 PSP devices), then `macro_words`
10, the two planted faults about 32 (one rerun of rw_typical and one of rw_words), `macro_idd` 3.4, `macro_window` 2.9 each,
`macro_access` 1.9 each, `macro_keeper` 1.1 each, and the 2,000 `cell_margins` samples about 0.2 s of
ngspice each. Two cores therefore need at least 223 minutes, against the 120-minute limit. Levers
measured (each on `macro_rw` at tt, 1.2 V, 27 C, 100 MHz unless named):

| lever | effect | kept |
|---|---|---|
| KLU instead of Sparse | -15 % time (693 s against 821 s, first cut's deck) | yes |
| maximum step one period instead of per/20 | -8 % time points (5,811 against 6,202, first cut's deck) | yes |
| inputs launched at the falling clock edge, in its cluster of short steps | -3.4 % iterations (65,469 against 67,754) | no: the launch at the stated hold also changes inputs while a wordline is up |
| saved vectors | 33 a run; nothing to gain | - |
| repeated runs | rw_typical shares the tt run of rw_corners; each fault reruns one row once | - |
| chgtol 1e-15 (needed to run through) | +50 % iterations (67,754 against 45,192) | yes |

No row, corner, temperature, sample or cycle was dropped. `ci_time` stays in `signoff/pending` with
these figures. After the periphery rebuild, run K (the whole CI of commit 8de3aef, README) ran the same
67,322 iterations for `macro_rw` at tt, 1.2 V, 100 MHz, but its host took 34 ms an iteration with 8 runs on
8 cores, and the whole CI took 135 min 51 s and 917.6 CPU minutes.

## The replica row read its own cells

With the replica cells' BLRW tied to VDD, as first planned, every replica cell holding S = 0 was read
for the whole high phase: about 69 uA a cell at tt, 1.2 V, 27 C, or 1.1 mA for the row (block bench of
`ctrl` with `rowdec`). BLRW of the replica cells is now tied low, so every cell settles to S = 0 in the
first high phase, which is also the heavier wordline load; the replica then draws under 0.25 uA late in
the high phase at every corner checked.

## Output latch and WEN are not gated by WLEN alone

WEN and OLE must fall only after the far-end wordlines are down, so `ctrl` builds them as
WE_latched AND (WLEN OR replica high) and its inverse for OLE, not as WLEN AND WE_latched, which would
drop the write drivers together with the wordlines. PCH_B is CLK OR WEN OR OLE, so it falls last.

## Magic's tap types drew a buried n-layer

The first tap cell painted Magic's `ntap`/`ptap` well-contact types. In this kit's tech file they also
write nBuLay, which the logic rules do not allow under a plain n-well, and the array failed DRC at every
tap. The taps are now n+ and p+ diffusion ties (`nsd`, `psd`) with a contact, inside the n-well strip
and in the p-substrate, which is what the standard cells use.

## Taps of 0.30 um failed the diffusion rules

Square 0.30 um ties, the smallest a contact fits in, failed the kit's Act.d (minimum active area) and
pSD.k (p+ implant area) checks. The ties are now 0.45 x 0.30 um (n+) and 0.60 x 0.40 um (p+), still
inside a tap row of the cell's pitch.

## The write side's p-well was untied

The first tap row had one p+ tie a column, under the read-side pull-downs. The write-side pull-downs sit
in a p-well strip of their own, across the column's n-well strip, so their only tie was reached under
that n-well, which a substrate tie may not count on. Each tap row now has a second p+ tie a column,
under the write side, and both reach a Metal3 VSS strap across the row; the worst distance from any n+
point outside a well to a tie is 6.3 um (`make rules` in run D; LU.b allows 20 um).

## The kit's deck misses two of its own rules

`layout/check_rules.py` measures LU.b and the wide-line spacing rules on the drawn array, and its
tests build small layouts that break each rule by a known amount. Run on those, the kit's KLayout deck
missed two cases: its wide-line spacing checks miss two wide lines side by side (each is the other's
"wide" neighbour), and its LU.b check misses an n+ area that is only partly beyond 20 um from a tie.
The drawn array passes both the kit's deck and the project's script; `make rules` runs the script in
`make test`.

## The wordlines carry three times their estimated wire

The wordline estimate was 16 cells of 2.6 um at 0.2 fF/um, 8.3 fF. Extracted (`signoff run
signoff/array.toml`, capacitance only), WL_rw is 24.5 fF and WL_w 23.9 fF: a row is 62.4 um long, not
42 um, and the two wordlines run at the minimum Metal3 pitch beside each other and beside the VSS rail.
The bitlines came out near their estimate (BL_rw 6.3 fF, BL_w 6.7 fF against 7.0 fF). The replica row in
`ctrl` loads its wordline with the extracted figure (24.5 fF), so WEN, OLE and PCH_B still wait for the
far end of a real wordline, and the decoder's driver comments give the extracted load. `ctrl` also
carries the wire of its own long nets now (PCH_B, WEN, OLE and the latch clocks across the 16 columns,
WLEN to the decoder), which the first cut left out.

## The input latches need more than 0.2 ns of hold when slow and cold

The first benches launched A, D and WE 0.2 ns after each rising edge. The control block bench (`ctrl`
with `rowdec` and the extracted array as load, `benches/blocks/control.sp`) run that way at ss, -40 C,
0.85 V gave 121 errors: 50 wrong wordlines, 60 wrong latched bits and 11 phase-order errors, because
the latches took the next cycle's inputs before they closed. The macro states a hold of 0.50 ns, and
every bench now launches its inputs at that hold; the control bench then gives 0 errors at all five
crossings (`make crossings`, doc/crossings.md), and `macro_window` holds the inputs to the stated
window at both ends of the range (rows setup_hold_slow and setup_hold_fast).


## One DC sweep of many mismatch cells flipped them all at once

Failure: the model's margin sweep first put its 30 mismatch cells into one ngspice deck and swept their
wordlines together. At ff, 1.32 V the write margin's sigma came out as 0.0 mV (against 26 mV with a cell
a run). Cause: when the first cell flipped, ngspice's convergence restart (gmin stepping) solved every
cell again from one point, and all the others flipped at the same wordline voltage. Fix: one cell a
ngspice run, as `benches/cell_margins.sp` does (`model/model_check.py`). Cross-check: write margin, mean
minus four sigma, at ss, -40 C, 0.85 V: 114 mV from the model's 30 cells against 118.5 mV from the 200
samples of run C.

## The macro's floor at sf, -40 C is set by the periphery, not the cell

The model fails a read or write below the supply where a margin fit, mean minus four sigma, reaches zero
(`vmin_v`): 0.60 V at sf, -40 C, the highest of the five corners (write margin). The whole macro at sf,
-40 C fails earlier: the checkerboard at 20 MHz gave 208 wrong bits at 0.75 V and 248 at 0.70 V, and
passed at 0.80 V (`make shmoo`, doc/data/shmoo.csv), and run C's stretch row at 0.75 V, 10 MHz gave the same
208. The cell's static margins are still positive there, so the floor at sf, cold is set by the
periphery, not by the cell. The failing reads point at addressing: in the 0.75 V run the reads of words 1,
3, 7 and 15 were right, word 0 returned an odd word's data and the others returned 0x0000. The control
block bench (`ctrl` with `rowdec` and the extracted array, `benches/blocks/control.sp`) at sf, -40 C,
0.75 V, 20 MHz gave 48 wrong wordlines, 60 wrong latched bits and 15 phase-order errors with the inputs
changing at the stated 0.50 ns hold (build/analysis/control_sf_m40_0v75, 2026-12-24), and 0 errors with the
inputs held 1.0 ns (the same deck with thold = 1000p in a scratch copy). So at 0.75 V, sf, cold the input
latches close later than 0.50 ns after the pin's edge, as they did at 0.85 V with 0.2 ns (below): the
floor is the latches' hold. The fix is a design change not made yet (close the latches from an earlier
tap of the clock buffer, or delay A, D and WE into them and restate the setup); until then the
datasheet states the macro's floor from the map and the model's from the margins, and the model is not a
functional sign-off below 0.85 V.

After the periphery rebuild (input delays, transmission-gate latches; see below) the map was run again
down to 0.60 V (`make shmoo`, 21 runs, 2026-12-25, doc/data/shmoo.csv): every point passes from 0.65 V at
-40, 27 and 85 C and at 0.60 V at 27 and 85 C; sf, -40 C, 0.60 V gives 256 wrong bits, with no write
wordline rising. The control bench at that point (design run, build/design/control_sf_m40_0v60) latches
none of the new inputs: 164 wrong latched bits, 54 wrong wordlines. With A0's path and the latch clock
saved (a copy of its deck, 130 ns), the fall sequence is the cause: CLK falls at 51.4 ns, OLE falls near
70 ns and PCH_B near 75 ns, so the latches open (latch_open reaches 0.51 V) only about 1 ns before the next
rising edge at 76.4 ns, and latch_open_b, the skewed inverter after it (NMOS 0.50 um against PMOS 2.00 um),
has not switched when CLK rises, so the transmission gates do not pass the input. The same copy with the inputs held
5 ns after each edge gave the same 164 wrong bits, so it is not the hold. At sf, -40 C the model's `vmin`
(the cell's four-sigma floor) is 0.60 V too: the periphery's fall sequence and the cell end at about the
same supply there, and at 20 MHz the fall sequence ends first. Not yet built: a fall sequence that is short
at low supply, and a stated minimum low phase.

## The highest clock at 0.85 V is set by the fall sequence

`make fmax` (2026-12-25, doc/data/fmax.csv) found that the checkerboard at 0.85 V, -40 C passes up to
60 MHz at ss (fails at 65 MHz) and up to 90 MHz at sf (fails at 95 MHz). Each failure reads 256 wrong bits
with no write wordline rising. The control bench at ss, -40 C, 0.85 V (design runs) gives 164 wrong latched
bits and 54 wrong wordlines at 65 MHz, and at 60 MHz no wrong latched bit but 4 wordline errors, among
them a wordline not addressed that rises to 0.54 V (above VDD/2); the macro's read-back at 60 MHz still
finds no wrong bit. The wordline-to-PCH_B
gap there is 3.88 ns at both clocks, so at 65 MHz (a 7.7 ns low phase) the latches open too late for the
inputs to pass through them and through the decoder before the next rising edge. The checkerboard's 60 MHz
is therefore no rating: the datasheet keeps 20 MHz at 0.85 V. The fix is the same as for the 0.60 V floor
above: a shorter fall sequence and stated minimum clock phases, not yet built.

## The periphery rebuilt for timing

The specification's macro had three faults in its periphery: the input latches needed a hold of 0.50 ns
(0.2 ns was too little at ss, -40 C, 0.85 V, and 0.50 ns too little at sf, -40 C, 0.75 V), the replica
detector's regenerative flip stopped the transient at fs, -40 C, 0.85 V, and a clocked keeper's floating
stack node in every latch was kicked 0.2 V above VDD. The entries below are the rebuild's failures.

### A regenerative detector cannot be replaced by a ratioed inverter alone

Without its feedback PMOS, the detector (NMOS 1.00/0.13 um, PMOS 0.15/1.00 um) trips 83 mV above the
pass gates' Vtn at ff, 85 C, 1.32 V (Vtn: 100 nA x W/L at 50 mV, the lower of PG_rw and PG_w; DC design
runs). Lowering the trip by ratio alone (NMOS 2.0 um, PMOS 0.15/4.0 um) made the detector 3.8 ns slow at
ss, -40 C, 1.08 V, where the 100 MHz low phase is 5 ns. The fix takes the lower threshold of a long NMOS
in this kit (its halo implants): NMOS 2.00/0.50 um with the 0.15/1.00 um PMOS trips 41 mV or more below
Vtn at every corner, both temperature ends and 0.75, 0.85 and 1.32 V, and costs 0.2 ns (1.06 against
0.86 ns at ss, -40 C, 1.08 V). The second stage's PMOS is long (0.15/0.30 um) so that it conducts little
while the first stage's slow edge crosses over, which lowered the trip margin to 36 mV at ff, 85 C,
1.32 V (row `replica_trip`, `make trip`).

### The default charge tolerance still stops the transients

With the new latches and detector the control bench at sf, -40 C, 0.75 V still stopped at the default
chgtol, 209 ns in ('Timestep too small', design run). With every node saved, the last accepted step
(0.6 ns, as the input latches opened) had kicked a write driver's tri-state inner node (between the D and
WENB PMOS of `wdrv`) to 0.96 V, 0.21 V above VDD, and a decoder NAND3 stack node to -0.16 V in an earlier
case; from there no step converged. Such a node floats whenever both devices beside it are off and is
kicked by its gate's edge, so every tri-state and NAND stack has one. Recorded attempts (design runs of
`macro_rw`, 0.85 V at 20 MHz or 0.75 V at 10 MHz, and of the control bench):

| options | control, sf, -40 C, 0.75 V | macro_rw, fs, -40 C, 0.85 V | macro_rw, ss, -40 C, 0.75 V | macro_rw, tt, 1.2 V, 100 MHz |
|---|---|---|---|---|
| default (chgtol 1e-14) | stops at 209 ns | | | 0 wrong bits, 43,911 iterations, 8,160 points, 893 s |
| default and gmin = 1e-11 | stops at 810 ns | stops at 206 ns | stops at 1.22 us | |
| chgtol = 5e-15 | | stops at 1.40 us | stops at 3.42 us | 0 wrong bits, 46,824 iterations, 10,491 points, 949 s (sf, -40 C, 0.75 V: 0 wrong bits) |
| chgtol = 1e-15 | 0 errors | 0 wrong bits | 0 wrong bits | 0 wrong bits, 67,051 iterations, 17,644 points, 1,310 s |

The old periphery at tt, 1.2 V, 100 MHz with chgtol 1e-15 took 67,754 iterations, 17,606 points and
1,175 s (design run, the landed commit f5cbb5b). The CPU seconds were measured with other runs on the
machine and compare only roughly. Both gmin and a node shunt of 1e12 ohm moved the stop or hid it on the
first failing case, but a shunt of 1e11 ohm stopped there again: they move the step sequence, not the
cause. The decks keep chgtol 1e-15; the CI time is in `signoff/pending` (`ci_time`).

### A narrow input delay did not track the latch's close at low supply

The first input delay copied the two latch-clock stages scaled down to 0.15 um devices. Its delay against
the close (CLK 50 % to latch_open_b 50 %) was 1.23 times at ss, -40 C, 0.85 V and 1.27 times at ff,
85 C, 1.32 V, but 1.04 times at sf, -40 C, 0.75 V, and at ss, -40 C, 0.75 V a windowed input was caught
half-way (design runs). The cause is the narrow-width effect: at 0.75 V, cold, a 0.15 um sg13_lv NMOS
carries 1.6 (ss) to 1.8 (sf) times the current a micron of a 0.80 um one, and 1.35 times at ff, 1.32 V
(DC design runs). The fix draws the clock stages' devices as fingers of the delay's widths (LATCHN0 to
N2 five 0.16 um fingers, LATCHBP five 0.40 um), so both sides carry the same current a micron: the delay
is then 1.64 (ss, 0.75 V), 1.45 (sf, 0.75 V), 1.60 (ss, 0.85 V) and 1.50 (ff, 1.32 V) times the close,
for both data edges (design runs of the control bench with the final delay). Under mismatch, 11
fixed-seed samples of `ctrl` alone (its pins driven as in the macro benches, inputs changing 50 ps after
each rising edge, 84 latch edges a sample; design runs with the kit's mismatch corners) gave, as the
delayed input's arrival at its latch less the close: at sf, -40 C, 0.75 V at least 75 ps (mean 433 ps),
and at ff, 85 C, 1.32 V at least 86 ps (mean 132 ps). Every latch kept the value it held at the edge.

### A literal copy of the clock stages took 16 uA

The input delay first copied both clock stages with their gate loads (0.16/0.40 um inverters, 1.5 um
NMOS and PMOS gate loads and 4 fF of wire a stage). `macro_idd` then gave 126.4 uA at tt, 1.2 V, 100 MHz
(design run), against 110.8 uA before the rebuild and the 125 uA that the rebuild had to stay under. A
D toggle cost 14.4 fJ in the delay alone. The delay is now two inverters with each device stacked two
high and 2.8 fF of wire a stage: the same delay within 10 % at tt and ff and longer at 0.75 V, 6.9 fJ a
toggle (DC and transient design runs of the delay alone), and `macro_idd` 120.1 uA (design run).

### The setup grew with the input delay

The address reaches the decoder through the input delay, so it must arrive that much earlier for the
row to be decoded before WLEN rises. With inputs valid only over a window (control bench, design runs),
CLK to the far-end wordline was 1.407 ns with 2.0 ns of setup at ss, -40 C, 0.85 V, against 1.385 ns
with inputs settled long before; with 1.4 ns of setup it was 1.81 ns (no wrong bit, but the read access
grows). At 0.75 V, -40 C, 2.4 ns left the wordline unchanged at sf, but ss needed 4.6 ns (with 4.0 ns it
rose 0.23 ns late). The stated setup is therefore 2.0 ns from 0.85 V (it was 0.30 ns) and 4.6 ns at
0.75 V, and the stated hold 0.05 ns (it was 0.50 ns). At the fast end, 0.4 ns of setup already left the
wordline unchanged (ff, 85 C, 1.32 V).

### A window near the setup boundary leaves a latch metastable

With 1.0 ns of setup at ss, -40 C, 0.85 V the delayed input was still rising when the latch closed, two
address latches were left at 0.36 V, and Gear with 2 ns steps held that unstable state for 10 ns before
no step converged at 536 ns (design run, every node saved): implicit integration with steps much longer
than the loop's time constant damps its growth. The window bench runs at the stated setup, where the
delayed input has settled well before the close.

### The model's energy a cycle was 20 % low

The model gave 1.055 pJ a cycle at tt, 1.2 V, 100 MHz against 1.33 pJ from `macro_idd`. With a supply of
its own for each block in the idd pattern (a design run whose total matched `macro_idd`), four causes
showed: a write of 0 over stored 1s was never counted (WL_rw rises before WEN, the cells pull BLRW down
and the write driver restores it, about 21 fJ a bit), the input pins' toggles were not counted, the
sense inputs sat off the bitlines in the front-end deck and lost their share of the precharge, and the
column deck raised WEN with WLEN and with a light load. `model_check` now counts both writes, each pin
group's toggle, the sense stages on the bitlines and ctrl's own phase timing; its energy a cycle came
within 1.3 % of `macro_idd` at tt (design run: 1.501 against 1.521 pJ).

## The fall sequence rebuilt

At ss, -40 C, 0.85 V the fall sequence (CLK's fall to PCH_B low and both latch clocks open) took 7.8 ns:
CLK to WL_rw 50 % 1.41 ns, the replica detector's first stage (a 0.15/1.00 um PMOS pull-up against a
2.00/0.50 um NMOS, tripping below Vtn) 1.7 ns, replica_high to WEN 0.8 ns, WEN to PCH_B 0.8 ns, then
latch_open 1.0 ns after PCH_B (three PMOS of 0.80 um in series) and latch_open_b 1.4 ns after that (a
0.50 um NMOS against 42 gates and 16 fF). A detector that trips below Vtn must match its pull-up to a
sub-threshold pull-down, so it is slow wherever the supply is low. Design runs of a short bench (ctrl
and rowdec with row 0's cells and wires, the write drivers, precharge and output latches as loads; the
committed `benches/blocks/fall.sp` is the same) took these steps, each measured at ss, -40 C, 0.85 V:

| step | fall sequence | note |
|---|---|---|
| the landed periphery | 7.82 ns | latch_open_b last |
| detector two ordinary inverters; replica driver 0.20 um (three times weaker than the real 0.60 um); latch_open = CLK nor replica_high instead of waiting for WEN and OLE; WEN, OLE, WLEN drivers doubled | 4.05 ns | |
| rowdec's WLEN PMOS and wordline pull-downs doubled | 3.14 ns | trip 1.86 ns after the last wordline is below Vtn: the replica is too slow |
| replica pull-down two-thirds of the real one | 2.26 ns | race margin 0.13 ns at ff, 85 C, 1.32 V |
| wide enable PMOS pairs, PCH_B stack and latch opening | 2.06 ns | |
| wider WLEN driver and wordline gates | 1.75 ns | but the latches' close (latch_open_b's rise) slowed from 0.60 to 0.77 ns and the WL_rw rise at ss, -40 C, 1.08 V from 0.58 to 0.86 ns: every device widened for the fall loads the opposite edge of the stage before it |
| NMOS stacks widened with the drivers they drive; latch opening narrower | 2.23 ns | close 0.64 ns |
| LATCHN0 (the close) seven 0.16 um fingers instead of five, latch opening 2.4 um, LATCHBN 3.0 um, detector PMOS 2.0 um | 1.85 ns | close 0.607 ns against 0.601 before, so the input chains keep lagging it as before |

The last one is the design. Its race (the first of WEN, OLE, PCH_B and latch_open moving, less the last
real wordline going below the pass gates' Vtn) is positive at all 30 points of the five corners, -40 and
85 C and 0.75, 0.85 and 1.32 V in the design runs, least 0.117 ns at ff, -40 C, 1.32 V; the fall
sequence is 3.54 ns at ss, -40 C, 0.75 V, the stretch supply. The closes stay within 3 % of the landed
ones at ss, -40 C, 0.85 and 1.08 V and at ff, 85 C, 1.32 V, and are 6 % earlier at sf, -40 C, 0.75 V.
The rises that the fall's devices load move later: WL_rw at ss, -40 C, 1.08 V by about 0.19 ns (the read
access) and WL_w at ss, -40 C, 0.85 V by about 0.6 ns, inside the 25 ns high phase of 20 MHz.
What the rebuild costs, in the whole macro on commit 825f751 (runs V, `signoff sim`): the supply current of
`macro_idd` at tt, 1.2 V, 100 MHz rose from 120.1 to 137.7 uA (limit 200 uA), about 0.2 pJ a cycle in the
wider WLEN driver and wordline gates, the precharge stack and the enable drivers; the read access at ss,
1.08 V rose from 1.354 to 1.556 ns at -40 C and from 1.348 to 1.556 ns at 85 C (limit 4 ns, stretch 3 ns),
the later WL_rw rise. The window bench gives the same windows at the pins as before within 0.02 ns and 0
wrong bits at all three points and at 50 MHz; its fall sequence is 1.85 ns at ss, -40 C, 0.85 V, 0.35 ns at
ff, 85 C, 1.32 V and 2.27 ns at sf, -40 C, 0.75 V.
The DC row `replica_trip` (the detector's trip below Vtn) no longer describes this detector, which trips
above VDD/2 on a replica that falls later than every real wordline; the transient row `fall_trip` takes
its place at the same 30 points, with Vtn from the same constant-current definition.

## CI levers measured on the rebuilt fall sequence

The first 24 cycles of `macro_rw` at tt, 1.2 V, 100 MHz (16 writes and 8 reads; design runs, eight
runs sharing the machine's eight cores, so the seconds compare only roughly; one run each):

| deck | options | Newton iterations | accepted / rejected points | CPU s |
|---|---|---|---|---|
| landed periphery | Gear, KLU, chgtol 1e-15 (the decks') | 25,061 | 4,884 / 1,713 | 767 |
| landed periphery | default chgtol | 16,120 | 2,506 / 506 | 519 |
| landed periphery | chgtol 1e-15, trtol 20 | 17,224 | 3,066 / 960 | 509 |
| landed periphery | chgtol 1e-15, reltol 2e-3 | 18,904 | 3,605 / 1,155 | 591 |
| landed periphery | trapezoidal, chgtol 1e-15 | 17,225 | 3,321 / 914 | 538 |
| landed periphery | chgtol 2e-15 | 19,865 | 3,797 / 1,159 | 591 |
| landed periphery | chgtol 1e-15, vntol 1e-5, abstol 1e-11 | 24,518 | 4,879 / 1,708 | 720 |
| landed periphery | chgtol 1e-15, bypass | 25,061 | 4,884 / 1,713 | 744 |
| landed periphery | chgtol 1e-15, itl4 30 | 25,061 | 4,884 / 1,713 | 746 |
| new fall sequence | chgtol 1e-15 | 23,018 | 4,698 / 1,573 | 675 |
| new fall sequence | default chgtol | 13,601 | 2,506 / 652 | 433 |
| new fall sequence | chgtol 1e-15, itl4 30 | 23,018 | 4,698 / 1,573 | 681 |
| new fall sequence | chgtol 1e-15, reltol 2e-3 | 17,443 | 3,494 / 1,093 | 570 |
| new fall sequence | chgtol 1e-15, reltol 4e-3 | 12,907 | 2,639 / 489 | 383 |

Against the decks' options, the outputs' 50 % crossings in the eight reads move by at most 7.5 ps with
reltol 2e-3, 21 ps with reltol 4e-3 and 24 ps with the default chgtol (about 1.0 ns after CLK). trtol
scales chgtol's term too, so it gives up the small nodes' hold; trapezoidal integration with chgtol
1e-15 stopped `macro_rw` at ss, -40 C, 0.75 V, 10 MHz ('Timestep too small' at 1.115 us, design run).
reltol loosens the relative tolerances only and keeps chgtol's absolute one on the small nodes. Whole
runs of the hard cases on the rebuilt fall sequence (design runs, one each):

| options | macro_rw, fs, -40 C, 0.85 V, 20 MHz | macro_rw, ss, -40 C, 0.75 V, 10 MHz |
|---|---|---|
| chgtol 1e-15, reltol 4e-3 | stops at 679 ns ('Timestep too small', in a write, 4 ns after CLK rises) | not finished (stopped by hand once the other had failed) |
| chgtol 1e-15, reltol 2e-3 | 0 wrong bits, 51,893 iterations, 1,653 s | 0 wrong bits, 54,598 iterations, 1,927 s |

Run K took 70,900 and 72,800 iterations at those two points with the landed periphery and the default
reltol. The control bench at sf, -40 C, 0.75 V, 10 MHz, where the default chgtol had stopped, also ran
through with reltol 2e-3 (0 errors, design run).

With reltol 2e-3 in the shared options line, run L (`.ci/run` in a fresh clone of commit 4fd19df, empty
HOME, 8 cores, 2026-12-26) passed the 374 unit tests, the rule script and `array.toml`, and of the twenty
`macro_rw` runs finished twelve with 0 wrong bits (the five own-supply runs at 100 MHz and seven at 0.85 V;
tt, 1.2 V, 100 MHz took 47,101 iterations and 1,552 CPU s against run K's 67,322 and 2,271), but two
stopped with 'Timestep too small', each in a write: ff, -40 C, 0.85 V at 827 ns (2 ns after CLK rose) and
ss, 85 C, 0.85 V at 2.13 us (3.5 ns after CLK rose). That fails rw_085v, so run L was stopped by hand after
55 minutes. Three of reltol's hard cases had passed and two others failed: a loosened relative tolerance
does not keep the write's flips out of long steps. The shared options line went back to the default
reltol (commit 825f751); the decks keep the include.

## The 0.05 ns hold misses four sigma at sf, -40 C, 0.75 V

`benches/blocks/hold.sp` runs the whole control block (so the shared latch-clock stages carry all 21
latches and their wires) with every input toggling 0.05 ns after every rising edge, and
`measure/hold_mismatch.py` runs it for 200 fixed-seed mismatch samples, taking a sample's hold margin as
the least, over inputs and both data edges, of the time from the close (the later of latch_open falling
and latch_open_b rising through VDD/2) to the input's delay-chain output crossing VDD/2. Design runs on
the rebuilt fall sequence, two samples at a time:

| point | samples | mean | sigma | least | mean - 4 sigma | CPU |
|---|---|---|---|---|---|---|
| sf, -40 C, 0.75 V, 10 MHz | 200 | 0.144 ns | 0.050 ns | -0.0035 ns (seed 39, D13) | -0.055 ns | 3,103 s |
| ss, -40 C, 0.85 V, 20 MHz | 11 (stopped) | 0.252 ns | 0.035 ns | 0.209 ns | 0.112 ns | |
| ff, 85 C, 1.32 V, 100 MHz | 29 (stopped) | 0.081 ns | 0.0035 ns | 0.075 ns | 0.067 ns | |

At sf, -40 C, 0.75 V the falling data edge is the weak one (median 149 ps against about 420 ps for the
rising edge): the chain's stacked NMOS pull-downs are slow at the slow-NMOS corner, cold, while the close
(LATCHBP, PMOS, fast corner for PMOS) is quick, and one draw in 200 lets the new value reach its latch
3.5 ps before the close. The earlier evidence, 11 samples at that point with 75 ps or more, was too few.
The stated hold is therefore not shown at four sigma at the 0.75 V stretch supply; the two points at
0.85 and 1.32 V ran too few samples to say. The bench is not yet a row: at about 15 CPU seconds a
sample it costs 52 CPU minutes a point, more than CI can give it (signoff/pending, `hold_mismatch`).
A leaner bench (one input path with the latch clock's load lumped) and a chain whose falling edge lags
more at the slow-NMOS corner are the next steps.

### A bench of one input path, and chains with doubled pull-downs

The bench is now one data input (D0: its pin driver, delay chain and latch) with the latch-clock stages
and the other 20 latches as their load, typed by `benches/blocks/gen_hold.py` from `cells/gen_ctrl.py`'s
own device tables; signoff runs it once a sample (rows hold_mean_*, hold_sigma_* and their goals), about
1.2 CPU seconds a sample and 4 CPU minutes for 200 at sf, -40 C, 0.75 V. Its figure is the least margin of
the sample's three edges (a rise from rest, a fall and a rise, each after a toggle). The 20 other paths are
one path with every device multiplied (m = 20): with fingers (ng = 20) in place of m, the close came 12
and 28 ps early (latch_open, latch_open_b) against 20 separate paths, and with m it came within 9 ps.
Nominal, sf, -40 C, 0.75 V, on the first chains, the lean bench gave a margin of 0.254 ns for the falling
input and 0.518 ns for the rising one, against 0.249 and 0.512 ns for D0 in the whole control block.

Runs H (design runs, `signoff sim ... hold --samples 200`, two or three at a time; mean, sigma and mean -
4 sigma of the least margin, ns):

| chains | point | mean | sigma | mean - 4 sigma |
|---|---|---|---|---|
| first cut (one 0.16 um NMOS finger, 2.8 fF a stage) | sf, -40 C, 0.75 V | 0.262 | 0.088 | -0.089 |
| first cut | ss, -40 C, 0.85 V | 0.354 | 0.061 | 0.109 |
| first cut | ff, 85 C, 1.32 V | 0.090 | 0.005 | 0.071 |
| every device two fingers, 5.6 fF | sf, -40 C, 0.75 V | 0.209 | 0.066 | -0.055 |
| NMOS two fingers, 4.2 fF | sf, -40 C, 0.75 V | 0.311 | 0.072 | 0.023 |
| NMOS two fingers, 5.6 fF (kept) | sf, -40 C, 0.75 V | 0.519 | 0.082 | 0.193 |
| NMOS two fingers, 5.6 fF (kept) | ss, -40 C, 0.85 V | 0.502 | 0.062 | 0.254 |
| NMOS two fingers, 5.6 fF (kept) | ff, 85 C, 1.32 V | 0.117 | 0.0036 | 0.103 |

The first cut's spread comes from the chains' own devices: doubling every device and the wire (the same
delay) cut sigma by 0.73 for the falling input and 0.68 for the rising one, about the square root of two
that the threshold mismatch of twice the area gives. That alone still missed, and four times the devices
would cost about four times the chains' energy. Doubling the NMOS alone with twice the wire keeps the
pull-down stages' delay with less spread and slows the pull-up stages, so the chain lags the close by
more at every corner: at sf, -40 C, 0.75 V the falling input's mean margin went from 0.264 to 0.574 ns.
The setup pays for it. Before the change, the window bench still read 0 wrong bits with the setup cut to
1.41 ns at ss, -40 C, 0.85 V (stated 2.0 ns) and to 3.49 ns at sf, -40 C, 0.75 V (stated 4.6 ns), at the
pins (design runs, `--at tsetup=1.35e-9` and `3.35e-9`). The hold runs' means put the longer chains'
extra lag at 0.39 ns for a falling input at ss, -40 C, 0.85 V and 0.31 ns at sf, -40 C, 0.75 V (the close
did not move), which by that reckoning leaves the stated setups 0.2 and 0.8 ns over what the bench needed;
the window rows at the stated setup check it.

With the default reltol again, runs V (`signoff sim` of each row's bench on commit 825f751, up to nine runs on
the 8 cores) read the checkerboard back with 0 wrong bits at the 19 of the twenty `macro_rw` points that
finished before these notes were written (fs, 85 C, 0.85 V had not), ff, -40 C and ss, 85 C at 0.85 V among them. Their Newton
iterations against run K's at the same points: tt, 1.2 V 62,211 (67,322); ss, 0.75 V 70,379 (72,800);
ff, -40 C, 0.85 V 62,595 (64,100); ss, 85 C, 0.85 V 64,126 (67,900); fs, -40 C, 0.85 V 67,095 (70,900):
the rebuilt fall sequence saves 3 to 8 %, and the CPU seconds a run were about run K's on this host (about
31 to 35 ms an iteration with nine runs at once). The whole CI of this commit would take about 930 CPU
minutes, so `ci_time` stays open: the next lever is the write's own step (the stops with a loosened reltol
all came 2 to 4 ns after CLK rose in a write).

## The highest clock and the minimum phases on the rebuilt periphery

`make fmax` bisects the seven-cycle window bench (two writes and four reads, inputs valid only over the
stated setup and hold) at 0.85 V at each corner, -40 and 85 C, and `make phases` shortens one clock phase at
a time at ss, -40 C (doc/data/fmax.csv and phases.csv, 2026-12-26). The checkerboard bench would cost seven
times the CPU a run. Three things met while running them:

- `measure/window.py` looked for each input's two changes within a quarter period of the edge, so above
  about 130 MHz it missed the 1.85 ns setup and gave no figure; it now looks within 0.45 of a period, and
  the bench's own limit is about 230 MHz, where an input's return to the other level half a period from the
  edge comes too near its window. Five of the ten points still pass at 230 MHz and are not resolved.
- Sixteen fmax runs and two phase runs started on the input chains before their NMOS were doubled (hold
  under mismatch, above); they were set aside (`build/sweeps/ctrl_before/`, not in the tables) and the
  searches ran those points again, so every run in the tables has the current chains (checked on each
  run's netlist copy). The commit column of the tables is the one checked out when a run started.
- At 1.32 V the 0.5 ns low phase read back with 0 wrong bits but has no figure: the deck's transient ends
  one low phase after the last fall, and that fall sequence (0.47 ns) ran past the end, which
  `measure/fall.py` refuses. The sheet states 0.6 ns, the shortest low phase with a figure.

Where a high phase is too short the two writes are lost and the reads return the words from before them
(23 wrong bits); a wordline pulse too short for the cells to flip would do that, but the waveforms were not
traced. Where a low phase is too short the reads return extra 1s (3 to 31 wrong bits); that was not
analysed either.

## model_check's standby currents at ss, and a CI run on shared cores

Run M (`.ci/run` on commit a62fa4c) stopped `model_check` at ss on its own check that every standby current
of the front-end deck is positive: at 0.85 V, -40 C the array's current was -2.2 pA, averaged over the last
50 ns of a 1 us quiet tail. It relaxes with a time constant of about 0.27 us (-640 pA over the first 0.1 us
after the toggles, -31 pA at 0.8 us), so 1 us was short at the slowest corner; the true leakage there is a
few pA. The tail is now 3 us (commit 97b1f20, run M3). The same point had passed in the landing of commit
a5eb116, with the first input chains; what moved it below zero was not traced.

Run M also lost seven `macro_rw` runs to the bench's 60-minute time-out: for its first 100 minutes the fmax
and phase searches (four runs) and single design runs shared the 8 cores, and the runs started first needed
more than an hour of wall time. They ran again alone as runs M2. The time-out stays at 60 minutes, about
twice a run's CPU time; the whole CI is run with nothing else on the machine.

## Where a macro transient's time goes: the device evaluation, not the model cards

The kit's `sg13_lv_nmos` and `sg13_lv_pmos` are subcircuits that include the PSP model card inside, so
ngspice builds one model card an instance (`xp0:sg13g2_lv_nmos_psp`, ...), about 130 to 190 kB of memory a
device. With nine `macro_rw` runs on the 8 cores an iteration took 31 to 35 ms (runs V), against 25.8 ms
for the same deck alone (design run, 2026-12-26: tt, 1.2 V, 100 MHz, six cycles, 6,032 iterations in
155.5 s), so the cards looked like a memory-bandwidth lever. Measured on a chain of 1,500 kit inverters
(3,000 PSP devices, Gear, KLU, chgtol 1e-15, 20 ns, 14,404 iterations both ways; design runs): the kit's
subcircuits took 224.8 s and 587 MB, the same devices as direct PSP instances sharing one card took 236.8 s
and 394 MB. One card an instance costs memory but no time; the PSP evaluation itself sets the cost (about
5 us a device an iteration), so the remaining levers are fewer iterations, not cheaper ones. Not kept (and
it would have meant replacing the kit's device wrappers in the benches).

## The column and row slices drawn

The write driver, the sense stage and the row slice are now drawn, each by a short Magic script
(`layout/wdrv.tcl`, `layout/sense.tcl`, `layout/rowslice.tcl`, built through `layout/leaf.tcl`), each signed
off alone (`signoff/wdrv.toml`, `sense.toml`, `rowslice.toml`: DRC, LVS, capacitance extraction and one row
on its own short bench at the five corners) and simulated as extracted in every macro row. The column
slices keep the array's 3.90 um pitch and its Metal2 bitline and VDD tracks; the row slice keeps the
1.44 um row pitch and delivers both wordlines on the array's Metal3 tracks. `rowdec` became a wiring level
(one `predec` and 16 `rowslice` instances); the flattened circuit was compared with the old flat netlist
device by device (names, nets, W and L) and by Netgen, both identical, and `macro_idd` read 141.53 uA
against 141.5 (design runs).

Met while drawing (design runs, 2026-12-26):
- wdrv's first DRC run failed on pSD.i (its n-well tie sat inside the p+ implant that reaches 0.30 um past a
  p-channel gate) and on M1.d (seven Metal1 pads under 0.09 um2): the tie moved up under the VDD line, the
  pads grew. LVS matched from the first run.
- wdrv's n-well reaches its top edge and joins the n-well strip of the array's bottom tap row, which sits at
  that row's own edge: a gap under the 0.62 um well spacing would have failed.
- sense is 10.18 um tall for 18 devices: the keeper's 2.00 um gate stands beside the top row, and the two
  transmission gates cross their enables (the OLEB gate of one runs in poly under the latch strap to become
  the other's). Its extracted wiring (11 fF in all) adds about 0.08 ns to the delay at ss (0.489 against
  0.412 ns on the schematic, within the 0.7 ns row).
- The row slice's wordline rise misses the read budget's 0.35 ns share at tt, ss and sf (0.374, 0.565 and
  0.438 ns extracted; 0.351, 0.526 and 0.409 on the schematic): at tt, 0.088 ns go to the NAND3 and
  0.285 ns to the 1.20 um driver pull-up. The whole read access at ss, 1.08 V still fits its 2.0 ns budget,
  so the row stands in `signoff/pending`; wider pull-ups would load the wordline and its gate and move the
  replica race, so they wait for a run of the 30 `fall` points with them.

Cost: the first six cycles of `macro_rw` at tt, 1.2 V, 100 MHz took 6,157 Newton iterations and 156.2 s
with wdrv and sense extracted against 6,032 and 155.5 s before (design runs, alone on the machine). The
replica race with the row slice extracted: least margin 0.106 ns at ff, 85 C, 1.32 V over the 30 `fall`
points (0.104 ns before; design run of the 30 points).

What the extracted slices moved in the whole macro (run N, `.ci/run` on commit f03165b, against run M with
the array alone drawn): the read access at ss, 1.08 V from 1.554 to 1.762 ns, the supply current at tt,
1.2 V, 100 MHz from 141.5 to 158.7 uA, the fall sequence at ss, -40 C, 0.85 V from 1.854 to 1.948 ns (its
row allows 2.0 ns: the row slices' wiring loads WLEN, which the replica follows), and the model's access
error from 1.2-2.1 % to 1.7-6.2 % (the model reads fast; not traced). Every row still met; the replica race
did not move (0.106 ns least).

Two planted faults stopped working with the drawing: `output_latch_polarity` and `wdrv_enable_phase`
patched `cells/sense.spice` and `cells/wdrv.spice`, and the macro now simulates those blocks as extracted
from their layouts, so the patched netlists were never simulated (run N: the first gave no value, its
start state naming a latch node of the mismatched block; the second left the supply current unchanged).
A planted bug has to be drawn where the circuit now comes from. The write driver's is now a patch of
`layout/wdrv.tcl` (its BLRW pull-down's gate piece joined in poly to the WENB piece above it, with its WEN
contact gone), rebuilt by `make layout`: 364.4 uA against the 200 uA limit (run F2). The latch's, whose
two transmission gates cross their enables in poly and three metal layers, is not drawn yet and stands in
`signoff/pending`.

The latch's bug is now drawn too (`tests/faults/output_latch_polarity.patch`, a patch of
`layout/sense.tcl`, rebuilt by `make layout`): the poly net of XBN and XTP is contacted to the OLE line
through a new gate contact under it, the gates of XBP and XTN reach the OLEB strap (a Metal3 jog from the
bay A contact, the bay B pad joined to the strap), and the enable inverter's Metal3 stack moves 0.05 um
right to keep its spacing. The patched layout passes DRC and fails LVS on exactly those four gates
(`signoff run signoff/sense.toml` on a patched copy). Its first run gave no value, like run N's: the
macro benches' start states name the latch nodes `xdut.xs<i>.l` and `.lb`, and a block that fails LVS
keeps only the names labelled in its layout. `layout/sense.tcl` now labels L and LB (labels only, no
ports; LVS still matches), and the patched copy read 31 wrong bits in `macro_window` at ss, -40 C,
0.85 V, 20 MHz (design run, `signoff sim` on a patched copy).


## The charge tolerance on the drawn slices

The landing of commit a162436 (the slices drawn, chgtol 1e-15) did not finish inside CI's 7,200 s; run N
had taken 118 min 18 s on this host. The decks' chgtol was measured again on the drawn slices (design runs,
2026-12-26, eight runs sharing the 8 cores, so only the iterations compare):

| chgtol | first 10 cycles of `macro_rw`, tt, 1.2 V, 100 MHz | hard points of `macro_rw` (whole runs) |
|---|---|---|
| 1e-15 (the decks' until now) | 10,174 iterations, 2,786 points | run N: fs, -40 C, 0.85 V 69.2k; ss, -40 C, 0.75 V 72.3k; ff, -40 C, 0.85 V 63.6k; sf, -40 C, 0.75 V 66.4k; ss, 85 C, 0.85 V 64.8k |
| 2e-15 | 8,149 | 0 wrong bits at all five: 57.3k, 60.6k, 54.9k, 57.0k, 53.9k |
| 3e-15 | 7,663 | 0 wrong bits at the first three: 52.3k, 54.3k, 48.2k |
| 1e-14 (ngspice's default) | 5,894, 1,345 points | fs, -40 C, 0.85 V stops at 279 ns ('Timestep too small') |
| 1e-15 with maxord 3 or 4 | 10,174, the same steps | - |

With every node saved, the default's stop at fs, -40 C, 0.85 V came right after the even columns' sense
nodes (X, and IX after it) flipped inside one accepted 0.25 ns step in a read, while stack nodes of the
input delay chains stood 0.29 V above VDD and 0.22 V below VSS from earlier kicks. The decks take 3e-15:
with it the window bench gave 0 wrong bits at its four points, its fall sequence at ss, -40 C, 0.85 V
1.964 ns (1.948 with 1e-15; 1.987 with the default: the looser the charge test, the later the edges it
places), and the 30 `fall` points kept the replica race (least margin 0.105 ns at ff, 85 C, 1.32 V, against
0.106). The whole CI on it, run O (`.ci/run` in a fresh clone of commit e778135, 8 cores, nothing else
running), ended SIGNOFF PASS in 85 min 20 s and 636.5 CPU minutes, against run N's 118 min 18 s and 868.1
with 1e-15: the twenty `macro_rw` runs took 0.74 to 0.80 times run N's iterations (tt, 1.2 V, 100 MHz:
48,919 and 1,414 s against 64,648 and 2,033 s), all with 0 wrong bits, and the read access at ss, 1.08 V
moved from 1.762 to 1.770 ns. Two cores would still need about 320 minutes (`ci_time`).

After run O, `make fmax`, `make access-sweep` and `make model-runs` ran again on commit 51553b0 (the slices
drawn, chgtol 3e-15): the highest clock at 0.85 V fell from 140 to 105 MHz at ss, -40 C and from 200 to
155 MHz at tt, -40 C against the search before the slices were drawn (commit 638b474), still above the 50 MHz
that the fall sequence's budget is set for; the read access at ss, -40 C, 0.85 V is 4.46 ns at 20 MHz
(doc/data/).

## CI levers measured on the drawn slices

The landing of commit e6b7e72 (the same circuits and decks as run O) did not finish inside CI's 7,200 s, on
a landing machine slower than run O's. Run Q, the whole CI on that commit on a host slower than run O's, took
113 min 8 s and 835.3 CPU minutes (`macro_rw` at tt, 1.2 V, 100 MHz: 48,919 iterations, as in run O, but
1,912 s of analysis against 1,414). In run Q the twenty `macro_rw` runs took 610 of the CPU minutes and ran in three waves on
the 8 cores (8, 8 and 4 runs, ending at 33.5, 65.3 and 92.4 minutes into the macro's `spec`); the other rows
filled the four free cores of the third wave and ended at 105.3 minutes, `macro_words` (16 minutes, the
project's own row, so scheduled after every locked row) last. A profile of `macro_rw` (perf, 3 cycles at tt,
1.2 V): 46 % in the PSP model's evaluation, 14 % in libm's pow, log and exp that it calls, 6 % in its
Jacobian and right-hand-side loads; KLU's solve is a few per cent. Of the 145 accepted time points a cycle
(tt, 1.2 V, 100 MHz), 38 % fall in the 0.85 ns after CLK falls (the fall sequence and the bitlines'
precharge) and 28 % in the 0.5 ns after CLK rises.

Design runs W, 2026-12-27, on `signoff sim`'s run folders of commit e6b7e72 with the options line or the
pin sources changed, up to eight runs sharing the 8 cores (so only the iterations compare). The first 24
cycles of `macro_rw` at tt, 1.2 V, 100 MHz (16 writes, 8 reads), against the decks' line (Gear, KLU, chgtol
3e-15):

| change | Newton iterations | accepted points | outputs' 50 % crossings against the decks' line |
|---|---|---|---|
| none (the decks' line) | 18,029 | 3,486 | - |
| reltol 1.5e-3 | 15,550 (0.86) | 3,000 | within 10.0 ps |
| chgtol 4e-15 | 16,739 (0.93) | 3,232 | within 4.1 ps |
| minbreak 30 ps (the clock ramp's end and the inputs' ramp start, 12 ps apart, merged) | 17,484 (0.97) | 3,189 | within 24.0 ps |
| ngspice's default chgtol, cshunt 1e-17 (a capacitor from every node to ground) | 13,831 (0.77) | 2,518 | within 14.3 ps |
| cshunt 1e-17 alone | 18,015 (1.00) | 3,484 | - |

Whole runs:

| change | point | outcome |
|---|---|---|
| the pins' PWL sources as behavioural sources pwl(time, ...), which set no breakpoints | tt, 1.2 V, 100 MHz | stops at 14.93 ns ('Timestep too small'), 40 ps before a CLK ramp |
| default chgtol, cshunt 1e-17 | fs, -40 C, 0.85 V, 20 MHz | stops at 78.9 ns |
| default chgtol, cshunt 1e-16 | ss, -40 C, 0.75 V, 10 MHz | stops at 260.3 ns, in a write: WL_w1 rises from -0.02 to 0.67 V inside one step, with the input chains' stack nodes at 1.015 V (VDD 0.75 V) and -0.25 V |
| Sparse instead of KLU, default chgtol | fs, -40 C, 0.85 V, 20 MHz | stops at 278.9 ns, as KLU did |
| chgtol 4e-15 | fs, -40 C, 0.85 V, 20 MHz | 0 wrong bits, 48,672 iterations (run O 52.3k) |
| chgtol 4e-15 | ss, -40 C, 0.75 V, 10 MHz | 0 wrong bits, 51,088 (54.3k) |
| reltol 1.5e-3 | ff, -40 C, 0.85 V, 20 MHz | 0 wrong bits, 43,117 (48.2k) |
| reltol 1.5e-3 | ss, 85 C, 0.85 V, 20 MHz | 0 wrong bits, 43,061 (49.6k) |
| reltol 1.5e-3 | fs, -40 C, 0.85 V, 20 MHz | 0 wrong bits, 44,300 (52.3k) |

Each stop named the bench's CLK driver's inner node (`xdclk.net1`) as the trouble, but the saved nodes show
the cause where the earlier default-chgtol stop had it: with a loose charge test the input chains' stack nodes
float past the rails and a whole wordline edge lands inside one step. Seven further whole runs with the
default chgtol and cshunt (1e-16 at fs, -40 C, 0.85 V and 1e-17 at ss, -40 C, 0.75 V after about 20
minutes; 1e-16 at five other points after about 7) were stopped by hand, undecided, once the stop above had
ruled that line out. The breakpoints cost little, and
merging them moves the clock edge that the bench launches its inputs against.

Kept: the functional benches, `macro_rw` and `macro_words`, whose only figure is the count of wrong bits
read back, take reltol 1.5e-3 in a line of their own (`benches/options_function.inc`); every timing, current
and block bench keeps the shared line. A second set of whole runs with the kept line (design runs W2, below)
covers the supply corners that the first set did not. `make test` now runs the unit tests, the rule script
and the leaf blocks' configurations beside the macro's sign-off instead of before it (about two minutes of
wall time).

Design runs W2 (`signoff sim` of `macro_rw` with the kept line, eight at once on the 8 cores, 2026-12-27):
0 wrong bits at ss, -40 C, 0.75 V, 10 MHz (47,349 iterations; run O 54.3k), sf, -40 C, 0.75 V (45,395;
51.7k), ss, -40 C, 1.08 V, 100 MHz (44,270; 50.9k), sf, -40 C, 0.85 V, 20 MHz (44,349; 50.6k) and tt, -40 C,
0.85 V (45,522; 51.3k), and at three points colder than any row names for them, tt, ff and fs at -40 C,
0.75 V, 10 MHz (46,072, 46,016 and 47,787 iterations).

Run R, the whole CI on commit f35a8ce (this line and `make test`'s new order; `.ci/run` in a fresh clone with
the specification's lock beside it, empty HOME, run Q's host, nothing else running): SIGNOFF PASS on
`sram16x16.toml` (52 of 52, goals 23 of 23, faults 4 of 4), the leaf configurations as before, in 90 min 55 s
and 682.6 CPU minutes against run Q's 113 min 8 s and 835.3. The twenty `macro_rw` runs took 0.85 to 0.91 times
run Q's iterations and 511.0 CPU minutes against 610.5, all with 0 wrong bits, and ended 75.3 minutes into
`spec` (run Q 92.4); `macro_words` took 21,743 iterations against 25,346. The table of figures (`values.csv`)
is run Q's to the last digit; the least `wl_pch_gap_ns` moved from 0.213 to 0.212 ns at ff, 1.32 V and from
0.530 to 0.531 ns at 0.85 V. Two cores would still need about 340 minutes (`ci_time`).
