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
* inputs valid only from the stated setup (0.30 ns) before each rising edge to the stated hold
* (0.50 ns) after it, at the macro pins. The bench's clock buffer (buf_4 into the clock tree) lags
* the input buffers (buf_1) at the pins, 95 to 100 ps at ss 0.85 V and 25 ps at ff 1.32 V (macro_window
* runs with the PWL at 300p/500p); the PWL moves both input edges earlier by a little more than that,
* so the window at the pins stays just inside the stated one. The pin rows check it.
.param per={1/fclk} tedge=50p tskew={vdd < 1 ? 110p : 35p}
.param tsetup={300p-tskew} thold={460p+tskew}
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
