* Transient options shared by the macro, block and model decks (doc/design-notes.md)
*
* Gear and KLU (15 % faster than Sparse). chgtol = 1e-15 C: every tri-state and NAND stack has a node
* that floats while both devices beside it are off and is kicked past a rail when its gate moves inside
* a long accepted step (a write driver's inner node at 0.96 V at sf, -40 C, 0.75 V); with ngspice's
* default chgtol (1e-14 C, some 50 times a minimum gate's charge) the charge test accepts 0.5 ns steps
* across such edges and no later step converges ('Timestep too small'). Measured: the default stops the
* control bench at sf, -40 C, 0.75 V; with gmin = 1e-11 it stops there too and macro_rw at fs, -40 C,
* 0.85 V and ss, -40 C, 0.75 V; chgtol = 5e-15 stops macro_rw at those two; 1e-15 runs them all.
* reltol = 2e-3 loosens only the relative tolerances and keeps chgtol's hold on the small nodes: on the
* first 24 cycles of macro_rw at tt, 1.2 V, 100 MHz it takes 0.76 times the iterations of the default
* reltol and moves the outputs' crossings by 7.5 ps at most (under 1 %); it runs macro_rw through at fs,
* -40 C, 0.85 V and at ss, -40 C, 0.75 V, where reltol = 4e-3 (0.56 times the iterations) stopped the
* first ('Timestep too small' at 679 ns) and the default chgtol stops the control bench.
* The decks' maximum step, one period, takes 8 % fewer time points than per/20.
.options method=gear klu chgtol=1e-15 reltol=2e-3
