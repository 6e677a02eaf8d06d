model_check column: rowdec, one row of cells, one column, precharge, write driver and sense
* Written into the run folder by model/model_check.py, which replaces @DIR@, @ROOT@, @STDCELL@, the wire
* capacitances @C...@, summed per line from the array in the run's cells.spice (extracted), and the phases.
.include @DIR@/header.spice
.include @DIR@/cells.spice
* rowdec only wires the predecoder and the row slices (leaf cells, in cells.spice)
.include @ROOT@/cells/rowdec.spice
.include @STDCELL@
* the precharge cell is inside the extracted array, so it comes from its schematic here
.include @ROOT@/cells/precharge.spice
.param fclk=@FCLK@
.param per={1/fclk} tedge=50p
* ctrl's phases, measured in the front-end deck at this corner and supply: PCH_B, WLEN, WEN and OLE
* rise tpr, twr, ter and tor after the clock's rise and fall twf, tef, tof after its fall, and PCH_B
* falls tpfw after the fall of a write and tpfr after a read
@PHASES@
.include @ROOT@/benches/options.inc

* supplies: the sense stage under test alone on VDDS; the rest of the column, the decoder and the
* other loads on VDD; the bench's drivers on VDDB
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* cycles from 0: write 1, read (Q rises), read again, write 0, read (Q falls), read again; cycle k
* rises at (k+0.5) per
VPCH ppch 0 PWL(0 0
+ {0.5*per+tpr-0.5*tedge} 0 {0.5*per+tpr+0.5*tedge} {vdd} {1*per+tpfw-0.5*tedge} {vdd} {1*per+tpfw+0.5*tedge} 0
+ {1.5*per+tpr-0.5*tedge} 0 {1.5*per+tpr+0.5*tedge} {vdd} {2*per+tpfr-0.5*tedge} {vdd} {2*per+tpfr+0.5*tedge} 0
+ {2.5*per+tpr-0.5*tedge} 0 {2.5*per+tpr+0.5*tedge} {vdd} {3*per+tpfr-0.5*tedge} {vdd} {3*per+tpfr+0.5*tedge} 0
+ {3.5*per+tpr-0.5*tedge} 0 {3.5*per+tpr+0.5*tedge} {vdd} {4*per+tpfw-0.5*tedge} {vdd} {4*per+tpfw+0.5*tedge} 0
+ {4.5*per+tpr-0.5*tedge} 0 {4.5*per+tpr+0.5*tedge} {vdd} {5*per+tpfr-0.5*tedge} {vdd} {5*per+tpfr+0.5*tedge} 0
+ {5.5*per+tpr-0.5*tedge} 0 {5.5*per+tpr+0.5*tedge} {vdd} {6*per+tpfr-0.5*tedge} {vdd} {6*per+tpfr+0.5*tedge} 0)
VWLEN pwlen 0 PWL(0 0
+ {0.5*per+twr-0.5*tedge} 0 {0.5*per+twr+0.5*tedge} {vdd} {1*per+twf-0.5*tedge} {vdd} {1*per+twf+0.5*tedge} 0
+ {1.5*per+twr-0.5*tedge} 0 {1.5*per+twr+0.5*tedge} {vdd} {2*per+twf-0.5*tedge} {vdd} {2*per+twf+0.5*tedge} 0
+ {2.5*per+twr-0.5*tedge} 0 {2.5*per+twr+0.5*tedge} {vdd} {3*per+twf-0.5*tedge} {vdd} {3*per+twf+0.5*tedge} 0
+ {3.5*per+twr-0.5*tedge} 0 {3.5*per+twr+0.5*tedge} {vdd} {4*per+twf-0.5*tedge} {vdd} {4*per+twf+0.5*tedge} 0
+ {4.5*per+twr-0.5*tedge} 0 {4.5*per+twr+0.5*tedge} {vdd} {5*per+twf-0.5*tedge} {vdd} {5*per+twf+0.5*tedge} 0
+ {5.5*per+twr-0.5*tedge} 0 {5.5*per+twr+0.5*tedge} {vdd} {6*per+twf-0.5*tedge} {vdd} {6*per+twf+0.5*tedge} 0)
VWEN pwen 0 PWL(0 0
+ {0.5*per+ter-0.5*tedge} 0 {0.5*per+ter+0.5*tedge} {vdd} {1*per+tef-0.5*tedge} {vdd} {1*per+tef+0.5*tedge} 0
+ {3.5*per+ter-0.5*tedge} 0 {3.5*per+ter+0.5*tedge} {vdd} {4*per+tef-0.5*tedge} {vdd} {4*per+tef+0.5*tedge} 0)
VOLE pole 0 PWL(0 0
+ {1.5*per+tor-0.5*tedge} 0 {1.5*per+tor+0.5*tedge} {vdd} {2*per+tof-0.5*tedge} {vdd} {2*per+tof+0.5*tedge} 0
+ {2.5*per+tor-0.5*tedge} 0 {2.5*per+tor+0.5*tedge} {vdd} {3*per+tof-0.5*tedge} {vdd} {3*per+tof+0.5*tedge} 0
+ {4.5*per+tor-0.5*tedge} 0 {4.5*per+tor+0.5*tedge} {vdd} {5*per+tof-0.5*tedge} {vdd} {5*per+tof+0.5*tedge} 0
+ {5.5*per+tor-0.5*tedge} 0 {5.5*per+tor+0.5*tedge} {vdd} {6*per+tof-0.5*tedge} {vdd} {6*per+tof+0.5*tedge} 0)
* D falls in the low phase after the second read of 1
VD pd 0 PWL(0 {vdd} {3.25*per} {vdd} {3.25*per+tedge} 0)

