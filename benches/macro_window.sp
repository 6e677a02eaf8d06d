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
* inputs valid only from the stated setup before each rising edge to the stated hold after it
.param per={1/fclk} tedge=50p tsetup=300p thold=500p
.options method=gear klu

.include benches/macro_pins.inc
.include benches/macro_window.pwl
.include benches/macro_window.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

* clock and inputs at the macro pins, and the outputs
.control
save v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
wrdata macro_window.dat v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
