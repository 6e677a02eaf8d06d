block control
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include cells/predec.spice
.include cells/rowslice.spice
.include cells/rowdec.spice
.include cells/ctrl.spice
.include cells/array.spice
.include sg13g2_stdcell.spice
.param vdd=0.85 fclk=20e6
* inputs change at the stated hold, 0.05 ns after the rising edge, as in the macro decks
.param per={1/fclk} tedge=50p thold=50p
* transient options shared by every macro and block deck
.include benches/options.inc

* supplies: the blocks' own, and the bench's for drivers and loads
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* pin drivers and their wire, as in benches/macro_pins.inc
XDCLK clk pclk vddb vss sg13g2_buf_4
XDWE we pwe vddb vss sg13g2_buf_4
CWWE we vss 10f
XDA0 a0 pa0 vddb vss sg13g2_buf_4
CWA0 a0 vss 10f
XDA1 a1 pa1 vddb vss sg13g2_buf_4
CWA1 a1 vss 10f
XDA2 a2 pa2 vddb vss sg13g2_buf_4
CWA2 a2 vss 10f
XDA3 a3 pa3 vddb vss sg13g2_buf_4
CWA3 a3 vss 10f
XDD0 d0 pd0 vddb vss sg13g2_buf_4
CWD0 d0 vss 10f
XDD1 d1 pd1 vddb vss sg13g2_buf_4
CWD1 d1 vss 10f
XDD2 d2 pd2 vddb vss sg13g2_buf_4
CWD2 d2 vss 10f
XDD3 d3 pd3 vddb vss sg13g2_buf_4
CWD3 d3 vss 10f
XDD4 d4 pd4 vddb vss sg13g2_buf_4
CWD4 d4 vss 10f
XDD5 d5 pd5 vddb vss sg13g2_buf_4
CWD5 d5 vss 10f
XDD6 d6 pd6 vddb vss sg13g2_buf_4
CWD6 d6 vss 10f
XDD7 d7 pd7 vddb vss sg13g2_buf_4
CWD7 d7 vss 10f
XDD8 d8 pd8 vddb vss sg13g2_buf_4
CWD8 d8 vss 10f
XDD9 d9 pd9 vddb vss sg13g2_buf_4
CWD9 d9 vss 10f
XDD10 d10 pd10 vddb vss sg13g2_buf_4
CWD10 d10 vss 10f
XDD11 d11 pd11 vddb vss sg13g2_buf_4
CWD11 d11 vss 10f
XDD12 d12 pd12 vddb vss sg13g2_buf_4
CWD12 d12 vss 10f
XDD13 d13 pd13 vddb vss sg13g2_buf_4
CWD13 d13 vss 10f
XDD14 d14 pd14 vddb vss sg13g2_buf_4
CWD14 d14 vss 10f
XDD15 d15 pd15 vddb vss sg13g2_buf_4
CWD15 d15 vss 10f

* blocks under test
XCTRL clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 pch_b wlen wen ole vdd vss ctrl
XDEC al0 al1 al2 al3 wlen wen wlrw0 wlrw1 wlrw2 wlrw3 wlrw4 wlrw5 wlrw6 wlrw7 wlrw8 wlrw9 wlrw10 wlrw11 wlrw12 wlrw13 wlrw14 wlrw15
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15 vdd vss rowdec

* the control wires (PCH_B, WLEN, WEN, OLE, the latch clocks) are ctrl's own capacitors (CWIRE*)

