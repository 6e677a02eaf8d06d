# hdtap layout
# Paints the well and substrate tap row cell of the array in Magic, 3.90 um x 1.44 um, at the bitcell's
# column pitch. Sourced by layout/array.tcl; coordinates in um.
#
# Both edges take the lower edge of a bitcell (hdcell y = 0), whose contacts reach 0.15 um into this
# cell. A p+ tie sits in each of the two p-well strips of the column (under the read-side and under the
# write-side pull-downs), so no n+ area relies on a tie across an n-well strip; both ties reach a Metal3
# VSS strap across the row, and the read-side one also joins the VSS pads of both neighbouring rows in
# Metal1. An n+ tie in the n-well strip feeds the column's VDD line.

proc hdtap_paint {} {
    # n-well strip of the column, continued through the tap row
    rect nwell 1.10 0.00 2.80 1.44

    # substrate ties, 0.37 um from the pull-down n+ of both rows; 0.60 x 0.40 um so that the p+
    # implant reaches the minimum pSD area (pSD.k 0.25 um2)
    rect psd 0.15 0.52 0.75 0.92
    rect psc 0.37 0.64 0.53 0.80
    rect m1 0.30 0.00 0.60 1.44
    rect psd 3.15 0.52 3.75 0.92
    rect psc 3.37 0.64 3.53 0.80
    rect m1 3.30 0.57 3.60 0.87
    foreach x {0.35 3.35} {
        rect via1 $x 0.62 [expr {$x + 0.20}] 0.82
        rect m2 [expr {$x - 0.09}] 0.53 [expr {$x + 0.29}] 0.91
        rect via2 $x 0.62 [expr {$x + 0.20}] 0.82
    }
    rect m3 -0.15 0.62 4.05 0.82

    # n-well tie under the VDD line, 0.45 um long for the minimum Activ area (Act.d 0.122 um2)
    rect nsd 1.725 0.57 2.175 0.87
    rect nsc 1.87 0.64 2.03 0.80
    rect m1 1.80 0.57 2.10 0.87
    rect via1 1.85 0.62 2.05 0.82

    # bitlines and VDD pass through
    rect m2 0.85 -0.15 1.05 1.59
    rect m2 1.85 -0.15 2.05 1.59
    rect m2 2.85 -0.15 3.05 1.59
}
