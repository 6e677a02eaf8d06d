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
