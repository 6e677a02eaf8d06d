macro_window
.lib cornerMOSlv.lib mos_ss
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
.param vdd=0.85 fclk=20e6
* inputs valid only from the stated setup before each rising edge to the stated hold (0.05 ns) after it,
* at the macro pins: 2.0 ns of setup from 0.85 V, 4.6 ns at 0.75 V. Each input has the clock's driver and
* wire (macro_pins.inc), so a pin lags its PWL edge about as CLK does; rising and falling edges still
* differ by up to 0.12 ns at 0.75 V (sf, -40 C), so the PWL window is 150 ps short of the stated setup and
* 5 ps short of the stated hold. The pin rows check the window at the pins.
.param per={1/fclk} tedge=50p
* the clock's high phase: CLK rises at each cycle's start and falls thigh later; half the period unless
* set, as the minimum phase searches set it (benches/sweeps.py phases)
.param thigh={per/2}
.param tsetup={(vdd < 0.8 ? 4.6n : 2.0n) - 150p} thold=45p
* transient options shared by every macro and block deck
.include benches/options.inc

.include benches/macro_pins.inc
.include benches/macro_window.pwl
.include benches/macro_window.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

* clock and inputs at the macro pins, and the outputs; the fall sequence's nodes and every wordline
.control
save v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.pch_b) v(xdut.wen) v(xdut.ole) v(xdut.xctrl.latch_open) v(xdut.xctrl.latch_open_b)
+ v(xdut.wlrw0) v(xdut.wlrw1) v(xdut.wlrw2) v(xdut.wlrw3) v(xdut.wlrw4) v(xdut.wlrw5) v(xdut.wlrw6) v(xdut.wlrw7) v(xdut.wlrw8) v(xdut.wlrw9) v(xdut.wlrw10) v(xdut.wlrw11) v(xdut.wlrw12) v(xdut.wlrw13) v(xdut.wlrw14) v(xdut.wlrw15)
+ v(xdut.wlw0) v(xdut.wlw1) v(xdut.wlw2) v(xdut.wlw3) v(xdut.wlw4) v(xdut.wlw5) v(xdut.wlw6) v(xdut.wlw7) v(xdut.wlw8) v(xdut.wlw9) v(xdut.wlw10) v(xdut.wlw11) v(xdut.wlw12) v(xdut.wlw13) v(xdut.wlw14) v(xdut.wlw15)
run
rusage time traniter tranpoints
wrdata macro_window.dat v(clk) v(we) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata macro_window_fall.dat v(clk) v(xdut.pch_b) v(xdut.wen) v(xdut.ole) v(xdut.xctrl.latch_open) v(xdut.xctrl.latch_open_b)
+ v(xdut.wlrw0) v(xdut.wlrw1) v(xdut.wlrw2) v(xdut.wlrw3) v(xdut.wlrw4) v(xdut.wlrw5) v(xdut.wlrw6) v(xdut.wlrw7) v(xdut.wlrw8) v(xdut.wlrw9) v(xdut.wlrw10) v(xdut.wlrw11) v(xdut.wlrw12) v(xdut.wlrw13) v(xdut.wlrw14) v(xdut.wlrw15)
+ v(xdut.wlw0) v(xdut.wlw1) v(xdut.wlw2) v(xdut.wlw3) v(xdut.wlw4) v(xdut.wlw5) v(xdut.wlw6) v(xdut.wlw7) v(xdut.wlw8) v(xdut.wlw9) v(xdut.wlw10) v(xdut.wlw11) v(xdut.wlw12) v(xdut.wlw13) v(xdut.wlw14) v(xdut.wlw15)
.endc
.end
