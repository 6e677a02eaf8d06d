block fall: the fall sequence and the replica detector's race against the real wordlines
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include cells/predec.spice
.include cells/rowslice.spice
.include cells/rowdec.spice
.include cells/ctrl.spice
.include sg13g2_stdcell.spice
.param vdd=0.85 fclk=20e6
* inputs change at the stated hold, 0.05 ns after the rising edge, as in the macro decks
.param per={1/fclk} tedge=50p thold=50p
* transient options shared by every macro and block deck
.include benches/options.inc

* One write of 0xFFFF to word 0 and one read of it: at the first clock fall both of row 0's wordlines
* fall, at the second WL_rw alone. measure/fall.py takes, for each fall, the time at which the last
* real wordline goes below the pass gates' Vtn and the trip (the first of WEN, OLE and PCH_B falling
* and latch_open rising), and the fall sequence (CLK's fall to PCH_B low and both latch clocks open).
* Vtn comes from a DC sweep of the two bare pass gates in the same deck, as in the cell: the gate
* voltage at which each carries 100 nA x W/L with 50 mV from drain to source; the lower one counts.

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

* Row 0 as in the array: its 16 cells (all written alike, so on one bitline pair that stands for the 16
* columns) and each wordline's extracted wire (cells/rowdec.spice); the other rows' wordlines stay low and
* carry their wire only
XROW0 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW1 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW2 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW3 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW4 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW5 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW6 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW7 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW8 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW9 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW10 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW11 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW12 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW13 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW14 blrw blw wlrw0 wlw0 vdd vss hdcell
XROW15 blrw blw wlrw0 wlw0 vdd vss hdcell
CWRW0 wlrw0 vss 24.5f
CWW0 wlw0 vss 24f
CWRW1 wlrw1 vss 24.5f
CWW1 wlw1 vss 24f
CWRW2 wlrw2 vss 24.5f
CWW2 wlw2 vss 24f
CWRW3 wlrw3 vss 24.5f
CWW3 wlw3 vss 24f
CWRW4 wlrw4 vss 24.5f
CWW4 wlw4 vss 24f
CWRW5 wlrw5 vss 24.5f
CWW5 wlw5 vss 24f
CWRW6 wlrw6 vss 24.5f
CWW6 wlw6 vss 24f
CWRW7 wlrw7 vss 24.5f
CWW7 wlw7 vss 24f
CWRW8 wlrw8 vss 24.5f
CWW8 wlw8 vss 24f
CWRW9 wlrw9 vss 24.5f
CWW9 wlw9 vss 24f
CWRW10 wlrw10 vss 24.5f
CWW10 wlw10 vss 24f
CWRW11 wlrw11 vss 24.5f
CWW11 wlw11 vss 24f
CWRW12 wlrw12 vss 24.5f
CWW12 wlw12 vss 24f
CWRW13 wlrw13 vss 24.5f
CWW13 wlw13 vss 24f
CWRW14 wlrw14 vss 24.5f
CWW14 wlw14 vss 24f
CWRW15 wlrw15 vss 24.5f
CWW15 wlw15 vss 24f
* the precharge row on PCH_B, and 16 bitlines' wire and 15 unselected cells' junctions each (21 fF, the
* written bitline of cells/precharge.spice)
XPRE blrw blw pch_b vdd precharge m=16
CBLRW blrw vss {16*21f}
CBLW blw vss {16*21f}
* the 16 write drivers on WEN, each on its own latch output with 7 fF of wire, and the 16 output latches
* on OLE as one
XW0 dl0 wen blrw blw vdd vss wdrv
CDL0 dl0 vss 7f
XW1 dl1 wen blrw blw vdd vss wdrv
CDL1 dl1 vss 7f
XW2 dl2 wen blrw blw vdd vss wdrv
CDL2 dl2 vss 7f
XW3 dl3 wen blrw blw vdd vss wdrv
CDL3 dl3 vss 7f
XW4 dl4 wen blrw blw vdd vss wdrv
CDL4 dl4 vss 7f
XW5 dl5 wen blrw blw vdd vss wdrv
CDL5 dl5 vss 7f
XW6 dl6 wen blrw blw vdd vss wdrv
CDL6 dl6 vss 7f
XW7 dl7 wen blrw blw vdd vss wdrv
CDL7 dl7 vss 7f
XW8 dl8 wen blrw blw vdd vss wdrv
CDL8 dl8 vss 7f
XW9 dl9 wen blrw blw vdd vss wdrv
CDL9 dl9 vss 7f
XW10 dl10 wen blrw blw vdd vss wdrv
CDL10 dl10 vss 7f
XW11 dl11 wen blrw blw vdd vss wdrv
CDL11 dl11 vss 7f
XW12 dl12 wen blrw blw vdd vss wdrv
CDL12 dl12 vss 7f
XW13 dl13 wen blrw blw vdd vss wdrv
CDL13 dl13 vss 7f
XW14 dl14 wen blrw blw vdd vss wdrv
CDL14 dl14 vss 7f
XW15 dl15 wen blrw blw vdd vss wdrv
CDL15 dl15 vss 7f
XSENSE blrw ole qsense vdd vss sense m=16

* bare pass gates of the cell for Vtn, source and bulk at VSS, 50 mV on the drain through its own source
VGATE gate 0 0
VDRW drw 0 50m
XPGRW drw gate vss vss sg13_lv_nmos w=0.26u l=0.16u
VDW dw 0 50m
XPGW dw gate vss vss sg13_lv_nmos w=0.30u l=0.13u

.include benches/blocks/fall.pwl
.include benches/blocks/fall.ic

* the deck's parameters for the control section
.csparam vmax={vdd} tstop={(cycles+0.5)*per} tmax={per}

.control
* Vtn: the gate swept from 0 to VDD in 5 mV steps (the subthreshold current moves 16 % a step, so the
* crossing's linear interpolation is good to 0.1 mV); drain currents as positive numbers
dc VGATE 0 $&vmax 5m
let id_rw = -i(vdrw)
let id_w = -i(vdw)
wrdata fall_vtn.dat v(vdd) v(gate) id_rw id_w
* the clock, the fall sequence's steps and row 0's wordlines
save v(clk) v(pch_b) v(wen) v(ole) v(xctrl.latch_open) v(xctrl.latch_open_b) v(wlrw0) v(wlw0)
tran 1n $&tstop 0 $&tmax uic
rusage time traniter tranpoints
wrdata fall.dat v(clk) v(pch_b) v(wen) v(ole) v(xctrl.latch_open) v(xctrl.latch_open_b) v(wlrw0) v(wlw0)
.endc
.end
