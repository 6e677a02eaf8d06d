* wdrv
.subckt wdrv D WEN BLRW BLW VDD VSS

* enable and data inverters
XENP WENB WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XENN WENB WEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDP DB D VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XDN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* BLRW tri-state inverter of D
* enable devices next to the bitline, so only their junctions load it
XRP1 RP D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XRP2 BLRW WENB RP VDD sg13_lv_pmos w=0.50u l=0.13u
* pulls 21 fF below 0.1 V in 1.3 ns at ss, -40 C, 0.85 V, against the cell
XRN2 BLRW WEN RN VSS sg13_lv_nmos w=0.45u l=0.13u
XRN1 RN D VSS VSS sg13_lv_nmos w=0.45u l=0.13u

* BLW tri-state inverter of DB
XWP1 WP DB VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XWP2 BLW WENB WP VDD sg13_lv_pmos w=0.50u l=0.13u
XWN2 BLW WEN WN VSS sg13_lv_nmos w=0.45u l=0.13u
XWN1 WN DB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends wdrv
