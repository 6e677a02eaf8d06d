# rowslice layout
# Paints one row of the row decoder in Magic (IHP SG13G2, logic rules), 20.30 um x 1.44 um, drawn beside
# one array row. Sourced by layout/leaf.tcl; coordinates in um, origin at the lower left corner.
#
# The column of slices mirrors rows about their shared horizontal edges as the array does, so every source
# contact, supply strip and tie centred on an edge is shared with the neighbouring row. Gates run along x, as
# in the bitcell, so every W is an x extent and no device needs fingers in 1.44 um. Devices stand in one row,
# from the left: the row NAND and its inverter, the WL_rw and WL_w gates, then the two drivers, whose
# outputs leave on the right edge on the array's Metal3 tracks.
#
#   x (um)        block                                  n-well
#   0.2 - 1.2     LOWER landing, row NAND pull-down stack, VSS line
#   1.6 - 3.5     row NAND pull-ups (one strip, W 0.15), inverter pull-up     n-well 1
#   3.8 - 6.5     inverter pull-down, WL_rw and WL_w pull-down stacks
#   6.6 - 7.5     WEN and WLEN lines and their gate contacts
#   7.4 - 16.0    WL_rw and WL_w pull-ups, both drivers' pull-ups              n-well 2
#   16.3 - 19.9   WL_w driver pull-down (lower half), WL_rw driver pull-down (upper half)
# The n-wells reach 0.46 um past both row edges to enclose the p+ shared there (NW.c); the mirrored
# row's wells overlap them, so the drawn extent is 2.36 um tall on a 1.44 um pitch.
#
# Ports and layers:
#   LOWER, UPPER  Metal1 landings (LOWER at x 0.16-0.56, UPPER at x 1.36-1.72), no predecode tracks in the
#                 slice: the assembly strings each landing to its predecode line beside the column.
#   WLEN, WEN     Metal2, vertical, full height (x 7.26-7.46 and 6.76-6.96).
#   VDD           Metal2, vertical, full height, three lines (x 2.00, 8.60, 13.90), joined inside by the
#                 lower supply strip and a Metal4 strap.
#   VSS           Metal3 rails on both row edges (y -0.10..0.10 and 1.34..1.54), as the bitcell draws them,
#                 joined by a full-height Metal2 line at x 0.90-1.10 (the column's VSS bus).
#   WLW, WLRW     Metal3 at y 0.38-0.58 and 0.86-1.06, reaching the right edge, as the bitcell's.
# Inside, the wordlines' two Metal3 tracks (free left of the drivers) carry rw_b and WEN across the WEN and
# WLEN lines, and Metal4 carries w_b and the VDD strap; Metal5 and above stay free for the assembly.
#
# Rule values used (IHP SG13G2): Activ space 0.21; GatPoly width 0.13, space 0.18, end cap 0.18, space to
# Activ 0.07; Cont 0.16, space 0.18, Activ and GatPoly enclosure 0.07, space to gate 0.11 (0.14 used);
# Metal1 width 0.16, space 0.18, area 0.09; Metal2-4 width 0.20, space 0.21, area 0.144 (0.38 um pads);
# NWell enclosure of p+ 0.31, space to n+ 0.31 (NW.c, NW.d); p+ tie space to NWell 0.24 (NW.f).

# a row of 0.16 um contact cuts of TYPE from x1, as many as fit before x2, bottom at y
proc rs_cuts {type x1 x2 y} {
    set x $x1
    while {$x + 0.16 <= $x2 + 1e-6} {
        rect $type $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
        set x [expr {$x + 0.34}]
    }
}

# a 0.20 um via square at its lower left corner
proc rs_via {type x y} {
    rect $type $x $y [expr {$x + 0.20}] [expr {$y + 0.20}]
}

# a source strip on a row edge (yc 0 or 1.44): Metal1 over the cuts, shared with the mirrored row
proc rs_edge_strip {x1 x2 yc} {
    rect m1 $x1 [expr {$yc - 0.12}] $x2 [expr {$yc + 0.12}]
}

