* Transient options shared by the macro, block and model decks (doc/design-notes.md)
*
* Gear and KLU (15 % faster than Sparse). chgtol = 1e-15 C: every tri-state and NAND stack has a node
* that floats while both devices beside it are off and is kicked past a rail when its gate moves inside
* a long accepted step (a write driver's inner node at 0.96 V at sf, -40 C, 0.75 V); with ngspice's
* default chgtol (1e-14 C, some 50 times a minimum gate's charge) the charge test accepts 0.5 ns steps
* across such edges and no later step converges ('Timestep too small'). Measured: the default stops the
* control bench at sf, -40 C, 0.75 V; with gmin = 1e-11 it stops there too and macro_rw at fs, -40 C,
* 0.85 V and ss, -40 C, 0.75 V; chgtol = 5e-15 stops macro_rw at those two; 1e-15 runs them all.
* The default reltol (1e-3) stays: reltol = 2e-3 (0.76 times the iterations on the first 24 cycles of
* macro_rw at tt, 1.2 V, 100 MHz) ran the own-supply checkerboard at all five corners, but stopped it at
* ff, -40 C, 0.85 V (827 ns) and at ss, 85 C, 0.85 V (2.13 us), each during a write, and reltol = 4e-3
* stopped it at fs, -40 C, 0.85 V (679 ns), also in a write (design notes).
* The decks' maximum step, one period, takes 8 % fewer time points than per/20.
.options method=gear klu chgtol=1e-15
