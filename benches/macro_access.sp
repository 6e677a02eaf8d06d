macro_access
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
* transient options shared by every macro and block deck
.include benches/options.inc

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
