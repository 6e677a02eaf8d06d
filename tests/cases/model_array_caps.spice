* a small array netlist with known capacitors, typed out for tests/test_model_check.py
.subckt array BLRW0 BLRW1 BLRW2 BLRW3 BLRW4 BLRW5 BLRW6 BLRW7 BLRW8 BLRW9 BLRW10 BLRW11 BLRW12 BLRW13 BLRW14 BLRW15 BLW0 BLW1 BLW2 BLW3 BLW4 BLW5 BLW6 BLW7 BLW8 BLW9 BLW10 BLW11 BLW12 BLW13 BLW14 BLW15 WLRW0 WLRW1 WLRW2 WLRW3 WLRW4 WLRW5 WLRW6 WLRW7 WLRW8 WLRW9 WLRW10 WLRW11 WLRW12 WLRW13 WLRW14 WLRW15 WLW0 WLW1 WLW2 WLW3 WLW4 WLW5 WLW6 WLW7 WLW8 WLW9 WLW10 WLW11 WLW12 WLW13 WLW14 WLW15 PCH_B VDD VSS
X0 xc0_0_s xc0_0_sb VDD VDD sg13_lv_pmos w=0.15u l=0.4u
Cw0 BLRW0 VSS 2f
Cw1 BLRW0 VDD 1e-15
Cw2 BLRW0 BLW0 3f
Cb1 BLRW1 VSS 4f
Cc1 BLW1 VDD 1f
Cb2 BLRW2 VSS 4f
Cc2 BLW2 VDD 1f
Cb3 BLRW3 VSS 4f
Cc3 BLW3 VDD 1f
Cb4 BLRW4 VSS 4f
Cc4 BLW4 VDD 1f
Cb5 BLRW5 VSS 4f
Cc5 BLW5 VDD 1f
Cb6 BLRW6 VSS 4f
Cc6 BLW6 VDD 1f
Cb7 BLRW7 VSS 4f
Cc7 BLW7 VDD 1f
Cb8 BLRW8 VSS 4f
Cc8 BLW8 VDD 1f
Cb9 BLRW9 VSS 4f
Cc9 BLW9 VDD 1f
Cb10 BLRW10 VSS 4f
Cc10 BLW10 VDD 1f
Cb11 BLRW11 VSS 4f
Cc11 BLW11 VDD 1f
Cb12 BLRW12 VSS 4f
Cc12 BLW12 VDD 1f
Cb13 BLRW13 VSS 4f
Cc13 BLW13 VDD 1f
Cb14 BLRW14 VSS 4f
Cc14 BLW14 VDD 1f
Cb15 BLRW15 VSS 4f
Cc15 BLW15 VDD 1f
Cr0 WLRW0 VSS 24.5f
Cs0 WLW0 VSS 23.9f
Cr1 WLRW1 VSS 24.5f
Cs1 WLW1 VSS 23.9f
Cr2 WLRW2 VSS 24.5f
Cs2 WLW2 VSS 23.9f
Cr3 WLRW3 VSS 24.5f
Cs3 WLW3 VSS 23.9f
Cr4 WLRW4 VSS 24.5f
Cs4 WLW4 VSS 23.9f
Cr5 WLRW5 VSS 24.5f
Cs5 WLW5 VSS 23.9f
Cr6 WLRW6 VSS 24.5f
Cs6 WLW6 VSS 23.9f
Cr7 WLRW7 VSS 24.5f
Cs7 WLW7 VSS 23.9f
Cr8 WLRW8 VSS 24.5f
Cs8 WLW8 VSS 23.9f
Cr9 WLRW9 VSS 24.5f
Cs9 WLW9 VSS 23.9f
Cr10 WLRW10 VSS 24.5f
Cs10 WLW10 VSS 23.9f
Cr11 WLRW11 VSS 24.5f
Cs11 WLW11 VSS 23.9f
Cr12 WLRW12 VSS 24.5f
Cs12 WLW12 VSS 23.9f
Cr13 WLRW13 VSS 24.5f
Cs13 WLW13 VSS 23.9f
Cr14 WLRW14 VSS 24.5f
Cs14 WLW14 VSS 23.9f
Cr15 WLRW15 VSS 24.5f
Cs15 WLW15 VSS 23.9f
.ends
