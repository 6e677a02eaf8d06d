model_check thresholds: the sense inverter's trip point and the wordline level of half the read current
* Written into the run folder by model/model_check.py, which replaces the @...@ fields.
.include @DIR@/header.spice
.include @DIR@/cells.spice

VDD vdd 0 {vdd}
VSS vss 0 0

* sense stage, latch open: its skewed inverter is the load that ends the bitline delay
VBLIN blin 0 0
XSENSE blin vdd q vdd vss sense

* cell storing 1 (S = 0), bitlines at the precharge level, write wordline low; its read current
* sets where a rising wordline hands over to the bitline
VBLRW blrw 0 {vdd}
VWL wl 0 0
XCELL blrw vdd wl vss vdd vss hdcell
.nodeset v(xcell.s)=0 v(xcell.sb)={vdd}

.control
dc VBLIN 0 @VDD@ @STEP@
wrdata trip.dat v(blin) v(xsense.x)
dc VWL 0 @VDD@ @STEP@
wrdata wordline.dat v(wl) i(vblrw) v(xcell.s)
.endc
.end
