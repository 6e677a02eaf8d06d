block column
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include sg13g2_stdcell.spice
.param vdd=0.85 fclk=20e6
.param per={1/fclk} tedge=50p
* the last read holds its wordline up this long: the keeper against 15 leaking cells
.param tlong=15u
* phase offsets: WL and enables rise twl after PCH_B, enables fall tend and PCH_B
* tpch after the wordlines, as ctrl orders them
.param twl=0.3n tend=0.5n tpch=1n
.csparam per={per}
.csparam tlong={tlong}
* Gear and the Sparse solver, reltol 1e-4: with the default 1e-3 the transient stops
* ('Timestep too small') at the CLK driver's inner node, as the macro benches do
.options method=gear sparse reltol=1e-4

* supplies: the column's own, and the bench's for drivers and loads
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* cycles from 0: idle, write 1, read, write 0, read, long read; cycle k rises at (k+0.5)*per
VPCH ppch 0 PWL(0 0
+ {1.5*per} 0 {1.5*per+tedge} {vdd} {2*per+tpch} {vdd} {2*per+tpch+tedge} 0
+ {2.5*per} 0 {2.5*per+tedge} {vdd} {3*per+tpch} {vdd} {3*per+tpch+tedge} 0
+ {3.5*per} 0 {3.5*per+tedge} {vdd} {4*per+tpch} {vdd} {4*per+tpch+tedge} 0
+ {4.5*per} 0 {4.5*per+tedge} {vdd} {5*per+tpch} {vdd} {5*per+tpch+tedge} 0
+ {5.5*per} 0 {5.5*per+tedge} {vdd} {5.5*per+tlong+tpch} {vdd} {5.5*per+tlong+tpch+tedge} 0)
VWLRW pwlrw 0 PWL(0 0
+ {1.5*per+twl} 0 {1.5*per+twl+tedge} {vdd} {2*per} {vdd} {2*per+tedge} 0
+ {2.5*per+twl} 0 {2.5*per+twl+tedge} {vdd} {3*per} {vdd} {3*per+tedge} 0
+ {3.5*per+twl} 0 {3.5*per+twl+tedge} {vdd} {4*per} {vdd} {4*per+tedge} 0
+ {4.5*per+twl} 0 {4.5*per+twl+tedge} {vdd} {5*per} {vdd} {5*per+tedge} 0
+ {5.5*per+twl} 0 {5.5*per+twl+tedge} {vdd} {5.5*per+tlong} {vdd} {5.5*per+tlong+tedge} 0)
VWLW pwlw 0 PWL(0 0
+ {1.5*per+twl} 0 {1.5*per+twl+tedge} {vdd} {2*per} {vdd} {2*per+tedge} 0
+ {3.5*per+twl} 0 {3.5*per+twl+tedge} {vdd} {4*per} {vdd} {4*per+tedge} 0)
VWEN pwen 0 PWL(0 0
+ {1.5*per+twl} 0 {1.5*per+twl+tedge} {vdd} {2*per+tend} {vdd} {2*per+tend+tedge} 0
+ {3.5*per+twl} 0 {3.5*per+twl+tedge} {vdd} {4*per+tend} {vdd} {4*per+tend+tedge} 0)
VOLE pole 0 PWL(0 0
+ {2.5*per+twl} 0 {2.5*per+twl+tedge} {vdd} {3*per+tend} {vdd} {3*per+tend+tedge} 0
+ {4.5*per+twl} 0 {4.5*per+twl+tedge} {vdd} {5*per+tend} {vdd} {5*per+tend+tedge} 0
+ {5.5*per+twl} 0 {5.5*per+twl+tedge} {vdd} {5.5*per+tlong+tend} {vdd} {5.5*per+tlong+tend+tedge} 0)
* D changes in the low phase before the write of 0
VD pd 0 PWL(0 {vdd} {3*per+2*tpch} {vdd} {3*per+2*tpch+tedge} 0)

* drivers: kit buffers; buf_1 (0.74/1.12 um out) is near the rowdec wordline driver (0.60/1.20 um)
XDPCH pch_b ppch vddb vss sg13g2_buf_1
XDWLRW wlrw pwlrw vddb vss sg13g2_buf_1
XDWLW wlw pwlw vddb vss sg13g2_buf_1
XDWEN wen pwen vddb vss sg13g2_buf_1
XDOLE ole pole vddb vss sg13g2_buf_1
XDD d pd vddb vss sg13g2_buf_1

* column under test
XPCH blrw blw pch_b vdd precharge
XCELL blrw blw wlrw wlw vdd vss hdcell
* the other 15 rows store 1 (S = 0): their PG_rw leak BLRW down in a read of 0
* (m copies share one mismatch draw; this bench runs the nominal sample)
XREST blrw blw wloff wloff vdd vss hdcell m=15
VWLOFF wloff 0 0
XWDRV d wen blrw blw vdd vss wdrv
XSENSE blrw ole q vdd vss sense
* bitline wire: the extracted figures of one column of the drawn array (build/layout/array.gds,
* capacitance only), BL_rw 6.36 fF and BL_w 6.65 fF
CBLRW blrw vss 6.36f
CBLW blw vss 6.65f

