block hold: the input latches' hold, each input's delay chain against the shared latch close
.lib cornerMOSlv.lib mos_tt
.include cells/hdcell.spice
.include cells/ctrl.spice
.include sg13g2_stdcell.spice
.param vdd=0.85 fclk=20e6
* inputs change at the stated hold, 0.05 ns after the rising edge, as in the macro decks
.param per={1/fclk} tedge=50p thold=50p
* transient options shared by every macro and block deck
.include benches/options.inc

* Every input toggles thold after every rising edge: it rises at the first edge, from the operating
* point (an input held for long), then falls and rises again, each after a toggle one cycle before; the
* stacked chains' inner nodes remember that toggle, and a rise after it lagged the first rise by 30 ps
* less in a sample at ss, -40 C, 0.85 V, so both data edges are taken after a toggle.
* measure/hold_mismatch.py takes, at each rising edge and for each input, the time from the close (the
* later of latch_open falling and latch_open_b rising through VDD/2) to the input's {pin}_delay crossing
* VDD/2: the hold margin that the chain's lag leaves. It runs this deck once for each mismatch sample.

* supplies: the block's own, and the bench's for drivers
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* pin drivers and their wire, as in benches/macro_pins.inc; all 21 inputs are fed from one source, so
* they change together and in the same direction, the case in which the latches' transmission gates
* push their charge hardest into the shared latch clocks while these are closing
XDCLK clk pclk vddb vss sg13g2_buf_4
XDWE we pin vddb vss sg13g2_buf_4
CWWE we vss 10f
XDA0 a0 pin vddb vss sg13g2_buf_4
CWA0 a0 vss 10f
XDA1 a1 pin vddb vss sg13g2_buf_4
CWA1 a1 vss 10f
XDA2 a2 pin vddb vss sg13g2_buf_4
CWA2 a2 vss 10f
XDA3 a3 pin vddb vss sg13g2_buf_4
CWA3 a3 vss 10f
XDD0 d0 pin vddb vss sg13g2_buf_4
CWD0 d0 vss 10f
XDD1 d1 pin vddb vss sg13g2_buf_4
CWD1 d1 vss 10f
XDD2 d2 pin vddb vss sg13g2_buf_4
CWD2 d2 vss 10f
XDD3 d3 pin vddb vss sg13g2_buf_4
CWD3 d3 vss 10f
XDD4 d4 pin vddb vss sg13g2_buf_4
CWD4 d4 vss 10f
XDD5 d5 pin vddb vss sg13g2_buf_4
CWD5 d5 vss 10f
XDD6 d6 pin vddb vss sg13g2_buf_4
CWD6 d6 vss 10f
XDD7 d7 pin vddb vss sg13g2_buf_4
CWD7 d7 vss 10f
XDD8 d8 pin vddb vss sg13g2_buf_4
CWD8 d8 vss 10f
XDD9 d9 pin vddb vss sg13g2_buf_4
CWD9 d9 vss 10f
XDD10 d10 pin vddb vss sg13g2_buf_4
CWD10 d10 vss 10f
XDD11 d11 pin vddb vss sg13g2_buf_4
CWD11 d11 vss 10f
XDD12 d12 pin vddb vss sg13g2_buf_4
CWD12 d12 vss 10f
XDD13 d13 pin vddb vss sg13g2_buf_4
CWD13 d13 vss 10f
XDD14 d14 pin vddb vss sg13g2_buf_4
CWD14 d14 vss 10f
XDD15 d15 pin vddb vss sg13g2_buf_4
CWD15 d15 vss 10f

* block under test: the whole control block, so the latch-clock stages drive all 21 latches' gates and
* their wires (CWIRELATCH, CWIRELATCHB); the latch outputs, PCH_B, WLEN, WEN and OLE carry no load of
* their own here: they move only after the close, and time neither it nor the delay chains
XCTRL clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 pch_b wlen wen ole vdd vss ctrl

* stimulus, timed as measure/pattern.py times the macro decks: cycle k's clock rises at (k+0.5) per and
* falls at (k+1) per; the inputs change thold after each rising edge; every ramp lasts 1.25 tedge
.param cycles=3
VCLK pclk 0 PWL(
+ 0 0
+ {0.5*per-0.625*tedge} 0 {0.5*per+0.625*tedge} {vdd}
+ {1*per-0.625*tedge} {vdd} {1*per+0.625*tedge} 0
+ {1.5*per-0.625*tedge} 0 {1.5*per+0.625*tedge} {vdd}
+ {2*per-0.625*tedge} {vdd} {2*per+0.625*tedge} 0
+ {2.5*per-0.625*tedge} 0 {2.5*per+0.625*tedge} {vdd}
+ )
VIN pin 0 PWL(
+ 0 0
+ {0.5*per+thold-0.625*tedge} 0 {0.5*per+thold+0.625*tedge} {vdd}
+ {1.5*per+thold-0.625*tedge} {vdd} {1.5*per+thold+0.625*tedge} 0
+ {2.5*per+thold-0.625*tedge} 0 {2.5*per+thold+0.625*tedge} {vdd}
+ )

