array_leakage
.lib cornerMOSlv.lib mos_ff
.include cells/hdcell.spice
.include cells/precharge.spice
.include cells/array.spice
.include benches/array_leakage.ic
.param vdd=1.32
.options method=gear klu

* supplies, one for each data state
VDD0 vdd0 0 {vdd}
VDD1 vdd1 0 {vdd}

* standby: precharge on, wordlines low
VPCH pch_b 0 0
VWL wl 0 0

* all zeros and all ones
XALL0 blarw0 blarw1 blarw2 blarw3 blarw4 blarw5 blarw6 blarw7 blarw8 blarw9 blarw10 blarw11 blarw12 blarw13 blarw14 blarw15 blaw0 blaw1 blaw2 blaw3 blaw4 blaw5 blaw6 blaw7 blaw8 blaw9 blaw10 blaw11 blaw12 blaw13 blaw14 blaw15 
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl  pch_b vdd0 0 array
XALL1 blbrw0 blbrw1 blbrw2 blbrw3 blbrw4 blbrw5 blbrw6 blbrw7 blbrw8 blbrw9 blbrw10 blbrw11 blbrw12 blbrw13 blbrw14 blbrw15 blbw0 blbw1 blbw2 blbw3 blbw4 blbw5 blbw6 blbw7 blbw8 blbw9 blbw10 blbw11 blbw12 blbw13 blbw14 blbw15 
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl  pch_b vdd1 0 array

.control
tran 2n 400n
meas tran i0 avg i(VDD0) from=300n to=400n
meas tran i1 avg i(VDD1) from=300n to=400n
meas tran s_all0 min v(xall0.xc15_15.s) from=300n to=400n
meas tran s_all1 max v(xall1.xc15_15.s) from=300n to=400n
let leak0 = -i0/256*1e9
let leak1 = -i1/256*1e9
let leak = leak0
if leak1 > leak0
  let leak = leak1
end
echo "leak_all0_na_per_bit = $&leak0"
echo "leak_all1_na_per_bit = $&leak1"
echo "leak_na_per_bit = $&leak"
.endc
.end
