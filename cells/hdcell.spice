* hdcell
.subckt hdcell BLRW BLW WLRW WLW VDD VSS

* read side
* S holds the inverse of the data bit, so a stored 1 discharges BLRW.
* wide pull-down, W/L 2.1 times PG_rw: small read bump on S
XPDRW S SB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
* long and weak: writing S from 1 to 0 rests on PG_rw alone
XPURW S SB VDD VDD sg13_lv_pmos w=0.15u l=0.40u
* long pass gate, W/L 1.6: still beats PU_rw at sf, -40 C, 0.85 V
XPGRW BLRW WLRW S VSS sg13_lv_nmos w=0.26u l=0.16u

* write side
* minimum pull-down: keeps the S-to-SB trip point high for read stability
XPDW SB S VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* long pull-up, so PG_w pulls SB low easily
XPUW SB S VDD VDD sg13_lv_pmos w=0.15u l=0.25u
* write pass gate: short L sets the SB-from-1 write margin at sf cold
XPGW BLW WLW SB VSS sg13_lv_nmos w=0.30u l=0.13u
.ends hdcell
