macro_window
.lib cornerMOSlv.lib mos_ss
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/rowdec.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include cells/ctrl.spice
.include cells/array.spice
.include cells/sram16x16.spice
.include sg13g2_stdcell.spice
.param vdd=0.85 fclk=20e6
* inputs valid only from the stated setup before each rising edge to the stated hold (0.05 ns) after it,
* at the macro pins: 2.0 ns of setup from 0.85 V, 4.6 ns at 0.75 V. Each input has the clock's driver and
* wire (macro_pins.inc), so a pin lags its PWL edge about as CLK does; rising and falling edges still
* differ by up to 0.12 ns at 0.75 V (sf, -40 C), so the PWL window is 150 ps short of the stated setup and
* 5 ps short of the stated hold. The pin rows check the window at the pins.
.param per={1/fclk} tedge=50p
.param tsetup={(vdd < 0.8 ? 4.6n : 2.0n) - 150p} thold=45p
* Gear, KLU and chgtol = 1e-15 C. The periphery's latches and replica detector have no floating node
* or one-step regenerative loop any more, but every tri-state and NAND stack still has a node that floats
* and is kicked past a rail when its gate moves inside a long accepted step (a write driver's inner
* node at 0.96 V at sf, -40 C, 0.75 V): with ngspice's default chgtol (1e-14 C, some 50 times a minimum
* gate's charge) the charge test accepts 0.5 ns steps across such edges and no later step converges
* ('Timestep too small'). Measured (doc/design-notes.md): the default stops the control bench at sf,
* -40 C, 0.75 V; the default with gmin = 1e-11 stops it too, and macro_rw at fs, -40 C, 0.85 V and at
* ss, -40 C, 0.75 V; chgtol = 5e-15 stops macro_rw at those two, and 1e-15 runs both. It costs 1.5 times
* the default's Newton iterations (macro_rw at tt, 1.2 V, 100 MHz).
* KLU is 15 % faster than Sparse, and a maximum step of one period 8 % faster than per/20.
.options method=gear klu chgtol=1e-15

.include benches/macro_pins.inc
.include benches/macro_window.pwl
.include benches/macro_window.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

* clock and inputs at the macro pins, and the outputs
.control
save v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
rusage time traniter tranpoints
wrdata macro_window.dat v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
