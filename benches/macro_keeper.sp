macro_keeper
.lib cornerMOSlv.lib mos_ff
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
.param vdd=1.32 fclk=100e6
* the read of 0s holds CLK high for thigh, 0.1 us over the 15 us that the row asks at the pin
* inputs launched at the stated hold, 0.05 ns after each rising edge at the pins
.param per={1/fclk} tedge=50p thold=50p thigh=15.1u tstretch={thigh-per/2}
* transient options shared by every macro and block deck
.include benches/options.inc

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
