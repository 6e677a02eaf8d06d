rowslice_alone: one row slice's wordline rise from WLEN, row selected and write enabled
.lib cornerMOSlv.lib mos_tt
.include cells/rowslice.spice
.include benches/options.inc
.param vdd=1.2
* WLEN's edge as ctrl's buffer gives it (50 ps); the other inputs hold the row selected and the write enabled
.param tedge=50p

VDD vdd 0 {vdd}
VLOWER lower 0 {vdd}
VUPPER upper 0 {vdd}
VWEN wen 0 {vdd}
VWLEN wlen 0 pwl(0 0 1n 0 {1n + tedge} {vdd} 4n {vdd} {4n + tedge} 0)

XDUT lower upper wlen wen wlrw wlw vdd 0 rowslice

* each wordline: 16 pass gates with the channel on (0.5 fF each) and the extracted wire across 16 columns
CWLRWG wlrw 0 8f
CWLRWW wlrw 0 24.5f
CWLWG wlw 0 8f
CWLWW wlw 0 24.5f

.control
tran 1p 6n
meas tran t_en when v(wlen)={vdd/2} rise=1
meas tran t_rw when v(wlrw)={0.9*vdd} rise=1
meas tran t_w when v(wlw)={0.9*vdd} rise=1
* both wordlines low before WLEN rises, and back low after it falls
meas tran rw_idle max v(wlrw) from=0.2n to=0.9n
meas tran w_idle max v(wlw) from=0.2n to=0.9n
meas tran rw_end max v(wlrw) from=5.5n to=6n
meas tran w_end max v(wlw) from=5.5n to=6n
let later = t_rw
if t_w > t_rw
  let later = t_w
end
let rise_ns = (later - t_en) * 1e9
echo "rise_ns = $&rise_ns"
let rw_rise_ns = (t_rw - t_en) * 1e9
let w_rise_ns = (t_w - t_en) * 1e9
echo "rw_rise_ns = $&rw_rise_ns"
echo "w_rise_ns = $&w_rise_ns"
.endc
.end
