macro_idd
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/precharge.spice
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
* Gear, KLU and chgtol = 1e-15 C. The periphery's latches and replica detector have no floating node
* or one-step regenerative loop any more, but every tri-state and NAND stack still has a node that floats
* and is kicked past a rail when its gate moves inside a long accepted step (a write driver's inner
* node at 0.96 V at sf, -40 C, 0.75 V): with ngspice's default chgtol (1e-14 C, some 50 times a minimum
* gate's charge) the charge test accepts 0.5 ns steps across such edges and no later step converges
* ('Timestep too small'). Measured (doc/design-notes.md): the default stops the control bench at sf,
* -40 C, 0.75 V; the default with gmin = 1e-11 stops it too, and macro_rw at fs, -40 C, 0.85 V and at
* ss, -40 C, 0.75 V; chgtol = 5e-15 stops macro_rw at those two, and 1e-15 runs both. It costs 1.5 times
* the default's Newton iterations (macro_rw at tt, 1.2 V, 100 MHz).
* KLU is 15 % faster than Sparse, and a maximum step of one period 8 % faster than per/20.
.options method=gear klu chgtol=1e-15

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
