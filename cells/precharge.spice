* precharge
.subckt precharge BLRW BLW PCH_B VDD

* bitline pull-ups
* 0.30 um restores a written bitline (about 21 fF) to 0.95 VDD in 1.5 ns at ss, -40 C, 0.85 V
XPRW BLRW PCH_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPW BLW PCH_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends precharge
