macro_rw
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
.include benches/macro_rw.pwl
.include benches/macro_rw.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

* outputs, and the write wordlines against precharge for the gap figure
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
+ v(xdut.pch_b) v(xdut.wlw0) v(xdut.wlw1) v(xdut.wlw2) v(xdut.wlw3) v(xdut.wlw4) v(xdut.wlw5) v(xdut.wlw6) v(xdut.wlw7) v(xdut.wlw8) v(xdut.wlw9) v(xdut.wlw10) v(xdut.wlw11) v(xdut.wlw12) v(xdut.wlw13) v(xdut.wlw14) v(xdut.wlw15) 
run
rusage time traniter tranpoints
wrdata macro_rw.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
+ v(xdut.pch_b) v(xdut.wlw0) v(xdut.wlw1) v(xdut.wlw2) v(xdut.wlw3) v(xdut.wlw4) v(xdut.wlw5) v(xdut.wlw6) v(xdut.wlw7) v(xdut.wlw8) v(xdut.wlw9) v(xdut.wlw10) v(xdut.wlw11) v(xdut.wlw12) v(xdut.wlw13) v(xdut.wlw14) v(xdut.wlw15) 
.endc
.end
