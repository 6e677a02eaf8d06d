block detector: replica detector trip point against the pass gates' Vtn
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/ctrl.spice
.param vdd=0.85
* ngspice's default options; DC needs no more

* Trip point: the REPLICA voltage at which HIGH crosses VDD/2, in a DC sweep of REPLICA from VDD down
* to 0 (FALL sweeps up from 0 to VDD and REPLICA = VDD - FALL, so the file's scale runs forward).
* Vtn: the wordline voltage at which a pass gate carries 100 nA x W/L with 50 mV from drain to source
* (constant current, linear region); the lower of PG_rw and PG_w is the figure. measure/trip.py
* computes both from detector.dat.

VDD vdd 0 {vdd}
VSS vss 0 0

* the replica wordline's far end, which is also the pass gates' gate
VFALL fall 0 0
EREPLICA replica 0 vdd fall 1

* detector under test, as instantiated in ctrl
XDETECT replica high vdd vss replica_detector
* HIGH's load in ctrl: the replica_high gates of the WEN and OLE stages, as MOS gate loads
XLOADWP vdd high vdd vdd sg13_lv_pmos w=1.20u l=0.13u
XLOADRP vdd high vdd vdd sg13_lv_pmos w=1.20u l=0.13u
XLOADWN vss high vss vss sg13_lv_nmos w=0.80u l=0.13u
XLOADRN vss high vss vss sg13_lv_nmos w=0.80u l=0.13u

* bare devices of the two hdcell pass gates (cells/hdcell.spice), source and bulk at VSS, 50 mV on the
* drain through its own source, which reads the drain current
VDRW drw 0 50m
XPGRW drw replica vss vss sg13_lv_nmos w=0.26u l=0.16u
VDW dw 0 50m
XPGW dw replica vss vss sg13_lv_nmos w=0.30u l=0.13u

* 1 mV steps
.dc VFALL 0 {vdd} 1m

.control
run
* drain currents as positive numbers (ngspice's source current flows into its + node)
let id_rw = -i(vdrw)
let id_w = -i(vdw)
wrdata detector.dat v(vdd) v(replica) v(high) id_rw id_w
.endc
.end
