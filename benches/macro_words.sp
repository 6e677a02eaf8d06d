macro_words
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/predec.spice
.include cells/rowslice.spice
.include cells/rowdec.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include cells/ctrl.spice
.include cells/array.spice
.include cells/sram16x16.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 fclk=100e6
* inputs launched at the stated hold, 0.05 ns after each rising edge at the pins
.param per={1/fclk} tedge=50p thold=50p
* transient options of the functional benches (wrong bits only; every timing bench takes benches/options.inc)
.include benches/options_function.inc

.include benches/macro_pins.inc
.include benches/macro_words.pwl
.include benches/macro_words.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

* outputs, and the write wordlines against precharge for the gap figure
.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
+ v(xdut.pch_b) v(xdut.wlw0) v(xdut.wlw1) v(xdut.wlw2) v(xdut.wlw3) v(xdut.wlw4) v(xdut.wlw5) v(xdut.wlw6) v(xdut.wlw7) v(xdut.wlw8) v(xdut.wlw9) v(xdut.wlw10) v(xdut.wlw11) v(xdut.wlw12) v(xdut.wlw13) v(xdut.wlw14) v(xdut.wlw15) 
run
rusage time traniter tranpoints
wrdata macro_words.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) 
+ v(xdut.pch_b) v(xdut.wlw0) v(xdut.wlw1) v(xdut.wlw2) v(xdut.wlw3) v(xdut.wlw4) v(xdut.wlw5) v(xdut.wlw6) v(xdut.wlw7) v(xdut.wlw8) v(xdut.wlw9) v(xdut.wlw10) v(xdut.wlw11) v(xdut.wlw12) v(xdut.wlw13) v(xdut.wlw14) v(xdut.wlw15) 
.endc
.end
