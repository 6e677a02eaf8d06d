* ctrl
.subckt ctrl CLK WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ PCH_B WLEN WEN OLE VDD VSS

* clock buffer
XCLOCKN clock_b CLK VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XCLOCKP clock_b CLK VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* enables sensed at the output nodes
XWRITEOFFN write_off WEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XWRITEOFFP write_off WEN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XREADOFFN read_off OLE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XREADOFFP read_off OLE VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* PCH_B = CLK or WEN or OLE
* pull-up for 32 precharge gates and 42 um of wire, about 45 fF
XPRECHARGEP0 PCH_B clock_b VDD VDD sg13_lv_pmos w=5.00u l=0.13u
* keepers only: they hold PCH_B up from the clock fall until WEN and OLE are down
XPRECHARGEP1 PCH_B write_off VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPRECHARGEP2 PCH_B read_off VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* the enables arrive last at the fall, so they sit nearest the output
XPRECHARGEN2 PCH_B write_off precharge_stack2 VSS sg13_lv_nmos w=1.60u l=0.13u
XPRECHARGEN1 precharge_stack2 read_off precharge_stack1 VSS sg13_lv_nmos w=1.60u l=0.13u
XPRECHARGEN0 precharge_stack1 clock_b VSS VSS sg13_lv_nmos w=1.60u l=0.13u

* latch clocks
* the same function as PCH_B, but straight from the pin so the latches close
* one gate after the clock edge instead of waiting on the PCH_B load
XLATCHN0 latch_open CLK VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XLATCHN1 latch_open WEN VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XLATCHN2 latch_open OLE VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XLATCHP0 latch_stack1 CLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XLATCHP1 latch_stack2 OLE latch_stack1 VDD sg13_lv_pmos w=0.80u l=0.13u
XLATCHP2 latch_open WEN latch_stack2 VDD sg13_lv_pmos w=0.80u l=0.13u
* drives 42 latch clock gates
XLATCHBN latch_open_b latch_open VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XLATCHBP latch_open_b latch_open VDD VDD sg13_lv_pmos w=2.00u l=0.13u

* wordline enable
* waits for PCH_B itself, so the precharge devices are off before any wordline rises,
* and falls straight from the pin
XENABLEN1 wordline_enable_b PCH_B wordline_enable_stack VSS sg13_lv_nmos w=1.80u l=0.13u
XENABLEN0 wordline_enable_stack CLK VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XENABLEP1 wordline_enable_b PCH_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XENABLEP0 wordline_enable_b CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
* driver for 33 decoder gates, 7 fF of wire and the replica, about 60 fF
XWLENN WLEN wordline_enable_b VSS VSS sg13_lv_nmos w=2.00u l=0.13u
XWLENP WLEN wordline_enable_b VDD VDD sg13_lv_pmos w=5.00u l=0.13u

* replica row
* exact copy of the rowdec WL_rw gate and driver, row input tied high
XREPLICAN1 replica_b WLEN replica_stack VSS sg13_lv_nmos w=0.40u l=0.13u
XREPLICAN0 replica_stack VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XREPLICAP1 replica_b WLEN VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XREPLICAP0 replica_b VDD VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XREPLICADN replica replica_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XREPLICADP replica replica_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u
* BLRW tied low: every cell settles to S=0 with its PG_rw channel on, the heavier
* wordline load, and then draws no read current (16 cells reading a tied-high
* bitline would take about 1 mA at 1.2 V while the replica is up)
XCELL0 VSS VDD replica VSS VDD VSS hdcell
XCELL1 VSS VDD replica VSS VDD VSS hdcell
XCELL2 VSS VDD replica VSS VDD VSS hdcell
XCELL3 VSS VDD replica VSS VDD VSS hdcell
XCELL4 VSS VDD replica VSS VDD VSS hdcell
XCELL5 VSS VDD replica VSS VDD VSS hdcell
XCELL6 VSS VDD replica VSS VDD VSS hdcell
XCELL7 VSS VDD replica VSS VDD VSS hdcell
XCELL8 VSS VDD replica VSS VDD VSS hdcell
XCELL9 VSS VDD replica VSS VDD VSS hdcell
XCELL10 VSS VDD replica VSS VDD VSS hdcell
XCELL11 VSS VDD replica VSS VDD VSS hdcell
XCELL12 VSS VDD replica VSS VDD VSS hdcell
XCELL13 VSS VDD replica VSS VDD VSS hdcell
XCELL14 VSS VDD replica VSS VDD VSS hdcell
XCELL15 VSS VDD replica VSS VDD VSS hdcell
* wire estimate: 42 um at 0.2 fF/um
CWIRE replica VSS 8.3f