# VSS stack from an edge strip to the Metal3 rail: via1, 0.38 um Metal2 pad, via2
proc rs_vss_stack {x yc} {
    rs_via via1 $x [expr {$yc - 0.10}]
    rect m2 [expr {$x - 0.09}] [expr {$yc - 0.19}] [expr {$x + 0.29}] [expr {$yc + 0.19}]
    rs_via via2 $x [expr {$yc - 0.10}]
}

proc rowslice_paint {} {
    set W 20.30

    # ---- n-wells: 0.31 um beyond p+ on every side, also past the row edges (the mirrored row's
    # well is the same column, so the two overlap)
    rect nwell 1.59 -0.46 3.51 1.90
    rect nwell 7.35 -0.46 16.02 1.90

    # ---- LOWER: gate contact at the left edge; its poly is the lower gate of the NAND stack and of the
    # first pull-up. The pad stays 0.09 um above the edge (half the poly space) for the mirrored row.
    rect poly 0.20 0.09 0.50 0.39
    rect pc 0.27 0.16 0.43 0.32
    rect poly 0.20 0.22 2.31 0.35

    # ---- N1: row NAND pull-down stack (W 0.30): VSS, LOWER, UPPER, row_b
    rect ndiff 0.85 -0.15 1.15 1.00
    rect ndc 0.92 -0.08 1.08 0.08
    rect ndc 0.92 0.77 1.08 0.93
    rs_edge_strip 0.80 1.20 0
    rs_vss_stack 0.90 0
    # UPPER: second gate, up in the gap beside the stack to the upper pull-up gate, gate contact on the bend
    rect poly 0.67 0.53 1.51 0.66
    rect poly 1.38 0.53 1.51 1.22
    rect poly 1.40 1.00 1.70 1.30
    rect pc 1.47 1.07 1.63 1.23
    rect poly 1.38 1.09 2.31 1.22

    # ---- P1: row NAND pull-ups, one strip (W 0.15 at both gates, 0.30 pads): VDD, LOWER, row_b, UPPER, VDD
    rect pdiff 1.90 -0.15 2.20 0.15
    rect pdiff 1.975 0.15 2.125 0.42
    rect pdiff 1.90 0.42 2.20 1.02
    rect pdiff 1.975 1.02 2.125 1.29
    rect pdiff 1.90 1.29 2.20 1.59
    rect pdc 1.97 -0.08 2.13 0.08
    rect pdc 1.97 0.64 2.13 0.80
    rect pdc 1.97 1.36 2.13 1.52

    # row_b: stack output to the pull-up strip and on to the inverter's gate contact
    rect m1 0.87 0.64 1.13 0.95
    rect m1 0.87 0.64 2.77 0.82
    rect poly 2.49 0.57 2.79 0.87
    rect pc 2.56 0.64 2.72 0.80
    rect poly 2.49 0.22 2.62 0.87
    rect poly 2.49 0.22 4.23 0.35

    # ---- P2: inverter pull-up (W 0.30): VDD, row_b, row
    rect pdiff 2.90 -0.15 3.20 0.72
    rect pdc 2.97 -0.08 3.13 0.08
    rect pdc 2.97 0.49 3.13 0.65
    # n-well tie 1 (0.45 um long for the Activ area), on the upper VDD strip
    rect nsd 2.49 1.00 2.94 1.30
    rect nsc 2.63 1.07 2.79 1.23
    rect m1 2.58 1.02 2.84 1.44
    # VDD strips and the first VDD line
    rs_edge_strip 1.92 3.18 0
    rs_edge_strip 1.92 2.92 1.44
    rect m2 2.00 -0.15 2.20 1.59
    rs_via via1 2.00 -0.10
    rs_via via1 2.00 1.34

    # ---- N2: inverter pull-down (W 0.15, 0.30 pads): VSS, row_b, row
    rect ndiff 3.82 -0.15 4.12 0.15
    rect ndiff 3.895 0.15 4.045 0.42
    rect ndiff 3.82 0.42 4.12 0.72
    rect ndc 3.89 -0.08 4.05 0.08
    rect ndc 3.89 0.49 4.05 0.65
    rs_edge_strip 3.72 4.22 0
    rs_vss_stack 3.87 0
    # row: inverter output to the gate contact of the row line
    rect m1 2.95 0.44 4.69 0.70
    rect poly 4.41 0.42 4.71 0.72
    rect pc 4.48 0.49 4.64 0.65
    rect poly 4.58 0.22 4.71 0.72
    rect poly 4.58 0.22 9.55 0.35

    # substrate tie A on the upper edge (0.84 x 0.30 um for the pSD area), to the upper VSS rail
    rect psd 3.76 1.29 4.60 1.59
    rs_cuts psc 3.83 4.53 1.36
    rs_edge_strip 3.78 4.58 1.44
    rs_vss_stack 4.30 1.44

    # ---- N3: WL_rw gate pull-down stack (W 0.55): VSS, row, WLEN, rw_b
    # ---- N4: WL_w gate pull-down stack (W 0.65): VSS, row, WLEN, WEN, w_b
    # row and WLEN run through both stacks on one poly line each
    rect ndiff 5.07 -0.15 5.62 1.00
    rect ndc 5.14 -0.08 5.30 0.08
    rect ndc 5.14 0.77 5.30 0.93
    rect ndiff 5.87 -0.15 6.52 1.31
    rs_cuts ndc 5.94 6.45 -0.08
    rs_cuts ndc 5.94 6.45 1.08
    rect poly 4.89 0.53 7.26 0.66
    rect poly 5.69 0.84 6.95 0.97
    rs_edge_strip 5.09 6.50 0
    rs_vss_stack 6.20 0

    # rw_b: up from the stack to the Metal3 track at y 0.38-0.58
    rect m1 5.09 0.64 5.35 0.95
    rect m1 5.09 0.59 5.70 0.85
    rs_via via1 5.45 0.62
    rect m2 5.36 0.33 5.74 0.87
    rs_via via2 5.45 0.38
    rect m3 5.36 0.38 13.03 0.58

    # w_b: up from the stack to Metal4 (the Metal3 pad stays 0.21 um from the rail and the rw_b track)
    rect m1 5.89 1.03 6.50 1.29
    rs_via via1 6.13 1.06
    rect m2 6.04 0.79 6.42 1.31
    rs_via via2 6.13 0.88
    rect m3 6.01 0.79 6.45 1.13
    rs_via via3 6.13 0.88
    rect m4 6.04 0.86 12.46 1.10

    # WEN: gate contact beside the stack, the WEN line, and the Metal3 track at y 0.86-1.06 to the WEN pull-up
    rect poly 6.65 0.84 6.95 1.14
    rect pc 6.72 0.91 6.88 1.07
    rect m1 6.68 0.84 7.00 1.14
    rs_via via1 6.76 0.89
    rect m2 6.76 -0.15 6.96 1.59
    rs_via via2 6.76 0.86
    rect m3 6.71 0.86 11.85 1.06

    # WLEN: up beside the WEN contact to the pull-up gates, gate contact on the bend, the WLEN line
    rect poly 7.13 0.53 7.26 1.22
    rect poly 7.13 0.60 7.43 0.90
    rect pc 7.20 0.67 7.36 0.83
    rect m1 7.18 0.55 7.50 0.90
    rs_via via1 7.26 0.63
    rect m2 7.26 -0.15 7.46 1.59
    rect poly 7.13 1.09 10.65 1.22

    # ---- P3: WL_rw gate pull-ups, one strip: VDD, row (W 0.40), rw_b, WLEN (W 1.20), VDD
    rect pdiff 7.66 -0.15 8.06 0.57
    rect pdiff 7.66 0.57 8.86 1.59
    rect pdc 7.73 -0.08 7.89 0.08
    rs_cuts pdc 7.73 8.79 0.64
    rs_cuts pdc 7.73 8.79 1.36
    rect m1 7.68 0.64 8.62 0.80
    # rw_b down from the Metal3 track
    rect m1 7.97 0.59 8.27 0.85
    rs_via via1 8.02 0.62
    rect m2 7.93 0.33 8.31 0.87
    rs_via via2 8.02 0.38

    # ---- P45: WL_w gate pull-ups for row (W 0.30) and WLEN (W 1.40), one strip: VDD, row, w_b, WLEN, VDD
    rect pdiff 9.07 -0.15 9.37 0.57
    rect pdiff 9.07 0.57 10.47 1.59
    rect pdc 9.14 -0.08 9.30 0.08
    rs_cuts pdc 9.14 10.40 0.64
    rs_cuts pdc 9.14 10.40 1.36

    # second VDD line, strips and n-well tie 2
    rect m2 8.60 -0.15 8.80 1.59
    rs_via via1 8.60 -0.10
    rs_via via1 8.60 1.34
    rs_edge_strip 7.68 14.28 0
    rs_edge_strip 7.68 11.29 1.44
    rect nsd 10.62 0.11 11.07 0.41
    rect nsc 10.765 0.18 10.925 0.34
    rect m1 10.64 -0.12 11.05 0.39

    # ---- P6: WL_w gate pull-up for WEN (W 0.30), from the upper edge: VDD, WEN, w_b
    rect pdiff 11.01 0.72 11.31 1.59
    rect pdc 11.08 0.79 11.24 0.95
    rect pdc 11.08 1.36 11.24 1.52
    rect poly 10.83 1.09 11.77 1.22
    rect poly 11.47 1.005 11.77 1.305
    rect pc 11.54 1.075 11.70 1.235
    rect m1 11.47 1.025 11.85 1.285
    rs_via via1 11.56 1.06
    rect m2 11.47 0.81 11.85 1.30
    rs_via via2 11.56 0.86

    # w_b: pull-up drains on Metal1, down from Metal4, and the gate contact of the drivers' lower line
    rect m1 9.09 0.62 12.41 0.82
    rect m1 11.03 0.74 11.29 1.00
    rect m1 12.12 0.59 12.41 0.85
    rs_via via1 12.16 0.62
    rect m2 12.06 0.57 12.44 1.13
    rs_via via2 12.16 0.88
    rect m3 12.06 0.79 12.50 1.13
    rs_via via3 12.16 0.88
    rect poly 12.10 0.45 12.40 0.75
    rect pc 12.17 0.52 12.33 0.68
    rect m1 12.12 0.47 12.41 0.82
    rect poly 12.10 0.22 12.40 0.75
    rect poly 12.10 0.22 18.31 0.35

    # rw_b: down from the Metal3 track to the gate contact of the drivers' upper line
    rect m2 12.65 0.33 13.03 1.30
    rs_via via2 12.74 0.38
    rs_via via1 12.74 1.06
    rect m1 12.65 1.025 13.03 1.285
    rect poly 12.69 1.005 12.99 1.305
    rect pc 12.76 1.075 12.92 1.235
    rect poly 12.69 1.09 20.12 1.22

    # ---- WDP: WL_w driver pull-up (W 1.20), from the lower edge: VDD, w_b, WLW
    rect pdiff 13.10 -0.15 14.30 0.72
    rs_cuts pdc 13.17 14.23 -0.08
    rs_cuts pdc 13.17 14.23 0.49
    rect m1 13.12 0.35 14.06 0.65
    rs_via via1 13.35 0.38
    rect m2 13.26 0.29 13.64 0.67
    rs_via via2 13.35 0.38

    # ---- RWDP: WL_rw driver pull-up (W 1.20), from the upper edge: VDD, rw_b, WLRW
    rect pdiff 14.51 0.72 15.71 1.59
    rs_cuts pdc 14.58 15.64 0.79
    rs_cuts pdc 14.58 15.64 1.36
    rect m1 14.53 0.79 15.47 1.09
    rs_via via1 14.80 0.86
    rect m2 14.71 0.77 15.09 1.15
    rs_via via2 14.80 0.86
    rs_edge_strip 13.82 15.69 1.44

    # third VDD line
    rect m2 13.90 -0.15 14.10 1.59
    rs_via via1 13.90 -0.10
    rs_via via1 13.90 1.34

    # ---- WDN: WL_w driver pull-down (W 1.80), from the lower edge: VSS, w_b, WLW
    rect ndiff 16.33 -0.15 18.13 0.72
    rs_cuts ndc 16.40 18.06 -0.08
    rs_cuts ndc 16.40 18.06 0.49
    rect m1 16.35 0.35 17.97 0.65
    rs_via via1 16.50 0.38
    rect m2 16.41 0.29 16.79 0.67
    rs_via via2 16.50 0.38
    rs_edge_strip 16.35 18.11 0
    rs_vss_stack 17.60 0

    # substrate tie B on the upper edge, 0.07 um from the WL_rw driver's gate line
    rect psd 16.60 1.29 17.44 1.59
    rs_cuts psc 16.67 17.37 1.36
    rs_edge_strip 16.62 17.42 1.44
    rs_vss_stack 16.90 1.44

    # ---- RWDN: WL_rw driver pull-down (W 1.60), from the upper edge: VSS, rw_b, WLRW
    rect ndiff 18.34 0.72 19.94 1.59
    rs_cuts ndc 18.41 19.87 0.79
    rs_cuts ndc 18.41 19.87 1.36
    rect m1 18.36 0.79 19.64 1.09
    rs_via via1 19.00 0.86
    rect m2 18.91 0.77 19.29 1.15
    rs_via via2 19.00 0.86
    rs_edge_strip 18.36 19.92 1.44
    rs_vss_stack 19.60 1.44

    # VDD of the two n-wells joined on Metal4 (the Metal3 tracks beside the second VDD line are taken)
    rs_via via2 2.00 0.40
    rect m3 1.91 0.31 2.29 0.69
    rs_via via3 2.00 0.40
    rs_via via2 13.90 0.88
    rect m3 13.78 0.79 14.22 1.13
    rs_via via3 13.90 0.88
    rect m4 1.91 0.38 14.19 0.62
    rect m4 13.81 0.38 14.19 1.13

    # VSS: a Metal2 line through the first stack's VSS pad joins the two rails (left of it, LOWER's landing
    # stays free for a via stack from the predecode line)
    rect m2 0.90 -0.15 1.10 1.59
    rs_via via2 0.90 1.34

    # ---- Metal3: wordlines from their drivers to the right edge, VSS rails on both edges
    rect m3 13.26 0.38 $W 0.58
    rect m3 14.71 0.86 $W 1.06
    rect m3 0.00 -0.10 $W 0.10
    rect m3 0.00 1.34 $W 1.54
}

proc rowslice_pins {} {
    set W 20.30
    pin LOWER m1 0.16 0.14 0.56 0.37
    pin UPPER m1 1.36 1.02 1.72 1.28
    pin WEN m2 6.76 -0.15 6.96 1.59
    pin WLEN m2 7.26 -0.15 7.46 1.59
    pin VDD m2 2.00 -0.15 2.20 1.59
    pin VDD m2 8.60 -0.15 8.80 1.59
    pin VDD m2 13.90 -0.15 14.10 1.59
    pin VSS m3 0.00 -0.10 $W 0.10
    pin VSS m3 0.00 1.34 $W 1.54
    pin WLW m3 [expr {$W - 0.40}] 0.38 $W 0.58
    pin WLRW m3 [expr {$W - 0.40}] 0.86 $W 1.06
}
