* cell_margins
.lib cornerMOSlv.lib mos_tt
.include ../cells/hdcell.spice
.param vdd=0.85

* start state of S and bitline levels, in units of vdd
.param s0=1 brw=0 bw=1
* wordline level in units of vdd, and WLW tied to WLRW (1) or held low (0)
.param wl=0 tie=1
* forcing resistors, 1e-3 to force a node and 1e12 to release it
.param rs=1e12 rsb=1e12

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* bitlines
VBLRW BLRW 0 {brw*vdd}
VBLW BLW 0 {bw*vdd}

* wordlines
VWORD WORD 0 {wl}
EWLRW WLRW 0 WORD 0 {vdd}
EWLW WLW 0 WORD 0 {tie*vdd}

* cell under test
X1 BLRW BLW WLRW WLW VDD VSS hdcell

* loop breaker
* Both curves come from this one instance, so they share its mismatch draw.
VFORCE FORCE 0 0
EFORCE FS 0 FORCE 0 {vdd}
RFS FS x1.s {rs}
RFSB FS x1.sb {rsb}

* start state for the write sweeps
.nodeset v(x1.s)={s0*vdd} v(x1.sb)={(1-s0)*vdd}

* Each sweep goes to its own file for measure/margins.py, which reads the vectors in this order.
.control
* write S from 1 to 0: BLRW low, BLW high, wordlines 0 to 2 vdd
dc VWORD 0 2 0.004
wrdata write_fall v(wlrw) v(vdd) v(x1.s) v(x1.sb)

* write S from 0 to 1: BLRW high, BLW low
alterparam s0=0
alterparam brw=1
alterparam bw=0
reset
dc VWORD 0 2 0.004
wrdata write_rise v(wlrw) v(vdd) v(x1.s) v(x1.sb)

* read butterfly: WLRW high, WLW low, both bitlines high
alterparam bw=1
alterparam wl=1
alterparam tie=0

* curve A: force S, read SB
alterparam rs=1e-3
reset
dc VFORCE 0 1 0.005
wrdata butterfly_a v(vdd) v(x1.s) v(x1.sb)

* curve B: force SB, read S
alterparam rs=1e12
alterparam rsb=1e-3
reset
dc VFORCE 0 1 0.005
wrdata butterfly_b v(vdd) v(x1.s) v(x1.sb)
.endc
.end
