* rowdec
.subckt rowdec A0 A1 A2 A3 WLEN WEN
+ WLRW0 WLRW1 WLRW2 WLRW3 WLRW4 WLRW5 WLRW6 WLRW7 WLRW8 WLRW9 WLRW10 WLRW11 WLRW12 WLRW13 WLRW14 WLRW15
+ WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15
+ VDD VSS

* address complements
XA0N A0_b A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA0P A0_b A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA1N A1_b A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA1P A1_b A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA2N A2_b A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA2P A2_b A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA3N A3_b A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA3P A3_b A3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* predecode A1A0
* settles in the precharge phase, so near-minimum devices
XLOWER0N1 lower0_b A1_b lower0_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER0N0 lower0_stack A0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER0P1 lower0_b A1_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XLOWER0P0 lower0_b A0_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
* line driver: four row gates plus 35 um of wire
XLOWER0DN lower0 lower0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER0DP lower0 lower0_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XLOWER1N1 lower1_b A1_b lower1_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER1N0 lower1_stack A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER1P1 lower1_b A1_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XLOWER1P0 lower1_b A0 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XLOWER1DN lower1 lower1_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER1DP lower1 lower1_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XLOWER2N1 lower2_b A1 lower2_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER2N0 lower2_stack A0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER2P1 lower2_b A1 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XLOWER2P0 lower2_b A0_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XLOWER2DN lower2 lower2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER2DP lower2 lower2_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XLOWER3N1 lower3_b A1 lower3_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER3N0 lower3_stack A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER3P1 lower3_b A1 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XLOWER3P0 lower3_b A0 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XLOWER3DN lower3 lower3_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XLOWER3DP lower3 lower3_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* predecode A3A2
XUPPER0N1 upper0_b A3_b upper0_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER0N0 upper0_stack A2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER0P1 upper0_b A3_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER0P0 upper0_b A2_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER0DN upper0 upper0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER0DP upper0 upper0_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XUPPER1N1 upper1_b A3_b upper1_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER1N0 upper1_stack A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER1P1 upper1_b A3_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER1P0 upper1_b A2 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER1DN upper1 upper1_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER1DP upper1 upper1_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XUPPER2N1 upper2_b A3 upper2_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER2N0 upper2_stack A2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER2P1 upper2_b A3 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER2P0 upper2_b A2_b VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER2DN upper2 upper2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER2DP upper2 upper2_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XUPPER3N1 upper3_b A3 upper3_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER3N0 upper3_stack A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER3P1 upper3_b A3 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER3P0 upper3_b A2 VDD VDD sg13_lv_pmos w=0.22u l=0.13u
XUPPER3DN upper3 upper3_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUPPER3DP upper3 upper3_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* row 0
* row select
XROW0N1 row0_b upper0 row0_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW0N0 row0_stack lower0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW0P1 row0_b upper0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW0P0 row0_b lower0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW0IN row0 row0_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW0IP row0 row0_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* read-write wordline gate, WLEN on top since it arrives last
* ctrl holds an exact copy of this gate and driver as its replica row
XRW0N1 rw0_b WLEN rw0_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW0N0 rw0_stack row0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW0P1 rw0_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW0P0 rw0_b row0 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
* driver for 16 PG_rw gates (0.5 fF each with the channel on) and 8.3 fF of wire
XRW0DN WLRW0 rw0_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW0DP WLRW0 rw0_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* write wordline gate: WLEN switches it off directly, not through WEN,
* so WL_w falls with WL_rw and never after the replica; WEN on top arrives last
XW0N2 w0_b WEN w0_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW0N1 w0_stack2 WLEN w0_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW0N0 w0_stack1 row0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW0P2 w0_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW0P1 w0_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW0P0 w0_b row0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* driver for 16 PG_w gates and 8.3 fF of wire; pull-down wider than the
* WL_rw driver to cover the extra stack capacitance at the gate output
XW0DN WLW0 w0_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW0DP WLW0 w0_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 1
XROW1N1 row1_b upper0 row1_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW1N0 row1_stack lower1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW1P1 row1_b upper0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW1P0 row1_b lower1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW1IN row1 row1_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW1IP row1 row1_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW1N1 rw1_b WLEN rw1_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW1N0 rw1_stack row1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW1P1 rw1_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW1P0 rw1_b row1 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW1DN WLRW1 rw1_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW1DP WLRW1 rw1_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW1N2 w1_b WEN w1_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW1N1 w1_stack2 WLEN w1_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW1N0 w1_stack1 row1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW1P2 w1_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW1P1 w1_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW1P0 w1_b row1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW1DN WLW1 w1_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW1DP WLW1 w1_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 2
XROW2N1 row2_b upper0 row2_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW2N0 row2_stack lower2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW2P1 row2_b upper0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW2P0 row2_b lower2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW2IN row2 row2_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW2IP row2 row2_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW2N1 rw2_b WLEN rw2_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW2N0 rw2_stack row2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW2P1 rw2_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW2P0 rw2_b row2 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW2DN WLRW2 rw2_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW2DP WLRW2 rw2_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW2N2 w2_b WEN w2_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW2N1 w2_stack2 WLEN w2_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW2N0 w2_stack1 row2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW2P2 w2_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW2P1 w2_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW2P0 w2_b row2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW2DN WLW2 w2_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW2DP WLW2 w2_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 3
XROW3N1 row3_b upper0 row3_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW3N0 row3_stack lower3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW3P1 row3_b upper0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW3P0 row3_b lower3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW3IN row3 row3_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW3IP row3 row3_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW3N1 rw3_b WLEN rw3_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW3N0 rw3_stack row3 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW3P1 rw3_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW3P0 rw3_b row3 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW3DN WLRW3 rw3_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW3DP WLRW3 rw3_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW3N2 w3_b WEN w3_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW3N1 w3_stack2 WLEN w3_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW3N0 w3_stack1 row3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW3P2 w3_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW3P1 w3_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW3P0 w3_b row3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW3DN WLW3 w3_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW3DP WLW3 w3_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 4
XROW4N1 row4_b upper1 row4_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW4N0 row4_stack lower0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW4P1 row4_b upper1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW4P0 row4_b lower0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW4IN row4 row4_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW4IP row4 row4_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW4N1 rw4_b WLEN rw4_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW4N0 rw4_stack row4 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW4P1 rw4_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW4P0 rw4_b row4 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW4DN WLRW4 rw4_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW4DP WLRW4 rw4_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW4N2 w4_b WEN w4_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW4N1 w4_stack2 WLEN w4_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW4N0 w4_stack1 row4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW4P2 w4_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW4P1 w4_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW4P0 w4_b row4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW4DN WLW4 w4_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW4DP WLW4 w4_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 5
XROW5N1 row5_b upper1 row5_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW5N0 row5_stack lower1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW5P1 row5_b upper1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW5P0 row5_b lower1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW5IN row5 row5_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW5IP row5 row5_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW5N1 rw5_b WLEN rw5_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW5N0 rw5_stack row5 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW5P1 rw5_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW5P0 rw5_b row5 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW5DN WLRW5 rw5_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW5DP WLRW5 rw5_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW5N2 w5_b WEN w5_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW5N1 w5_stack2 WLEN w5_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW5N0 w5_stack1 row5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW5P2 w5_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW5P1 w5_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW5P0 w5_b row5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW5DN WLW5 w5_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW5DP WLW5 w5_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 6
XROW6N1 row6_b upper1 row6_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW6N0 row6_stack lower2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW6P1 row6_b upper1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW6P0 row6_b lower2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW6IN row6 row6_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW6IP row6 row6_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW6N1 rw6_b WLEN rw6_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW6N0 rw6_stack row6 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW6P1 rw6_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW6P0 rw6_b row6 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW6DN WLRW6 rw6_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW6DP WLRW6 rw6_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW6N2 w6_b WEN w6_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW6N1 w6_stack2 WLEN w6_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW6N0 w6_stack1 row6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW6P2 w6_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW6P1 w6_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW6P0 w6_b row6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW6DN WLW6 w6_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW6DP WLW6 w6_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 7
XROW7N1 row7_b upper1 row7_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW7N0 row7_stack lower3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW7P1 row7_b upper1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW7P0 row7_b lower3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW7IN row7 row7_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW7IP row7 row7_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW7N1 rw7_b WLEN rw7_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW7N0 rw7_stack row7 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW7P1 rw7_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW7P0 rw7_b row7 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW7DN WLRW7 rw7_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW7DP WLRW7 rw7_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW7N2 w7_b WEN w7_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW7N1 w7_stack2 WLEN w7_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW7N0 w7_stack1 row7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW7P2 w7_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW7P1 w7_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW7P0 w7_b row7 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW7DN WLW7 w7_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW7DP WLW7 w7_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 8
XROW8N1 row8_b upper2 row8_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW8N0 row8_stack lower0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW8P1 row8_b upper2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW8P0 row8_b lower0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW8IN row8 row8_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW8IP row8 row8_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW8N1 rw8_b WLEN rw8_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW8N0 rw8_stack row8 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW8P1 rw8_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW8P0 rw8_b row8 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW8DN WLRW8 rw8_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW8DP WLRW8 rw8_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW8N2 w8_b WEN w8_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW8N1 w8_stack2 WLEN w8_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW8N0 w8_stack1 row8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW8P2 w8_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW8P1 w8_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW8P0 w8_b row8 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW8DN WLW8 w8_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW8DP WLW8 w8_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 9
XROW9N1 row9_b upper2 row9_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW9N0 row9_stack lower1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW9P1 row9_b upper2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW9P0 row9_b lower1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW9IN row9 row9_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW9IP row9 row9_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW9N1 rw9_b WLEN rw9_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW9N0 rw9_stack row9 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW9P1 rw9_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW9P0 rw9_b row9 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW9DN WLRW9 rw9_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW9DP WLRW9 rw9_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW9N2 w9_b WEN w9_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW9N1 w9_stack2 WLEN w9_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW9N0 w9_stack1 row9 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW9P2 w9_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW9P1 w9_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW9P0 w9_b row9 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW9DN WLW9 w9_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW9DP WLW9 w9_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 10
XROW10N1 row10_b upper2 row10_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW10N0 row10_stack lower2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW10P1 row10_b upper2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW10P0 row10_b lower2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW10IN row10 row10_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW10IP row10 row10_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW10N1 rw10_b WLEN rw10_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW10N0 rw10_stack row10 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW10P1 rw10_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW10P0 rw10_b row10 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW10DN WLRW10 rw10_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW10DP WLRW10 rw10_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW10N2 w10_b WEN w10_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW10N1 w10_stack2 WLEN w10_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW10N0 w10_stack1 row10 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW10P2 w10_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW10P1 w10_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW10P0 w10_b row10 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW10DN WLW10 w10_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW10DP WLW10 w10_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 11
XROW11N1 row11_b upper2 row11_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW11N0 row11_stack lower3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW11P1 row11_b upper2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW11P0 row11_b lower3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW11IN row11 row11_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW11IP row11 row11_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW11N1 rw11_b WLEN rw11_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW11N0 rw11_stack row11 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW11P1 rw11_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW11P0 rw11_b row11 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW11DN WLRW11 rw11_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW11DP WLRW11 rw11_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW11N2 w11_b WEN w11_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW11N1 w11_stack2 WLEN w11_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW11N0 w11_stack1 row11 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW11P2 w11_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW11P1 w11_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW11P0 w11_b row11 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW11DN WLW11 w11_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW11DP WLW11 w11_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 12
XROW12N1 row12_b upper3 row12_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW12N0 row12_stack lower0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW12P1 row12_b upper3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW12P0 row12_b lower0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW12IN row12 row12_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW12IP row12 row12_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW12N1 rw12_b WLEN rw12_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW12N0 rw12_stack row12 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW12P1 rw12_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW12P0 rw12_b row12 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW12DN WLRW12 rw12_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW12DP WLRW12 rw12_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW12N2 w12_b WEN w12_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW12N1 w12_stack2 WLEN w12_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW12N0 w12_stack1 row12 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW12P2 w12_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW12P1 w12_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW12P0 w12_b row12 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW12DN WLW12 w12_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW12DP WLW12 w12_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 13
XROW13N1 row13_b upper3 row13_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW13N0 row13_stack lower1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW13P1 row13_b upper3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW13P0 row13_b lower1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW13IN row13 row13_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW13IP row13 row13_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW13N1 rw13_b WLEN rw13_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW13N0 rw13_stack row13 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW13P1 rw13_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW13P0 rw13_b row13 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW13DN WLRW13 rw13_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW13DP WLRW13 rw13_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW13N2 w13_b WEN w13_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW13N1 w13_stack2 WLEN w13_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW13N0 w13_stack1 row13 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW13P2 w13_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW13P1 w13_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW13P0 w13_b row13 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW13DN WLW13 w13_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW13DP WLW13 w13_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 14
XROW14N1 row14_b upper3 row14_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW14N0 row14_stack lower2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW14P1 row14_b upper3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW14P0 row14_b lower2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW14IN row14 row14_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW14IP row14 row14_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW14N1 rw14_b WLEN rw14_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW14N0 rw14_stack row14 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW14P1 rw14_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW14P0 rw14_b row14 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW14DN WLRW14 rw14_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW14DP WLRW14 rw14_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW14N2 w14_b WEN w14_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW14N1 w14_stack2 WLEN w14_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW14N0 w14_stack1 row14 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW14P2 w14_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW14P1 w14_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW14P0 w14_b row14 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW14DN WLW14 w14_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW14DP WLW14 w14_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* row 15
XROW15N1 row15_b upper3 row15_stack VSS sg13_lv_nmos w=0.30u l=0.13u
XROW15N0 row15_stack lower3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XROW15P1 row15_b upper3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW15P0 row15_b lower3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XROW15IN row15 row15_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XROW15IP row15 row15_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XRW15N1 rw15_b WLEN rw15_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XRW15N0 rw15_stack row15 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XRW15P1 rw15_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW15P0 rw15_b row15 VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XRW15DN WLRW15 rw15_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XRW15DP WLRW15 rw15_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XW15N2 w15_b WEN w15_stack2 VSS sg13_lv_nmos w=0.50u l=0.13u
XW15N1 w15_stack2 WLEN w15_stack1 VSS sg13_lv_nmos w=0.50u l=0.13u
XW15N0 w15_stack1 row15 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XW15P2 w15_b WEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW15P1 w15_b WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XW15P0 w15_b row15 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XW15DN WLW15 w15_b VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XW15DP WLW15 w15_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u

.ends rowdec
