* Transient options shared by the macro timing, block and model decks (doc/design-notes.md); the functional
* benches macro_rw and macro_words take benches/options_function.inc, the same line with reltol 1.5e-3
*
* Gear and KLU (15 % faster than Sparse). chgtol = 3e-15 C: every tri-state and NAND stack has a node
* that floats while both devices beside it are off and is kicked past a rail when its gate moves inside
* a long accepted step (a write driver's inner node at 0.96 V at sf, -40 C, 0.75 V); with ngspice's
* default chgtol (1e-14 C, some 50 times a minimum gate's charge) the charge test accepts 0.25 to 0.5 ns
* steps across such edges and no later step converges ('Timestep too small'). On the drawn slices the
* default still stops macro_rw at fs, -40 C, 0.85 V (279 ns, as the even columns' sense nodes flip inside
* one 0.25 ns step, with input-chain stack nodes 0.29 V above VDD and 0.22 V below VSS). 2e-15 ran
* macro_rw through with 0 wrong bits at the five points where looser settings had stopped it (fs and ff,
* -40 C, 0.85 V; ss and sf, -40 C, 0.75 V; ss, 85 C, 0.85 V), in about 0.84 times the iterations of
* 1e-15; 3e-15 ran three of them (fs and ff, -40 C, 0.85 V; ss, -40 C, 0.75 V) with 0 wrong bits in
* 0.76 times (design runs), and then all twenty macro_rw points with 0 wrong bits in 0.74 to 0.80 times
* (run O, the README).
* Earlier, on the periphery before the fall sequence was rebuilt, 5e-15 stopped fs, -40 C, 0.85 V and
* ss, -40 C, 0.75 V.
* The default reltol (1e-3) stays: reltol = 2e-3 (0.76 times the iterations on the first 24 cycles of
* macro_rw at tt, 1.2 V, 100 MHz) ran the own-supply checkerboard at all five corners, but stopped it at
* ff, -40 C, 0.85 V (827 ns) and at ss, 85 C, 0.85 V (2.13 us), each during a write, and reltol = 4e-3
* stopped it at fs, -40 C, 0.85 V (679 ns), also in a write (design notes).
* The decks' maximum step, one period, takes 8 % fewer time points than per/20.
.options method=gear klu chgtol=3e-15
