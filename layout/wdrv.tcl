# wdrv layout
# Paints one column of the write driver in Magic (IHP SG13G2, logic rules), 3.90 um x 5.25 um, at the
# bitcell's column pitch. Built by layout/leaf.tcl; coordinates in um, origin at the lower left corner.
# Its top edge meets the array's bottom tap row; the sense slice abuts its bottom edge.
#
# Gates run along y, so every W is a y extent and every L an x extent. Four rows of diffusion, from the
# bottom: N1, the two tri-state pull-down stacks; N2, the n-channel halves of both inverters; P2, their
# p-channel halves; P1, the two tri-state pull-up stacks. The stacks of N1 and P1 are each one strip
# BLRW - RN/RP - VSS/VDD - WN/WP - BLW with its three contacts under the Metal2 lines at x 0.95, 1.95 and
# 2.95, so each bitline reaches its drains through a single via. Four poly columns:
#   G1 x 1.14-1.27  WEN over N1, WENB over P1 (two pieces)
#   G2 x 1.71-1.84  D, one line through all four rows (RN1, DN, DP, RP1)
#   G3 x 2.28-2.41  DB over N1 and over P1 (two pieces)
#   G4 x 2.63-2.76  WEN over N1, N2 and P2 (WN2, ENN, ENP); WENB over P1 (second piece)
# The gaps between the rows hold two Metal1 tracks each: N1-N2 carries WEN (G1, G4, stack to the Metal3
# WEN line) and DB (N2 drain to G3); P2-P1 carries DB (P2 drain to G3) and WENB (inverter output to G1
# and G4). D enters at the bottom on Metal2 and reaches G2 below N1.
# Contacts sit 0.11 um from a gate (Cnt.f); a contact on poly 0.14 um from Activ (Cnt.e) in a 0.30 um
# poly pad (Cnt.d 0.07); gate ends 0.18 um past Activ (Gat.c); field poly 0.07 um from Activ (Gat.d).

