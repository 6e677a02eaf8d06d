model_check front end: ctrl and rowdec driving the array
* Written into the run folder by model/model_check.py, which replaces the @...@ fields.
* The header and the cells are those of the signoff run: the array is the extracted one.
.include @DIR@/header.spice
.include @DIR@/cells.spice
* rowdec only wires the predecoder and the row slices (leaf cells, in cells.spice)
.include @ROOT@/cells/rowdec.spice
.include @STDCELL@
.param fclk=@FCLK@
.param per={1/fclk} tedge=50p thold=50p
* a long idle tail, clock low, for the pin toggles and then the standby currents
.param tidle=@TIDLE@
.include @ROOT@/benches/options.inc

* supplies: one a block group, so each current is read apart; the bench's own for drivers
VDDF vddf 0 {vdd}
VDDA vdda 0 {vdd}
VDDW vddw 0 {vdd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* pin drivers: kit buffers, as in benches/macro_pins.inc; one source for each group of pins
XDCLK clk pclk vddb vss sg13g2_buf_4
XDWE we pwe vddb vss sg13g2_buf_4
CWWE we vss 10f
XDA0 a0 pa vddb vss sg13g2_buf_4
CWA0 a0 vss 10f
XDA1 a1 pa vddb vss sg13g2_buf_4
CWA1 a1 vss 10f
XDA2 a2 pa vddb vss sg13g2_buf_4
CWA2 a2 vss 10f
XDA3 a3 pa vddb vss sg13g2_buf_4
CWA3 a3 vss 10f
XDD0 d0 pd vddb vss sg13g2_buf_4
CWD0 d0 vss 10f
XDD1 d1 pd vddb vss sg13g2_buf_4
CWD1 d1 vss 10f
XDD2 d2 pd vddb vss sg13g2_buf_4
CWD2 d2 vss 10f
XDD3 d3 pd vddb vss sg13g2_buf_4
CWD3 d3 vss 10f
XDD4 d4 pd vddb vss sg13g2_buf_4
CWD4 d4 vss 10f
XDD5 d5 pd vddb vss sg13g2_buf_4
CWD5 d5 vss 10f
XDD6 d6 pd vddb vss sg13g2_buf_4
CWD6 d6 vss 10f
XDD7 d7 pd vddb vss sg13g2_buf_4
CWD7 d7 vss 10f
XDD8 d8 pd vddb vss sg13g2_buf_4
CWD8 d8 vss 10f
XDD9 d9 pd vddb vss sg13g2_buf_4
CWD9 d9 vss 10f
XDD10 d10 pd vddb vss sg13g2_buf_4
CWD10 d10 vss 10f
XDD11 d11 pd vddb vss sg13g2_buf_4
CWD11 d11 vss 10f
XDD12 d12 pd vddb vss sg13g2_buf_4
CWD12 d12 vss 10f
XDD13 d13 pd vddb vss sg13g2_buf_4
CWD13 d13 vss 10f
XDD14 d14 pd vddb vss sg13g2_buf_4
CWD14 d14 vss 10f
XDD15 d15 pd vddb vss sg13g2_buf_4
CWD15 d15 vss 10f

* control and decoder
XCTRL clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 pch_b wlen wen ole vddf vss ctrl
XDEC al0 al1 al2 al3 wlen wen wlrw0 wlrw1 wlrw2 wlrw3 wlrw4 wlrw5 wlrw6 wlrw7 wlrw8 wlrw9 wlrw10 wlrw11 wlrw12 wlrw13 wlrw14 wlrw15
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15 vddf vss rowdec

* the array: the load of every wordline and of PCH_B, with its drawn wires
XARRAY blrw0 blrw1 blrw2 blrw3 blrw4 blrw5 blrw6 blrw7 blrw8 blrw9 blrw10 blrw11 blrw12 blrw13 blrw14 blrw15
+ blw0 blw1 blw2 blw3 blw4 blw5 blw6 blw7 blw8 blw9 blw10 blw11 blw12 blw13 blw14 blw15
+ wlrw0 wlrw1 wlrw2 wlrw3 wlrw4 wlrw5 wlrw6 wlrw7 wlrw8 wlrw9 wlrw10 wlrw11 wlrw12 wlrw13 wlrw14 wlrw15
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15 pch_b vdda vss array

* write drivers on the bitlines, the load of WEN and DL
XW0 dl0 wen blrw0 blw0 vddw vss wdrv
XW1 dl1 wen blrw1 blw1 vddw vss wdrv
XW2 dl2 wen blrw2 blw2 vddw vss wdrv
XW3 dl3 wen blrw3 blw3 vddw vss wdrv
XW4 dl4 wen blrw4 blw4 vddw vss wdrv
XW5 dl5 wen blrw5 blw5 vddw vss wdrv
XW6 dl6 wen blrw6 blw6 vddw vss wdrv
XW7 dl7 wen blrw7 blw7 vddw vss wdrv
XW8 dl8 wen blrw8 blw8 vddw vss wdrv
XW9 dl9 wen blrw9 blw9 vddw vss wdrv
XW10 dl10 wen blrw10 blw10 vddw vss wdrv
XW11 dl11 wen blrw11 blw11 vddw vss wdrv
XW12 dl12 wen blrw12 blw12 vddw vss wdrv
XW13 dl13 wen blrw13 blw13 vddw vss wdrv
XW14 dl14 wen blrw14 blw14 vddw vss wdrv
XW15 dl15 wen blrw15 blw15 vddw vss wdrv

* sense stages: the load of OLE and of the bitlines; on their own supply, which the column deck measures
XS0 blrw0 ole qs0 vdds vss sense
XS1 blrw1 ole qs1 vdds vss sense
XS2 blrw2 ole qs2 vdds vss sense
XS3 blrw3 ole qs3 vdds vss sense
XS4 blrw4 ole qs4 vdds vss sense
XS5 blrw5 ole qs5 vdds vss sense
XS6 blrw6 ole qs6 vdds vss sense
XS7 blrw7 ole qs7 vdds vss sense
XS8 blrw8 ole qs8 vdds vss sense
XS9 blrw9 ole qs9 vdds vss sense
XS10 blrw10 ole qs10 vdds vss sense
XS11 blrw11 ole qs11 vdds vss sense
XS12 blrw12 ole qs12 vdds vss sense
XS13 blrw13 ole qs13 vdds vss sense
XS14 blrw14 ole qs14 vdds vss sense
XS15 blrw15 ole qs15 vdds vss sense

* inputs: write 0x0000 to word 0 (its cells hold 1s), write 0xFFFF to word 15 (0s), read 15, read 0;
* each launched at the hold time after the previous rising edge; the clock rises at (k+0.5) per and
* stays low after 4 per
VCLK pclk 0 PWL(0 0
+ {0.5*per-0.625*tedge} 0 {0.5*per+0.625*tedge} {vdd} {1*per-0.625*tedge} {vdd} {1*per+0.625*tedge} 0
+ {1.5*per-0.625*tedge} 0 {1.5*per+0.625*tedge} {vdd} {2*per-0.625*tedge} {vdd} {2*per+0.625*tedge} 0
+ {2.5*per-0.625*tedge} 0 {2.5*per+0.625*tedge} {vdd} {3*per-0.625*tedge} {vdd} {3*per+0.625*tedge} 0
+ {3.5*per-0.625*tedge} 0 {3.5*per+0.625*tedge} {vdd} {4*per-0.625*tedge} {vdd} {4*per+0.625*tedge} 0)

* then, with the clock low and the latches open, each pin group toggles alone, tgap apart from
* tq on: D falls and rises, A rises and falls, WE rises and falls
.param tq={4.5*per} tgap=@TGAP@
VWE pwe 0 PWL(0 {vdd} {1.5*per+thold-0.625*tedge} {vdd} {1.5*per+thold+0.625*tedge} 0
+ {tq+5*tgap-0.625*tedge} 0 {tq+5*tgap+0.625*tedge} {vdd}
+ {tq+6*tgap-0.625*tedge} {vdd} {tq+6*tgap+0.625*tedge} 0)
VA pa 0 PWL(0 0 {0.5*per+thold-0.625*tedge} 0 {0.5*per+thold+0.625*tedge} {vdd}
+ {2.5*per+thold-0.625*tedge} {vdd} {2.5*per+thold+0.625*tedge} 0
+ {tq+3*tgap-0.625*tedge} 0 {tq+3*tgap+0.625*tedge} {vdd}
+ {tq+4*tgap-0.625*tedge} {vdd} {tq+4*tgap+0.625*tedge} 0)
VD pd 0 PWL(0 0 {0.5*per+thold-0.625*tedge} 0 {0.5*per+thold+0.625*tedge} {vdd}
+ {tq+1*tgap-0.625*tedge} {vdd} {tq+1*tgap+0.625*tedge} 0
+ {tq+2*tgap-0.625*tedge} 0 {tq+2*tgap+0.625*tedge} {vdd})

* start state: the cells and output latches of benches/macro_access.ic
.include @DIR@/front.ic

.tran 1n {4*per+tidle} 0 {per} uic

.control
save v(clk) v(wlrw15) v(wlrw0) v(pch_b) v(wlen) v(wen) v(ole) i(vddf) i(vdda) i(vddw) i(vdds)
run
rusage time traniter tranpoints
wrdata front.dat v(clk) v(wlrw15) v(wlrw0) v(pch_b) v(wlen) v(wen) v(ole) i(vddf) i(vdda) i(vddw) i(vdds)
.endc
.end
