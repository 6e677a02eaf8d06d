model_check macro access: the whole macro at this corner, the macro_access pattern
* Written into the run folder by model/model_check.py, which replaces the @...@ fields. The stimulus,
* start state and pin drivers are the macro_access bench's own files.
.include @DIR@/header.spice
.include @DIR@/cells.spice
* rowdec only wires the predecoder and the row slices (leaf cells, in cells.spice)
.include @ROOT@/cells/rowdec.spice
.include @ROOT@/cells/sram16x16.spice
.include @STDCELL@
.param fclk=@FCLK@
.param per={1/fclk} tedge=50p thold=50p
* the transient options that every macro deck shares, as benches/macro_access.sp
.include @ROOT@/benches/options.inc

.include @ROOT@/benches/macro_pins.inc
.include @ROOT@/benches/macro_access.pwl
.include @ROOT@/benches/macro_access.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
rusage time traniter tranpoints
wrdata macro_access.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