* drivers: kit buffers near ctrl's own output stages (WLEN 2/5 um, the others smaller), with ctrl's
* wire estimates on WLEN (8 fF), WEN (19 fF) and OLE (16 fF)
XDPCH pch_b ppch vddb vss sg13g2_buf_1
XDWLEN wlen pwlen vddb vss sg13g2_buf_8
CWLEN wlen vss 8f
XDWEN wen pwen vddb vss sg13g2_buf_4
CWEN wen vss 19f
XDOLE ole pole vddb vss sg13g2_buf_4
COLE ole vss 16f
XDD d pd vddb vss sg13g2_buf_1

* decoder: address 15 held, so WLEN alone raises row 15
XDEC vddb vddb vddb vddb wlen wen wloff0 wloff1 wloff2 wloff3 wloff4 wloff5 wloff6 wloff7 wloff8 wloff9
+ wloff10 wloff11 wloff12 wloff13 wloff14 wlrw
+ wlwoff0 wlwoff1 wlwoff2 wlwoff3 wlwoff4 wlwoff5 wlwoff6 wlwoff7 wlwoff8 wlwoff9
+ wlwoff10 wlwoff11 wlwoff12 wlwoff13 wlwoff14 wlw vdd vss rowdec
* the other rows stay low: their wires only
CWLOFF0 wloff0 vss @CWLRW@
CWLWOFF0 wlwoff0 vss @CWLW@
CWLOFF1 wloff1 vss @CWLRW@
CWLWOFF1 wlwoff1 vss @CWLW@
CWLOFF2 wloff2 vss @CWLRW@
CWLWOFF2 wlwoff2 vss @CWLW@
CWLOFF3 wloff3 vss @CWLRW@
CWLWOFF3 wlwoff3 vss @CWLW@
CWLOFF4 wloff4 vss @CWLRW@
CWLWOFF4 wlwoff4 vss @CWLW@
CWLOFF5 wloff5 vss @CWLRW@
CWLWOFF5 wlwoff5 vss @CWLW@
CWLOFF6 wloff6 vss @CWLRW@
CWLWOFF6 wlwoff6 vss @CWLW@
CWLOFF7 wloff7 vss @CWLRW@
CWLWOFF7 wlwoff7 vss @CWLW@
CWLOFF8 wloff8 vss @CWLRW@
CWLWOFF8 wlwoff8 vss @CWLW@
CWLOFF9 wloff9 vss @CWLRW@
CWLWOFF9 wlwoff9 vss @CWLW@
CWLOFF10 wloff10 vss @CWLRW@
CWLWOFF10 wlwoff10 vss @CWLW@
CWLOFF11 wloff11 vss @CWLRW@
CWLWOFF11 wlwoff11 vss @CWLW@
CWLOFF12 wloff12 vss @CWLRW@
CWLWOFF12 wlwoff12 vss @CWLW@
CWLOFF13 wloff13 vss @CWLRW@
CWLWOFF13 wlwoff13 vss @CWLW@
CWLOFF14 wloff14 vss @CWLRW@
CWLWOFF14 wlwoff14 vss @CWLW@

