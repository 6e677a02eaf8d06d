* sense
.subckt sense BLRW OLE Q VDD VSS

* skewed inverter
* Minimum-length stacked pull-downs keep the trip point high at low supply, since a long-L nmos has
* the lower threshold in this kit and would pull the trip point down.
XSP X BLRW VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XSN1 X BLRW SN VSS sg13_lv_nmos w=0.15u l=0.13u
XSN2 SN BLRW VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* bitline keeper
* long L: about 20x the leakage of 15 unselected cells at 50 mV droop, about a tenth of one cell's read current
XKEEP BLRW X VDD VDD sg13_lv_pmos w=0.15u l=2.00u

* enable inverter
XENP OLEB OLE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XENN OLEB OLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* latch: an inverter and a transmission gate in, open while OLE is high, and a loop of two
* inverters closed through a second transmission gate while OLE is low; no node floats
XIP IX X VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XIN IX X VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XTP IX OLEB L VDD sg13_lv_pmos w=0.30u l=0.13u
XTN IX OLE L VSS sg13_lv_nmos w=0.30u l=0.13u

* latch loop
XLP LB L VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XLN LB L VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XFP F LB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XFN F LB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XBP F OLE L VDD sg13_lv_pmos w=0.15u l=0.13u
XBN F OLEB L VSS sg13_lv_nmos w=0.15u l=0.13u

* output buffer
* Q = NOT L = X; sized for one kit inverter input and 10 fF of wire
XOP Q L VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XON Q L VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends sense