* wordline load: the 15 other cells of the row, written with the target, half of each value,
* and the extracted wire of one row of the drawn array, WL_rw 24.5 fF and WL_w 23.9 fF
XROW1 vss vdd wlrw wlw vdd vss hdcell m=8
XROW0 vdd vss wlrw wlw vdd vss hdcell m=7
CWLRW wlrw vss 24.5f
CWLW wlw vss 23.9f

* output load: a kit inverter input and 10 fF of wire
XLQ ql q vddb vss sg13g2_inv_1
CLQ q vss 10f

* start: the operating point holds these nodes, so no latch or cell starts metastable;
* bitlines precharged, the cell storing 0, the others 1, the latch holding Q = 0
.ic v(blrw)={vdd} v(blw)={vdd} v(xcell.s)={vdd} v(xcell.sb)=0 v(xrest.s)=0 v(xrest.sb)={vdd}
.ic v(xrow1.s)=0 v(xrow1.sb)={vdd} v(xrow0.s)={vdd} v(xrow0.sb)=0 v(xsense.l)={vdd} v(xsense.lb)=0
* drivers start settled, so no wordline glitches at the first time point
.ic v(xdpch.net1)={vdd} v(xdwlrw.net1)={vdd} v(xdwlw.net1)={vdd} v(xdwen.net1)={vdd} v(xdole.net1)={vdd} v(xdd.net1)=0 v(d)={vdd}

.tran 0.1n {5.5*per+tlong+per/2} 0 1n

.control
save v(vdd) v(pch_b) v(wlrw) v(wlw) v(ole) v(blrw) v(blw) v(q) v(xcell.s) v(xrest.s)
run
let half = v(vdd)[0]/2
let hi95 = 0.95*v(vdd)[0]
* sample each state just before the next rising edge, the long read just before its wordline falls
let t2 = 3.45*per
let t3 = 4.45*per
let t4 = 5.45*per
let t5 = 5.5*per+tlong-1n
let tstop = 5.5*per+tlong+per/2-1n
meas tran s_w1 find v(xcell.s) at=$&t2
meas tran q_r1 find v(q) at=$&t2
meas tran s_r1 find v(xcell.s) at=$&t2
meas tran s_w0 find v(xcell.s) at=$&t3
meas tran q_r0 find v(q) at=$&t4
meas tran q_long find v(q) at=$&t5
meas tran q_end find v(q) at=$&tstop
meas tran s_rest find v(xrest.s) at=$&tstop
let errors = (s_w1 gt half) + (s_r1 gt half) + (q_r1 lt half) + (s_w0 lt half) + (q_r0 gt half) + (q_long gt half) + (q_end gt half) + (s_rest gt half)
echo "errors = $&errors"

* write driver and cell: wordline 50 % to the cell's flip
meas tran write1 trig v(wlrw) val=$&half rise=1 targ v(xcell.s) val=$&half fall=1
meas tran write0 trig v(wlw) val=$&half rise=2 targ v(xcell.s) val=$&half rise=1
let write1_ns = write1*1e9
let write0_ns = write0*1e9
echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
* driven-low bitline as the wordlines fall
let tf1 = 2*per
let tf3 = 4*per
meas tran blrw_low find v(blrw) at=$&tf1
meas tran blw_low find v(blw) at=$&tf3
let bl_low_mv = 1e3*max(blrw_low, blw_low)
echo "bl_low_mv = $&bl_low_mv"

* precharge: PCH_B 50 % after the write of 1 to BLRW at 95 %, and both bitlines at the next rise
meas tran restore trig v(pch_b) val=$&half td=$&tf1 fall=1 targ v(blrw) val=$&hi95 rise=1
let pch_ns = restore*1e9
echo "pch_ns = $&pch_ns"
let r2 = 2.5*per
let r4 = 4.5*per
meas tran blrw_r2 find v(blrw) at=$&r2
meas tran blw_r4 find v(blw) at=$&r4
let pch_restore_pct = 100*min(blrw_r2, blw_r4)/v(vdd)[0]
echo "pch_restore_pct = $&pch_restore_pct"

* sense: wordline 50 % to Q rising in the read of 1, OLE 50 % to Q falling in the read of 0
meas tran read1 trig v(wlrw) val=$&half rise=2 targ v(q) val=$&half rise=1
meas tran read0 trig v(ole) val=$&half rise=2 targ v(q) val=$&half fall=1
let read1_ns = read1*1e9
let read0_ns = read0*1e9
echo "read1_ns = $&read1_ns"
echo "read0_ns = $&read0_ns"
let q_high_pct = 100*q_r1/v(vdd)[0]
let q_low_pct = 100*q_r0/v(vdd)[0]
echo "q_high_pct = $&q_high_pct"
echo "q_low_pct = $&q_low_pct"
* keeper: BLRW droop over the long read of 0
let r5 = 5.5*per
meas tran blrw_min min v(blrw) from=$&r5 to=$&t5
let blrw_droop_mv = 1e3*(v(vdd)[0]-blrw_min)
echo "blrw_droop_mv = $&blrw_droop_mv"

* cell: read bump on S (storing 1) while the wordline is up
let f2 = 3*per
meas tran s_bump max v(xcell.s) from=$&r2 to=$&f2
let read_bump_mv = 1e3*s_bump
echo "read_bump_mv = $&read_bump_mv"
.endc
.end