* start state: every latch holds the inputs' first level (0); the replica cells hold S = 0, where their
* tied-low bitline leaves them
.ic v(xctrl.we_held)=0 v(xctrl.we_keep)={vdd} v(xctrl.a0_held)=0 v(xctrl.a0_keep)={vdd} v(xctrl.a1_held)=0 v(xctrl.a1_keep)={vdd} v(xctrl.a2_held)=0 v(xctrl.a2_keep)={vdd} v(xctrl.a3_held)=0 v(xctrl.a3_keep)={vdd} v(xctrl.d0_held)=0 v(xctrl.d0_keep)={vdd}
.ic v(xctrl.d1_held)=0 v(xctrl.d1_keep)={vdd} v(xctrl.d2_held)=0 v(xctrl.d2_keep)={vdd} v(xctrl.d3_held)=0 v(xctrl.d3_keep)={vdd} v(xctrl.d4_held)=0 v(xctrl.d4_keep)={vdd} v(xctrl.d5_held)=0 v(xctrl.d5_keep)={vdd} v(xctrl.d6_held)=0 v(xctrl.d6_keep)={vdd}
.ic v(xctrl.d7_held)=0 v(xctrl.d7_keep)={vdd} v(xctrl.d8_held)=0 v(xctrl.d8_keep)={vdd} v(xctrl.d9_held)=0 v(xctrl.d9_keep)={vdd} v(xctrl.d10_held)=0 v(xctrl.d10_keep)={vdd} v(xctrl.d11_held)=0 v(xctrl.d11_keep)={vdd} v(xctrl.d12_held)=0 v(xctrl.d12_keep)={vdd}
.ic v(xctrl.d13_held)=0 v(xctrl.d13_keep)={vdd} v(xctrl.d14_held)=0 v(xctrl.d14_keep)={vdd} v(xctrl.d15_held)=0 v(xctrl.d15_keep)={vdd} v(xctrl.xcell0.s)=0 v(xctrl.xcell0.sb)={vdd} v(xctrl.xcell1.s)=0 v(xctrl.xcell1.sb)={vdd} v(xctrl.xcell2.s)=0 v(xctrl.xcell2.sb)={vdd}
.ic v(xctrl.xcell3.s)=0 v(xctrl.xcell3.sb)={vdd} v(xctrl.xcell4.s)=0 v(xctrl.xcell4.sb)={vdd} v(xctrl.xcell5.s)=0 v(xctrl.xcell5.sb)={vdd} v(xctrl.xcell6.s)=0 v(xctrl.xcell6.sb)={vdd} v(xctrl.xcell7.s)=0 v(xctrl.xcell7.sb)={vdd} v(xctrl.xcell8.s)=0 v(xctrl.xcell8.sb)={vdd}
.ic v(xctrl.xcell9.s)=0 v(xctrl.xcell9.sb)={vdd} v(xctrl.xcell10.s)=0 v(xctrl.xcell10.sb)={vdd} v(xctrl.xcell11.s)=0 v(xctrl.xcell11.sb)={vdd} v(xctrl.xcell12.s)=0 v(xctrl.xcell12.sb)={vdd} v(xctrl.xcell13.s)=0 v(xctrl.xcell13.sb)={vdd} v(xctrl.xcell14.s)=0 v(xctrl.xcell14.sb)={vdd}
.ic v(xctrl.xcell15.s)=0 v(xctrl.xcell15.sb)={vdd}

* to the middle of the last high phase, a quarter period after the last rise (2.5 ns or more): the
* chains' outputs moved within 1.4 ns of the edge in samples at ss, -40 C, 0.85 V
.tran 1n {(cycles-0.25)*per} 0 {per/20}

* the clock, both latch clocks and the 21 delay chain outputs
.control
save v(clk) v(xctrl.latch_open) v(xctrl.latch_open_b) v(xctrl.we_delay) v(xctrl.a0_delay) v(xctrl.a1_delay)
+ v(xctrl.a2_delay) v(xctrl.a3_delay) v(xctrl.d0_delay) v(xctrl.d1_delay) v(xctrl.d2_delay) v(xctrl.d3_delay)
+ v(xctrl.d4_delay) v(xctrl.d5_delay) v(xctrl.d6_delay) v(xctrl.d7_delay) v(xctrl.d8_delay) v(xctrl.d9_delay)
+ v(xctrl.d10_delay) v(xctrl.d11_delay) v(xctrl.d12_delay) v(xctrl.d13_delay) v(xctrl.d14_delay)
+ v(xctrl.d15_delay)
run
wrdata hold.dat v(clk) v(xctrl.latch_open) v(xctrl.latch_open_b) v(xctrl.we_delay) v(xctrl.a0_delay)
+ v(xctrl.a1_delay) v(xctrl.a2_delay) v(xctrl.a3_delay) v(xctrl.d0_delay) v(xctrl.d1_delay) v(xctrl.d2_delay)
+ v(xctrl.d3_delay) v(xctrl.d4_delay) v(xctrl.d5_delay) v(xctrl.d6_delay) v(xctrl.d7_delay) v(xctrl.d8_delay)
+ v(xctrl.d9_delay) v(xctrl.d10_delay) v(xctrl.d11_delay) v(xctrl.d12_delay) v(xctrl.d13_delay)
+ v(xctrl.d14_delay) v(xctrl.d15_delay)
.endc
.end