* replica detector
* long PMOS puts the trip point below Vtn (near it at 1.32 V on fast NMOS corners)
XDETECTN replica_low replica VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XDETECTP replica_low replica VDD VDD sg13_lv_pmos w=0.15u l=1.00u
* positive feedback: once replica_high starts to fall this pulls replica_low up,
* since the long PMOS alone gives a slow edge; it is off again before the next rise
XDETECTF replica_low replica_high VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XHIGHN replica_high replica_low VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XHIGHP replica_high replica_low VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* WEN = write and (WLEN or replica_high)
XWRITEP1 write_stack WLEN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XWRITEP0 write_enable_b replica_high write_stack VDD sg13_lv_pmos w=1.20u l=0.13u
XWRITEP2 write_enable_b write VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWRITEN1 write_enable_b WLEN write_pulldown VSS sg13_lv_nmos w=0.80u l=0.13u
XWRITEN0 write_enable_b replica_high write_pulldown VSS sg13_lv_nmos w=0.80u l=0.13u
XWRITEN2 write_pulldown write VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* driver for 16 write drivers, the decoder WL_w gates and 42 um of wire
XWENN WEN write_enable_b VSS VSS sg13_lv_nmos w=1.50u l=0.13u
XWENP WEN write_enable_b VDD VDD sg13_lv_pmos w=1.40u l=0.13u

