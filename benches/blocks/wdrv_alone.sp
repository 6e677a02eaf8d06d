Block wdrv alone: WEN to the driven-low bitline, a write of D = 0 and one of D = 1
.lib cornerMOSlv.lib mos_tt
.include cells/wdrv.spice
.param vdd=1.2
* transient options shared by every macro and block deck
.include benches/options.inc

* Each bitline carries 21 fF, the load that the driver's sizing names (the extracted bitline, 6.2 to
* 6.7 fF, and 16 cells), and starts at VDD: an ideal switch (10 ohm, a 0.2 ps time constant with 21 fF)
* holds it at VDD while PCH is high and opens 1 ns before WEN rises, so only the driver moves it.
* D is set while WEN is low: 0 for the first write (BLW pulled low), 1 for the second (BLRW pulled low),
* changed 0.5 ns after the first WEN falls, inside the second precharge. WEN and D are ideal PWL
* sources with 50 ps edges.
*   0-2 ns precharge; 3 ns WEN rises; 6 ns WEN falls; 6.5 ns D rises; 6.5-8.5 ns precharge;
*   9.5 ns WEN rises; 12.5 ns WEN falls.
VDD vdd 0 {vdd}
VWEN wen 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 9.5n 0 9.55n {vdd} 12.5n {vdd} 12.55n 0)
VD d 0 pwl(0 0 6.5n 0 6.55n {vdd})
VPCH pch 0 pwl(0 1 2n 1 2.05n 0 6.5n 0 6.55n 1 8.5n 1 8.55n 0)
SPRW blrw vdd pch 0 swpre
SPW blw vdd pch 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e12
CBLRW blrw 0 21f
CBLW blw 0 21f

XDUT d wen blrw blw vdd 0 wdrv

.control
* a 2 ps step: 6,500 points for twelve devices, well under a second
save v(vdd) v(wen) v(d) v(blrw) v(blw)
tran 2p 13n
let half = v(vdd)[0]/2
let lo10 = 0.1*v(vdd)[0]
* WEN at 50 % to the bitline at 10 % of VDD; a measure that finds no crossing leaves its name
* undefined, and the let that reads it stops the run
* D = 0 drives BLW low in the first write, D = 1 drives BLRW low in the second
meas tran wen_blw_s trig v(wen) val=$&half rise=1 targ v(blw) val=$&lo10 fall=1
meas tran wen_blrw_s trig v(wen) val=$&half rise=2 targ v(blrw) val=$&lo10 fall=1
let fall_d0_ns = wen_blw_s*1e9
let fall_d1_ns = wen_blrw_s*1e9
let fall_ns = max(fall_d0_ns, fall_d1_ns)
echo "fall_d0_ns = $&fall_d0_ns"
echo "fall_d1_ns = $&fall_d1_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
