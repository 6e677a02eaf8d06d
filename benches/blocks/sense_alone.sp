sense_alone
* Read delay of the sense stage alone: the worse of the data path (BL_rw falling, OLE high, Q rising)
* and the enable path (OLE rising, BL_rw at VDD and the latch holding a 1, Q falling). Q drives a kit
* inverter and 10 fF of wire, as in the macro.
.lib cornerMOSlv.lib mos_tt
.include cells/sense.spice
.include sg13g2_stdcell.spice
.include benches/options.inc
.param vdd=1.2
* the read budget's bitline share: a full-swing fall in 0.6 ns; enable edges of 50 ps
.param tbl=0.6n tedge=50p

VDD vdd 0 {vdd}
VSS vss 0 0

* events (ns): OLE rises at 1 and loads a 0 into the latch (Q low); BL_rw falls at 2 (case 1, Q rises);
* OLE falls at 4, the latch holds the 1; BL_rw back at VDD from 5; OLE rises at 7 (case 2, Q falls)
VBL blrw 0 PWL(0 {vdd} 2n {vdd} {2n+tbl} 0 5n 0 {5n+tbl} {vdd})
VOLE ole 0 PWL(0 0 1n 0 {1n+tedge} {vdd} 4n {vdd} {4n+tedge} 0 7n 0 {7n+tedge} {vdd})

XDUT blrw ole q vdd vss sense
XLOAD qb q vdd vss sg13g2_inv_1
CW q 0 10f

.tran 2p 10n
* case 1: BL_rw through half VDD falling to Q through half VDD rising, after 1.9 ns
.meas tran rise_s trig v(blrw) val='vdd/2' fall=1 td=1.9n targ v(q) val='vdd/2' rise=1 td=1.9n
* the latch holds Q high with OLE low and BL_rw back at VDD
.meas tran q_held_v min v(q) from=6.5n to=7n
* case 2: OLE through half VDD rising to Q through half VDD falling, after 6.9 ns
.meas tran fall_s trig v(ole) val='vdd/2' rise=1 td=6.9n targ v(q) val='vdd/2' fall=1 td=6.9n
.meas tran rise_ns param='rise_s*1e9'
.meas tran fall_ns param='fall_s*1e9'
.meas tran delay_ns param='max(rise_ns, fall_ns)'
.end