proc wdrv_paint {} {
    # n-well over P2, P1 and the n-well tie, up to the top edge, where it joins the tap row's n-well
    # strip; 0.31 um beyond p+ (NW.c) and from N2's n+ (NW.d), 0.24 um from the p+ tie (NW.f),
    # 0.40 um inside the side edges, so mirrored neighbours' wells stay 0.80 um apart (NW.b 0.62)
    rect nwell 0.40 2.42 3.50 5.25

    # N1: RN2 (G1, W 0.45), RN1 (G2), VSS, WN1 (G3), WN2 (G4); contacts 0.14 um from G2 and G3
    rect ndiff 0.80 0.55 3.10 1.00
    # N2: DN (G2) and ENN (G4), W 0.15; contact pads 0.30 um tall (Cnt.c), 0.07 um from the gates (Gat.d)
    rect ndiff 1.34 1.88 3.13 2.03
    rect ndiff 1.34 1.805 1.64 2.105
    rect ndiff 1.91 1.805 2.21 2.105
    rect ndiff 2.83 1.805 3.13 2.105
    # P2: DP (G2) and ENP (G4), W 0.30, contacts 0.14 um from the gates
    rect pdiff 1.34 2.73 3.13 3.03
    # P1: RP2 (G1, W 0.50), RP1 (G2), VDD, WP1 (G3), WP2 (G4)
    rect pdiff 0.80 3.81 3.10 4.31

    # G1: WEN piece over N1 with its pad in the N1-N2 gap; WENB piece over P1 with its pad below P1
    rect poly 1.14 0.37 1.27 1.37
    rect poly 1.055 1.07 1.355 1.37
    rect poly 1.14 3.44 1.27 4.49
    rect poly 1.055 3.44 1.355 3.74
    # G2: D, from its pad below N1 to past P1
    rect poly 1.71 0.15 1.84 4.49
    rect poly 1.625 0.15 1.925 0.45
    # G3: DB piece over N1, pad at the top of the N1-N2 gap; DB piece over P1, pad at the bottom of the
    # P2-P1 gap; pads widen to the left, 0.22 um from G4 (Gat.b 0.18)
    rect poly 2.28 0.37 2.41 1.735
    rect poly 2.11 1.435 2.41 1.735
    rect poly 2.28 3.10 2.41 4.49
    rect poly 2.11 3.10 2.41 3.40
    # G4: WEN through N1, N2 and P2, pad at the bottom of the N1-N2 gap; WENB piece over P1, pad
    # 0.23 um above the end of the WEN piece; pads widen to the right
    rect poly 2.63 0.37 2.76 3.21
    rect poly 2.63 1.07 2.93 1.37
    rect poly 2.63 3.44 2.76 4.49
    rect poly 2.63 3.44 2.93 3.74

    # diffusion contacts
    foreach x {0.87 1.98 2.87} {
        rect ndc $x 0.695 [expr {$x + 0.16}] 0.855
        rect pdc $x 3.98 [expr {$x + 0.16}] 4.14
    }
    foreach x {1.41 1.98 2.90} {
        rect ndc $x 1.875 [expr {$x + 0.16}] 2.035
        rect pdc $x 2.80 [expr {$x + 0.16}] 2.96
    }
    # poly contacts: D, WEN (G1, G4), DB (G3 twice), WENB (G1, G4)
    rect pc 1.695 0.22 1.855 0.38
    rect pc 1.125 1.14 1.285 1.30
    rect pc 2.70 1.14 2.86 1.30
    rect pc 2.18 1.505 2.34 1.665
    rect pc 2.18 3.17 2.34 3.33
    rect pc 1.125 3.51 1.285 3.67
    rect pc 2.70 3.51 2.86 3.67

    # Metal1; every pad at least 0.09 um2 (M1.d). D: G2's pad to the D line
    rect m1 1.645 0.195 3.70 0.405
    # N1 drains to the bitlines, its source to the VSS strap
    rect m1 0.78 0.625 1.10 0.925
    rect m1 2.80 0.625 3.12 0.925
    rect m1 1.93 0.67 2.60 0.88
    # WEN track: G1 and G4 to the Metal3 WEN line through the stack at x 1.45
    rect m1 1.075 1.115 2.91 1.325
    # DB: N2 and P2 drains, G3 over N1 (upper track of the N1-N2 gap) and over P1 (lower track of P2-P1)
    rect m1 1.41 1.505 2.39 1.665
    rect m1 1.41 1.505 1.57 3.33
    rect m1 1.41 3.17 2.39 3.33
    # N2 source to the VSS strap; substrate tie
    rect m1 1.93 1.85 2.60 2.06
    rect m1 0.28 1.81 0.62 2.10
    # WENB: N2 and P2 drains, up to the upper track of the P2-P1 gap, to G1 and G4 over P1
    rect m1 2.90 1.825 3.06 3.67
    rect m1 1.075 3.51 3.06 3.67
    # VDD: P2 and P1 sources and the n-well tie to the VDD line
    rect m1 1.75 2.775 2.25 2.985
    rect m1 1.75 3.955 2.25 4.165
    rect m1 1.80 4.70 2.10 5.00
    # P1 drains to the bitlines
    rect m1 0.80 3.91 1.12 4.21
    rect m1 2.78 3.91 3.10 4.21

    # substrate tie in the N2 row, 0.54 um from N2's n+ and 0.26 um below the n-well; 0.60 x 0.40 um
    # for the minimum pSD area (pSD.k 0.25 um2)
    rect psd 0.20 1.755 0.80 2.155
    rect psc 0.37 1.875 0.53 2.035
    # n-well tie under the VDD line, 0.39 um above P1's p+, clear of the p+ implant that reaches 0.30 um
    # past each p-channel gate (pSD.i); 0.45 um long for Act.d (0.122 um2)
    rect nsd 1.725 4.70 2.175 5.00
    rect nsc 1.87 4.77 2.03 4.93

    # via1
    foreach y {0.675 3.96} {
        rect via1 0.85 $y 1.05 [expr {$y + 0.20}]
        rect via1 2.85 $y 3.05 [expr {$y + 0.20}]
    }
    rect via1 2.35 0.675 2.55 0.875
    rect via1 3.45 0.20 3.65 0.40
    rect via1 1.35 1.12 1.55 1.32
    rect via1 2.35 1.855 2.55 2.055
    rect via1 0.35 1.855 0.55 2.055
    rect via1 1.85 2.78 2.05 2.98
    rect via1 1.85 3.96 2.05 4.16
    rect via1 1.85 4.75 2.05 4.95

    # Metal2: the VSS strap joins both sources to the VSS line (0.38 um, 0.21 um from the VDD line and
    # BLW, Mn.b); pads of the WEN and tie stacks 0.38 um square (Mn.d 0.144 um2)
    rect m2 2.26 0.585 2.64 2.145
    rect m2 1.26 1.03 1.64 1.41
    rect m2 0.26 1.765 0.64 2.145

    # via2 on the WEN stack, the VSS strap and the tie
    rect via2 1.35 1.12 1.55 1.32
    rect via2 2.35 1.855 2.55 2.055
    rect via2 0.35 1.855 0.55 2.055
}

proc wdrv_pins {} {
    # through-lines: the bitlines and the VDD line from the array; BLRW goes on to the sense slice
    pin BLRW m2 0.85 0.00 1.05 5.25
    pin VDD m2 1.85 0.00 2.05 5.25
    # BLW ends 0.10 um below its lowest via
    pin BLW m2 2.85 0.575 3.05 5.25
    # D from the sense slice; 0.80 um long for the Metal2 area (Mn.d)
    pin D m2 3.45 0.00 3.65 0.80
    # full-width Metal3 lines, joined by the mirrored neighbours
    pin WEN m3 -0.15 1.12 4.05 1.32
    pin VSS m3 -0.15 1.855 4.05 2.055
}
