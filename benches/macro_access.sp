macro_access
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/rowdec.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include cells/ctrl.spice
.include cells/array.spice
.include cells/sram16x16.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 fclk=100e6
.param per={1/fclk} tedge=50p thold=500p
* Gear, KLU and chgtol = 1e-15 C. ngspice's truncation test lets each device charge err by
* reltol x max(|q|, chgtol); the default chgtol, 1e-14 C, is some 50 times the gate charge of a
* minimum device here (about 2e-16 C), so the test passed a latch flip inside one 0.5 ns step and no
* later step converged ('Timestep too small') at slow, cold corners. With 1e-15, macro_window at ss
* and sf and macro_rw at sf (-40 C, 0.85 V) ran through where the default, trtol = 3, reltol = 1e-4 or
* cshunt stopped; it costs 1.5 times the Newton iterations (macro_rw, tt, 1.2 V, 100 MHz: 67,754
* against 45,192). KLU is 15 % faster than Sparse, and a maximum step of one period 8 % faster than
* per/20 (doc/design-notes.md).
.options method=gear klu chgtol=1e-15

.include benches/macro_pins.inc
.include benches/macro_access.pwl
.include benches/macro_access.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

* clock at the macro pin and outputs
.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
run
rusage time traniter tranpoints
wrdata macro_access.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
.endc
.end