* row 15: the cell under test and the 15 others of its row, half storing each value, each on bitlines
* tied to the level that keeps its state through reads and writes; and the wire of one drawn row
XCELL blrw blw wlrw wlw vdd vss hdcell
XROW1 vdd vss wlrw wlw vdd vss hdcell
XROW2 vss vdd wlrw wlw vdd vss hdcell
XROW3 vdd vss wlrw wlw vdd vss hdcell
XROW4 vss vdd wlrw wlw vdd vss hdcell
XROW5 vdd vss wlrw wlw vdd vss hdcell
XROW6 vss vdd wlrw wlw vdd vss hdcell
XROW7 vdd vss wlrw wlw vdd vss hdcell
XROW8 vss vdd wlrw wlw vdd vss hdcell
XROW9 vdd vss wlrw wlw vdd vss hdcell
XROW10 vss vdd wlrw wlw vdd vss hdcell
XROW11 vdd vss wlrw wlw vdd vss hdcell
XROW12 vss vdd wlrw wlw vdd vss hdcell
XROW13 vdd vss wlrw wlw vdd vss hdcell
XROW14 vss vdd wlrw wlw vdd vss hdcell
XROW15 vdd vss wlrw wlw vdd vss hdcell
CWLRW wlrw vss @CWLRW@
CWLW wlw vss @CWLW@

* column: the 15 other cells store 1 (S = 0), so their pass gates leak BLRW down in a read of 0
XREST1 blrw blw vss vss vdd vss hdcell
XREST2 blrw blw vss vss vdd vss hdcell
XREST3 blrw blw vss vss vdd vss hdcell
XREST4 blrw blw vss vss vdd vss hdcell
XREST5 blrw blw vss vss vdd vss hdcell
XREST6 blrw blw vss vss vdd vss hdcell
XREST7 blrw blw vss vss vdd vss hdcell
XREST8 blrw blw vss vss vdd vss hdcell
XREST9 blrw blw vss vss vdd vss hdcell
XREST10 blrw blw vss vss vdd vss hdcell
XREST11 blrw blw vss vss vdd vss hdcell
XREST12 blrw blw vss vss vdd vss hdcell
XREST13 blrw blw vss vss vdd vss hdcell
XREST14 blrw blw vss vss vdd vss hdcell
XREST15 blrw blw vss vss vdd vss hdcell
XPCH blrw blw pch_b vdd precharge
XWDRV d wen blrw blw vdd vss wdrv
* the other 15 write drivers on WEN, D low and their outputs tied where they drive them, so WEN rises
* as slowly as in the macro: a faster WEN shortens the bitline's sag in a write of 0 over a 1
XWOFF1 vss wen vdd vss vdd vss wdrv
XWOFF2 vss wen vdd vss vdd vss wdrv
XWOFF3 vss wen vdd vss vdd vss wdrv
XWOFF4 vss wen vdd vss vdd vss wdrv
XWOFF5 vss wen vdd vss vdd vss wdrv
XWOFF6 vss wen vdd vss vdd vss wdrv
XWOFF7 vss wen vdd vss vdd vss wdrv
XWOFF8 vss wen vdd vss vdd vss wdrv
XWOFF9 vss wen vdd vss vdd vss wdrv
XWOFF10 vss wen vdd vss vdd vss wdrv
XWOFF11 vss wen vdd vss vdd vss wdrv
XWOFF12 vss wen vdd vss vdd vss wdrv
XWOFF13 vss wen vdd vss vdd vss wdrv
XWOFF14 vss wen vdd vss vdd vss wdrv
XWOFF15 vss wen vdd vss vdd vss wdrv
CBLRW blrw vss @CBLRW@
CBLW blw vss @CBLW@

