* macro bench fixture

* supplies: the macro's own, and the bench's for drivers and loads
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0

* pin drivers: kit buffers fed by the pattern's PWL sources
* Every input has the clock's driver and 10 fF of wire (50 um from its flip-flop); the CLK pin's
* own gates are about 12 fF, a data pin's about 1 fF, so CLK lags its PWL edge a little more than
* an input does and the PWL times are the pin times to within about 20 ps (macro_window measures
* them at the pins)
XDCLK clk pclk vddb vss sg13g2_buf_4
XDWE we pwe vddb vss sg13g2_buf_4
CWWE we vss 10f
XDA0 a0 pa0 vddb vss sg13g2_buf_4
CWA0 a0 vss 10f
XDA1 a1 pa1 vddb vss sg13g2_buf_4
CWA1 a1 vss 10f
XDA2 a2 pa2 vddb vss sg13g2_buf_4
CWA2 a2 vss 10f
XDA3 a3 pa3 vddb vss sg13g2_buf_4
CWA3 a3 vss 10f
XDD0 d0 pd0 vddb vss sg13g2_buf_4
CWD0 d0 vss 10f
XDD1 d1 pd1 vddb vss sg13g2_buf_4
CWD1 d1 vss 10f
XDD2 d2 pd2 vddb vss sg13g2_buf_4
CWD2 d2 vss 10f
XDD3 d3 pd3 vddb vss sg13g2_buf_4
CWD3 d3 vss 10f
XDD4 d4 pd4 vddb vss sg13g2_buf_4
CWD4 d4 vss 10f
XDD5 d5 pd5 vddb vss sg13g2_buf_4
CWD5 d5 vss 10f
XDD6 d6 pd6 vddb vss sg13g2_buf_4
CWD6 d6 vss 10f
XDD7 d7 pd7 vddb vss sg13g2_buf_4
CWD7 d7 vss 10f
XDD8 d8 pd8 vddb vss sg13g2_buf_4
CWD8 d8 vss 10f
XDD9 d9 pd9 vddb vss sg13g2_buf_4
CWD9 d9 vss 10f
XDD10 d10 pd10 vddb vss sg13g2_buf_4
CWD10 d10 vss 10f
XDD11 d11 pd11 vddb vss sg13g2_buf_4
CWD11 d11 vss 10f
XDD12 d12 pd12 vddb vss sg13g2_buf_4
CWD12 d12 vss 10f
XDD13 d13 pd13 vddb vss sg13g2_buf_4
CWD13 d13 vss 10f
XDD14 d14 pd14 vddb vss sg13g2_buf_4
CWD14 d14 vss 10f
XDD15 d15 pd15 vddb vss sg13g2_buf_4
CWD15 d15 vss 10f

* macro
XDUT clk we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss sram16x16

* output loads: a kit inverter input and 10 fF of wire each
XL0 ql0 q0 vddb vss sg13g2_inv_1
CL0 q0 vss 10f
XL1 ql1 q1 vddb vss sg13g2_inv_1
CL1 q1 vss 10f
XL2 ql2 q2 vddb vss sg13g2_inv_1
CL2 q2 vss 10f
XL3 ql3 q3 vddb vss sg13g2_inv_1
CL3 q3 vss 10f
XL4 ql4 q4 vddb vss sg13g2_inv_1
CL4 q4 vss 10f
XL5 ql5 q5 vddb vss sg13g2_inv_1
CL5 q5 vss 10f
XL6 ql6 q6 vddb vss sg13g2_inv_1
CL6 q6 vss 10f
XL7 ql7 q7 vddb vss sg13g2_inv_1
CL7 q7 vss 10f
XL8 ql8 q8 vddb vss sg13g2_inv_1
CL8 q8 vss 10f
XL9 ql9 q9 vddb vss sg13g2_inv_1
CL9 q9 vss 10f
XL10 ql10 q10 vddb vss sg13g2_inv_1
CL10 q10 vss 10f
XL11 ql11 q11 vddb vss sg13g2_inv_1
CL11 q11 vss 10f
XL12 ql12 q12 vddb vss sg13g2_inv_1
CL12 q12 vss 10f
XL13 ql13 q13 vddb vss sg13g2_inv_1
CL13 q13 vss 10f
XL14 ql14 q14 vddb vss sg13g2_inv_1
CL14 q14 vss 10f
XL15 ql15 q15 vddb vss sg13g2_inv_1
CL15 q15 vss 10f
