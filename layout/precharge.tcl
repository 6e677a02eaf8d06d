# precharge layout
# Paints one column of the bitline precharge in Magic, 3.90 um x 1.90 um, at the bitcell's column pitch.
# Sourced by layout/array.tcl; coordinates in um. Its lower edge sits on a tap row.
#
# Two p-channel pull-ups (W 0.30, L 0.13) under BLRW and BLW; their common gate PCH_B is a poly line
# across the row, strapped to a Metal3 PCH_B line through a stack shared by two columns; sources on a
# Metal1 VDD rail that the column's VDD line meets.

proc precharge_paint {} {
    # n-well across the row, joined to the column's n-well strip below
    rect nwell 0.00 0.00 3.90 1.90

    # pull-ups: drain at the bottom (bitline), source at the top (VDD)
    rect pdiff 0.80 0.40 1.10 1.21
    rect pdiff 2.80 0.40 3.10 1.21
    rect poly -0.15 0.74 4.05 0.87
    rect pdc 0.87 0.47 1.03 0.63
    rect pdc 0.87 0.98 1.03 1.14
    rect pdc 2.87 0.47 3.03 0.63
    rect pdc 2.87 0.98 3.03 1.14

    # PCH_B stack on the left edge
    rect poly -0.15 0.655 0.15 0.955
    rect pc -0.08 0.725 0.08 0.885
    rect m1 -0.105 0.58 0.105 1.03
    rect via1 -0.10 0.705 0.10 0.905
    rect m2 -0.19 0.615 0.19 0.995
    rect via2 -0.10 0.705 0.10 0.905
    rect m3 -0.15 0.705 4.05 0.905

    # drains to the bitlines
    rect m1 0.80 0.40 1.10 0.70
    rect m1 2.80 0.40 3.10 0.70
    rect via1 0.85 0.45 1.05 0.65
    rect via1 2.85 0.45 3.05 0.65
    rect m2 0.85 -0.15 1.05 0.70
    rect m2 2.85 -0.15 3.05 0.70

    # sources and n-well tie on the VDD rail
    rect m1 -0.15 1.30 4.05 1.60
    rect m1 0.82 0.98 1.08 1.30
    rect m1 2.82 0.98 3.08 1.30
    rect nsd 1.325 1.30 1.775 1.60
    rect nsc 1.47 1.37 1.63 1.53
    rect via1 1.85 1.35 2.05 1.55
    rect m2 1.85 -0.15 2.05 1.60
}