* the array as the load of every wordline and of PCH_B (its precharge row): under signoff it is the
* extracted array (build/layout/array.gds, capacitance only), with the drawn wordline and bitline wires;
* run by hand, cells/array.spice has no wire capacitance, and control.ic's flat cell names (xarray.xc0_0_s)
* are the extracted array's
XARRAY blrw0 blrw1 blrw2 blrw3 blrw4 blrw5 blrw6 blrw7 blrw8 blrw9 blrw10 blrw11 blrw12 blrw13 blrw14 blrw15 blw0 blw1 blw2 blw3 blw4 blw5 blw6 blw7 blw8 blw9 blw10 blw11 blw12 blw13 blw14 blw15
+ wlrw0 wlrw1 wlrw2 wlrw3 wlrw4 wlrw5 wlrw6 wlrw7 wlrw8 wlrw9 wlrw10 wlrw11 wlrw12 wlrw13 wlrw14 wlrw15 wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15 pch_b vdd vss array
* write drivers on WEN and DL, each DL with 7 fF of wire
XW0 dl0 wen blrw0 blw0 vdd vss wdrv
CDL0 dl0 vss 7f
XW1 dl1 wen blrw1 blw1 vdd vss wdrv
CDL1 dl1 vss 7f
XW2 dl2 wen blrw2 blw2 vdd vss wdrv
CDL2 dl2 vss 7f
XW3 dl3 wen blrw3 blw3 vdd vss wdrv
CDL3 dl3 vss 7f
XW4 dl4 wen blrw4 blw4 vdd vss wdrv
CDL4 dl4 vss 7f
XW5 dl5 wen blrw5 blw5 vdd vss wdrv
CDL5 dl5 vss 7f
XW6 dl6 wen blrw6 blw6 vdd vss wdrv
CDL6 dl6 vss 7f
XW7 dl7 wen blrw7 blw7 vdd vss wdrv
CDL7 dl7 vss 7f
XW8 dl8 wen blrw8 blw8 vdd vss wdrv
CDL8 dl8 vss 7f
XW9 dl9 wen blrw9 blw9 vdd vss wdrv
CDL9 dl9 vss 7f
XW10 dl10 wen blrw10 blw10 vdd vss wdrv
CDL10 dl10 vss 7f
XW11 dl11 wen blrw11 blw11 vdd vss wdrv
CDL11 dl11 vss 7f
XW12 dl12 wen blrw12 blw12 vdd vss wdrv
CDL12 dl12 vss 7f
XW13 dl13 wen blrw13 blw13 vdd vss wdrv
CDL13 dl13 vss 7f
XW14 dl14 wen blrw14 blw14 vdd vss wdrv
CDL14 dl14 vss 7f
XW15 dl15 wen blrw15 blw15 vdd vss wdrv
CDL15 dl15 vss 7f
* output latches on OLE: 16 sense stages as one, bitline held high, Q unloaded
* (m copies share one mismatch draw; this bench runs the nominal sample)
XSENSE vdd ole qsense vdd vss sense m=16

.include benches/blocks/control.pwl
.include benches/blocks/control.ic

.tran 1n {(cycles+0.5)*per} 0 {per/20}

* the phases, every wordline and the latched data
.control
save v(vdd) v(clk) v(pch_b) v(wlen) v(wen) v(ole) v(wlrw0) v(wlrw1) v(wlrw2) v(wlrw3) v(wlrw4) v(wlrw5) v(wlrw6) v(wlrw7) v(wlrw8) v(wlrw9)
+ v(wlrw10) v(wlrw11) v(wlrw12) v(wlrw13) v(wlrw14) v(wlrw15) v(wlw0) v(wlw1) v(wlw2) v(wlw3) v(wlw4) v(wlw5) v(wlw6) v(wlw7) v(wlw8) v(wlw9)
+ v(wlw10) v(wlw11) v(wlw12) v(wlw13) v(wlw14) v(wlw15) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9)
+ v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15)
run
wrdata control.dat v(vdd) v(clk) v(pch_b) v(wlen) v(wen) v(ole) v(wlrw0) v(wlrw1) v(wlrw2) v(wlrw3) v(wlrw4) v(wlrw5) v(wlrw6) v(wlrw7) v(wlrw8) v(wlrw9)
+ v(wlrw10) v(wlrw11) v(wlrw12) v(wlrw13) v(wlrw14) v(wlrw15) v(wlw0) v(wlw1) v(wlw2) v(wlw3) v(wlw4) v(wlw5) v(wlw6) v(wlw7) v(wlw8) v(wlw9)
+ v(wlw10) v(wlw11) v(wlw12) v(wlw13) v(wlw14) v(wlw15) v(dl0) v(dl1) v(dl2) v(dl3) v(dl4) v(dl5) v(dl6) v(dl7) v(dl8) v(dl9)
+ v(dl10) v(dl11) v(dl12) v(dl13) v(dl14) v(dl15)
.endc
.end
