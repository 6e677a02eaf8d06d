macro_keeper
.lib cornerMOSlv.lib mos_ff
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/rowdec.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include cells/ctrl.spice
.include cells/array.spice
.include cells/sram16x16.spice
.include sg13g2_stdcell.spice
.param vdd=1.32 fclk=100e6
* the read of 0s holds CLK high for thigh, 0.1 us over the 15 us that the row asks at the pin
* inputs launched at the stated hold, 0.05 ns after each rising edge at the pins
.param per={1/fclk} tedge=50p thold=50p thigh=15.1u tstretch={thigh-per/2}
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
.include benches/macro_keeper.pwl
.include benches/macro_keeper.ic

* The bitlines droop on leakage alone during the long phase, so a 50 ns step limit follows them closely.
.tran 1n {(cycles+0.5)*per+tstretch} 0 50n uic

* clock, outputs and the read bitlines
.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.blrw0) v(xdut.blrw1) v(xdut.blrw2) v(xdut.blrw3) v(xdut.blrw4) v(xdut.blrw5) v(xdut.blrw6) v(xdut.blrw7)
+ v(xdut.blrw8) v(xdut.blrw9) v(xdut.blrw10) v(xdut.blrw11) v(xdut.blrw12) v(xdut.blrw13) v(xdut.blrw14) v(xdut.blrw15)
run
rusage time traniter tranpoints
wrdata macro_keeper.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.blrw0) v(xdut.blrw1) v(xdut.blrw2) v(xdut.blrw3) v(xdut.blrw4) v(xdut.blrw5) v(xdut.blrw6) v(xdut.blrw7)
+ v(xdut.blrw8) v(xdut.blrw9) v(xdut.blrw10) v(xdut.blrw11) v(xdut.blrw12) v(xdut.blrw13) v(xdut.blrw14) v(xdut.blrw15)
.endc
.end