* OLE = not write and (WLEN or replica_high)
XREADP1 read_stack WLEN VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XREADP0 output_enable_b replica_high read_stack VDD sg13_lv_pmos w=1.20u l=0.13u
XREADP2 output_enable_b write_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XREADN1 output_enable_b WLEN read_pulldown VSS sg13_lv_nmos w=0.80u l=0.13u
XREADN0 output_enable_b replica_high read_pulldown VSS sg13_lv_nmos w=0.80u l=0.13u
XREADN2 read_pulldown write_b VSS VSS sg13_lv_nmos w=0.80u l=0.13u
* driver for 16 output latches and 42 um of wire
XOLEN OLE output_enable_b VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XOLEP OLE output_enable_b VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* latch WE
* clocked input stage, transparent while latch_open is high, clock devices next to
* the storage node; minimum sizes keep the clock load small
XWEIP0 WE_up WE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWEIP1 write_b latch_open_b WE_up VDD sg13_lv_pmos w=0.30u l=0.13u
XWEIN1 write_b latch_open WE_down VSS sg13_lv_nmos w=0.15u l=0.13u
XWEIN0 WE_down WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper loop: the feedback is taken from a small inverter of its own, so the
* state resolves within the latch and the loaded output stays outside the loop
XWEKN WE_keep write_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XWEKP WE_keep write_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XWEHP0 WE_hold_up WE_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XWEHP1 write_b latch_open WE_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XWEHN1 write_b latch_open_b WE_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XWEHN0 WE_hold_down WE_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output inverter for the decoder or a write driver
XWEFN write write_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XWEFP write write_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch A0
XA0IP0 A0_up A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA0IP1 AL0_b latch_open_b A0_up VDD sg13_lv_pmos w=0.30u l=0.13u
XA0IN1 AL0_b latch_open A0_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA0IN0 A0_down A0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA0KN A0_keep AL0_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA0KP A0_keep AL0_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA0HP0 A0_hold_up A0_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XA0HP1 AL0_b latch_open A0_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XA0HN1 AL0_b latch_open_b A0_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA0HN0 A0_hold_down A0_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA0FN AL0 AL0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA0FP AL0 AL0_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch A1
XA1IP0 A1_up A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA1IP1 AL1_b latch_open_b A1_up VDD sg13_lv_pmos w=0.30u l=0.13u
XA1IN1 AL1_b latch_open A1_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA1IN0 A1_down A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA1KN A1_keep AL1_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA1KP A1_keep AL1_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA1HP0 A1_hold_up A1_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XA1HP1 AL1_b latch_open A1_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XA1HN1 AL1_b latch_open_b A1_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA1HN0 A1_hold_down A1_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA1FN AL1 AL1_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA1FP AL1 AL1_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch A2
XA2IP0 A2_up A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA2IP1 AL2_b latch_open_b A2_up VDD sg13_lv_pmos w=0.30u l=0.13u
XA2IN1 AL2_b latch_open A2_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA2IN0 A2_down A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA2KN A2_keep AL2_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA2KP A2_keep AL2_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA2HP0 A2_hold_up A2_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XA2HP1 AL2_b latch_open A2_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XA2HN1 AL2_b latch_open_b A2_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA2HN0 A2_hold_down A2_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA2FN AL2 AL2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA2FP AL2 AL2_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch A3
XA3IP0 A3_up A3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA3IP1 AL3_b latch_open_b A3_up VDD sg13_lv_pmos w=0.30u l=0.13u
XA3IN1 AL3_b latch_open A3_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA3IN0 A3_down A3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA3KN A3_keep AL3_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA3KP A3_keep AL3_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XA3HP0 A3_hold_up A3_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XA3HP1 AL3_b latch_open A3_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XA3HN1 AL3_b latch_open_b A3_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XA3HN0 A3_hold_down A3_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XA3FN AL3 AL3_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XA3FP AL3 AL3_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D0
XD0IP0 D0_up D0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD0IP1 DL0_b latch_open_b D0_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD0IN1 DL0_b latch_open D0_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD0IN0 D0_down D0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD0KN D0_keep DL0_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD0KP D0_keep DL0_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD0HP0 D0_hold_up D0_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD0HP1 DL0_b latch_open D0_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD0HN1 DL0_b latch_open_b D0_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD0HN0 D0_hold_down D0_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD0FN DL0 DL0_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD0FP DL0 DL0_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D1
XD1IP0 D1_up D1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD1IP1 DL1_b latch_open_b D1_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD1IN1 DL1_b latch_open D1_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD1IN0 D1_down D1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD1KN D1_keep DL1_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD1KP D1_keep DL1_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD1HP0 D1_hold_up D1_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD1HP1 DL1_b latch_open D1_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD1HN1 DL1_b latch_open_b D1_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD1HN0 D1_hold_down D1_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD1FN DL1 DL1_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD1FP DL1 DL1_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D2
XD2IP0 D2_up D2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD2IP1 DL2_b latch_open_b D2_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD2IN1 DL2_b latch_open D2_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD2IN0 D2_down D2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD2KN D2_keep DL2_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD2KP D2_keep DL2_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD2HP0 D2_hold_up D2_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD2HP1 DL2_b latch_open D2_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD2HN1 DL2_b latch_open_b D2_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD2HN0 D2_hold_down D2_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD2FN DL2 DL2_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD2FP DL2 DL2_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D3
XD3IP0 D3_up D3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD3IP1 DL3_b latch_open_b D3_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD3IN1 DL3_b latch_open D3_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD3IN0 D3_down D3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD3KN D3_keep DL3_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD3KP D3_keep DL3_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD3HP0 D3_hold_up D3_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD3HP1 DL3_b latch_open D3_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD3HN1 DL3_b latch_open_b D3_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD3HN0 D3_hold_down D3_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD3FN DL3 DL3_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD3FP DL3 DL3_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D4
XD4IP0 D4_up D4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD4IP1 DL4_b latch_open_b D4_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD4IN1 DL4_b latch_open D4_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD4IN0 D4_down D4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD4KN D4_keep DL4_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD4KP D4_keep DL4_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD4HP0 D4_hold_up D4_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD4HP1 DL4_b latch_open D4_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD4HN1 DL4_b latch_open_b D4_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD4HN0 D4_hold_down D4_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD4FN DL4 DL4_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD4FP DL4 DL4_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D5
XD5IP0 D5_up D5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD5IP1 DL5_b latch_open_b D5_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD5IN1 DL5_b latch_open D5_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD5IN0 D5_down D5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD5KN D5_keep DL5_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD5KP D5_keep DL5_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD5HP0 D5_hold_up D5_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD5HP1 DL5_b latch_open D5_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD5HN1 DL5_b latch_open_b D5_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD5HN0 D5_hold_down D5_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD5FN DL5 DL5_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD5FP DL5 DL5_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D6
XD6IP0 D6_up D6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD6IP1 DL6_b latch_open_b D6_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD6IN1 DL6_b latch_open D6_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD6IN0 D6_down D6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD6KN D6_keep DL6_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD6KP D6_keep DL6_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD6HP0 D6_hold_up D6_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD6HP1 DL6_b latch_open D6_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD6HN1 DL6_b latch_open_b D6_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD6HN0 D6_hold_down D6_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD6FN DL6 DL6_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD6FP DL6 DL6_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D7
XD7IP0 D7_up D7 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD7IP1 DL7_b latch_open_b D7_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD7IN1 DL7_b latch_open D7_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD7IN0 D7_down D7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD7KN D7_keep DL7_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD7KP D7_keep DL7_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD7HP0 D7_hold_up D7_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD7HP1 DL7_b latch_open D7_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD7HN1 DL7_b latch_open_b D7_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD7HN0 D7_hold_down D7_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD7FN DL7 DL7_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD7FP DL7 DL7_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D8
XD8IP0 D8_up D8 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD8IP1 DL8_b latch_open_b D8_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD8IN1 DL8_b latch_open D8_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD8IN0 D8_down D8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD8KN D8_keep DL8_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD8KP D8_keep DL8_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD8HP0 D8_hold_up D8_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD8HP1 DL8_b latch_open D8_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD8HN1 DL8_b latch_open_b D8_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD8HN0 D8_hold_down D8_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD8FN DL8 DL8_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD8FP DL8 DL8_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D9
XD9IP0 D9_up D9 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD9IP1 DL9_b latch_open_b D9_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD9IN1 DL9_b latch_open D9_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD9IN0 D9_down D9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD9KN D9_keep DL9_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD9KP D9_keep DL9_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD9HP0 D9_hold_up D9_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD9HP1 DL9_b latch_open D9_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD9HN1 DL9_b latch_open_b D9_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD9HN0 D9_hold_down D9_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD9FN DL9 DL9_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD9FP DL9 DL9_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D10
XD10IP0 D10_up D10 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD10IP1 DL10_b latch_open_b D10_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD10IN1 DL10_b latch_open D10_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD10IN0 D10_down D10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD10KN D10_keep DL10_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD10KP D10_keep DL10_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD10HP0 D10_hold_up D10_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD10HP1 DL10_b latch_open D10_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD10HN1 DL10_b latch_open_b D10_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD10HN0 D10_hold_down D10_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD10FN DL10 DL10_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD10FP DL10 DL10_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D11
XD11IP0 D11_up D11 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD11IP1 DL11_b latch_open_b D11_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD11IN1 DL11_b latch_open D11_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD11IN0 D11_down D11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD11KN D11_keep DL11_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD11KP D11_keep DL11_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD11HP0 D11_hold_up D11_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD11HP1 DL11_b latch_open D11_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD11HN1 DL11_b latch_open_b D11_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD11HN0 D11_hold_down D11_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD11FN DL11 DL11_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD11FP DL11 DL11_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D12
XD12IP0 D12_up D12 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD12IP1 DL12_b latch_open_b D12_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD12IN1 DL12_b latch_open D12_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD12IN0 D12_down D12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD12KN D12_keep DL12_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD12KP D12_keep DL12_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD12HP0 D12_hold_up D12_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD12HP1 DL12_b latch_open D12_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD12HN1 DL12_b latch_open_b D12_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD12HN0 D12_hold_down D12_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD12FN DL12 DL12_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD12FP DL12 DL12_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D13
XD13IP0 D13_up D13 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD13IP1 DL13_b latch_open_b D13_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD13IN1 DL13_b latch_open D13_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD13IN0 D13_down D13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD13KN D13_keep DL13_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD13KP D13_keep DL13_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD13HP0 D13_hold_up D13_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD13HP1 DL13_b latch_open D13_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD13HN1 DL13_b latch_open_b D13_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD13HN0 D13_hold_down D13_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD13FN DL13 DL13_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD13FP DL13 DL13_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D14
XD14IP0 D14_up D14 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD14IP1 DL14_b latch_open_b D14_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD14IN1 DL14_b latch_open D14_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD14IN0 D14_down D14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD14KN D14_keep DL14_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD14KP D14_keep DL14_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD14HP0 D14_hold_up D14_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD14HP1 DL14_b latch_open D14_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD14HN1 DL14_b latch_open_b D14_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD14HN0 D14_hold_down D14_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD14FN DL14 DL14_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD14FP DL14 DL14_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* latch D15
XD15IP0 D15_up D15 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD15IP1 DL15_b latch_open_b D15_up VDD sg13_lv_pmos w=0.30u l=0.13u
XD15IN1 DL15_b latch_open D15_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD15IN0 D15_down D15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD15KN D15_keep DL15_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD15KP D15_keep DL15_b VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD15HP0 D15_hold_up D15_keep VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XD15HP1 DL15_b latch_open D15_hold_up VDD sg13_lv_pmos w=0.15u l=0.13u
XD15HN1 DL15_b latch_open_b D15_hold_down VSS sg13_lv_nmos w=0.15u l=0.13u
XD15HN0 D15_hold_down D15_keep VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XD15FN DL15 DL15_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XD15FP DL15 DL15_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u

.ends ctrl