* sense stage under test, loaded as the macro pins are: a kit inverter input and 10 fF of wire
XSENSE blrw ole q vdds vss sense
XLQ ql q vddb vss sg13g2_inv_1
CLQ q vss 10f
* the other 15 sense stages on OLE, inputs at the precharge level
XSOLE1 vdd ole qole1 vdd vss sense
XSOLE2 vdd ole qole2 vdd vss sense
XSOLE3 vdd ole qole3 vdd vss sense
XSOLE4 vdd ole qole4 vdd vss sense
XSOLE5 vdd ole qole5 vdd vss sense
XSOLE6 vdd ole qole6 vdd vss sense
XSOLE7 vdd ole qole7 vdd vss sense
XSOLE8 vdd ole qole8 vdd vss sense
XSOLE9 vdd ole qole9 vdd vss sense
XSOLE10 vdd ole qole10 vdd vss sense
XSOLE11 vdd ole qole11 vdd vss sense
XSOLE12 vdd ole qole12 vdd vss sense
XSOLE13 vdd ole qole13 vdd vss sense
XSOLE14 vdd ole qole14 vdd vss sense
XSOLE15 vdd ole qole15 vdd vss sense

* start: bitlines precharged, the cell storing 0, the column's others 1, the latch holding Q = 0
.ic v(blrw)={vdd} v(blw)={vdd} v(xcell.s)={vdd} v(xcell.sb)=0 v(xsense.l)={vdd} v(xsense.lb)=0
.ic v(xrest1.s)=0 v(xrest1.sb)={vdd} v(xrest2.s)=0 v(xrest2.sb)={vdd} v(xrest3.s)=0 v(xrest3.sb)={vdd} v(xrest4.s)=0 v(xrest4.sb)={vdd} v(xrest5.s)=0 v(xrest5.sb)={vdd} v(xrest6.s)=0 v(xrest6.sb)={vdd} v(xrest7.s)=0 v(xrest7.sb)={vdd}
.ic v(xrest8.s)=0 v(xrest8.sb)={vdd} v(xrest9.s)=0 v(xrest9.sb)={vdd} v(xrest10.s)=0 v(xrest10.sb)={vdd} v(xrest11.s)=0 v(xrest11.sb)={vdd} v(xrest12.s)=0 v(xrest12.sb)={vdd} v(xrest13.s)=0 v(xrest13.sb)={vdd} v(xrest14.s)=0 v(xrest14.sb)={vdd} v(xrest15.s)=0 v(xrest15.sb)={vdd}
.ic v(xrow1.s)={vdd} v(xrow1.sb)=0 v(xrow2.s)=0 v(xrow2.sb)={vdd} v(xrow3.s)={vdd} v(xrow3.sb)=0 v(xrow4.s)=0 v(xrow4.sb)={vdd} v(xrow5.s)={vdd} v(xrow5.sb)=0 v(xrow6.s)=0 v(xrow6.sb)={vdd} v(xrow7.s)={vdd} v(xrow7.sb)=0
.ic v(xrow8.s)=0 v(xrow8.sb)={vdd} v(xrow9.s)={vdd} v(xrow9.sb)=0 v(xrow10.s)=0 v(xrow10.sb)={vdd} v(xrow11.s)={vdd} v(xrow11.sb)=0 v(xrow12.s)=0 v(xrow12.sb)={vdd} v(xrow13.s)={vdd} v(xrow13.sb)=0 v(xrow14.s)=0 v(xrow14.sb)={vdd} v(xrow15.s)={vdd} v(xrow15.sb)=0
.ic v(xsole1.l)={vdd} v(xsole1.lb)=0 v(xsole2.l)={vdd} v(xsole2.lb)=0 v(xsole3.l)={vdd} v(xsole3.lb)=0 v(xsole4.l)={vdd} v(xsole4.lb)=0 v(xsole5.l)={vdd} v(xsole5.lb)=0 v(xsole6.l)={vdd} v(xsole6.lb)=0 v(xsole7.l)={vdd} v(xsole7.lb)=0 v(xsole8.l)={vdd} v(xsole8.lb)=0 v(xsole9.l)={vdd} v(xsole9.lb)=0 v(xsole10.l)={vdd} v(xsole10.lb)=0 v(xsole11.l)={vdd} v(xsole11.lb)=0 v(xsole12.l)={vdd} v(xsole12.lb)=0 v(xsole13.l)={vdd} v(xsole13.lb)=0 v(xsole14.l)={vdd} v(xsole14.lb)=0 v(xsole15.l)={vdd} v(xsole15.lb)=0

.tran 0.1n {6.5*per} 0 {per/10}

.control
save v(wlrw) v(blrw) v(ole) v(q) v(xcell.s) i(vdds)
run
rusage time traniter tranpoints
wrdata column.dat v(wlrw) v(blrw) v(ole) v(q) v(xcell.s) i(vdds)
.endc
.end
