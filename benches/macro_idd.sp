macro_idd
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/predec.spice
.include cells/rowslice.spice
.include cells/rowdec.spice
.include cells/wdrv.spice
.include cells/sense.spice
.include cells/ctrl.spice
.include cells/array.spice
.include cells/sram16x16.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 fclk=100e6
* inputs launched at the stated hold, 0.05 ns after each rising edge at the pins
.param per={1/fclk} tedge=50p thold=50p
* transient options shared by every macro and block deck
.include benches/options.inc

.include benches/macro_pins.inc
.include benches/macro_idd.pwl
.include benches/macro_idd.ic

.tran 1n {(cycles+0.5)*per} 0 {per} uic

* mean macro supply current over the steady cycles
.csparam idd_from={steady_from*per}
.csparam idd_to={steady_to*per}

.control
save i(VDD)
run
rusage time traniter tranpoints
meas tran idd_mean avg i(VDD) from=$&idd_from to=$&idd_to
let idd = -idd_mean*1e6
echo "idd_ua = $&idd"
.endc
.end
