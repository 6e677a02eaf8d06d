# sense layout
# Paints the sense stage of one column in Magic (IHP SG13G2, logic rules), 3.90 um x 10.18 um, below the
# write driver slice. Sourced by layout/leaf.tcl; coordinates in um, origin at the lower left corner.
#
# Three rows of gates run along y (each W is a y extent, each L an x extent), and the keeper stands beside
# the top row with its 2.00 um gate along y:
#   row 1 (bottom)  output buffer (XON/XOP, L -> Q), loop inverter XLN/XLP (L -> LB), enable inverter
#                   XENN/XENP (OLE -> OLEB); n-channel below, p-channel above
#   row 2           loop inverter XFN/XFP (LB -> F) and the two transmission gates; p-channel below, sharing
#                   the n-well and the VDD strap with row 1, n-channel above
#   row 3 (top)     skewed inverter XSP/XSN1/XSN2 (BLRW -> X) and latch input inverter XIN/XIP (X -> IX);
#                   n-channel below, p-channel above; the keeper XKEEP on its left
# The transmission gates cross their enables: in row 2 the OLEB gate of XBN runs in poly under the L strap
# and the VDD line to become the gate of XTP, while the OLE gates of XBP and XTN reach the OLE Metal3 line
# through their own stacks.
#
# Long lines: BLRW (Metal2, x 0.85-1.05) enters at the top and stops at the keeper drain and the skewed
# inverter's gate contact; VDD (Metal2, x 1.85-2.05) and D (Metal2, x 3.45-3.65, not connected here) run the
# full height; OLE and VSS are Metal3 lines across the full width; Q leaves at the bottom on Metal2 at
# x 0.25-0.45. Inner vertical nets use Metal2 only in the gaps that those lines leave, 0.21 um from each
# (M2.b): x 0.26-1.64 below the end of BLRW (0.26-0.64 and 1.26-1.64 beside it), and x 2.26-3.24.
# The two row wells run across the full width, like the precharge row's, so that mirrored neighbours join.
#
# Rules that set the recurring dimensions: contacts 0.16 um (Cnt.a), 0.07 um of Activ or poly around them
# (Cnt.c, Cnt.d), 0.11 um from a gate (Cnt.e), 0.14 um from a gate where a 0.30 um contact pad meets a
# 0.15 um wide channel, so that the pad keeps 0.07 um from the field poly beside the gate (Gat.d); a gate
# contact 0.14 um from Activ (Cnt.f); poly 0.18 um beyond Activ (Gat.c); Activ 0.23 um beyond a gate
# (Act.c); n-well 0.31 um around p+ Activ and from n+ Activ (NW.c, NW.d); Metal1 0.16 um wide, 0.18 um apart
# (M1.a, M1.b), 0.05 um beyond a contact on two opposite sides; Via1 and Via2 drawn 0.20 um in Magic with
# 0.045 um more metal on two opposite sides; Metal2 and Metal3 0.20 um wide, 0.21 um apart.

proc sense_paint {} {
    # ---------------------------------------------------------------- wells
    # lower n-well: row 1 and row 2 p-channel rows and their VDD strap, across the full width like the
    # precharge row's, so that mirrored neighbours join; 0.31 um beyond p+ (XOP at y 1.61, row 2 at 3.65)
    rect nwell 0.00 1.30 3.90 3.96
    # upper n-well: row 3 p-channel row and the keeper column (0.31 um around the keeper's Activ)
    rect nwell 0.00 7.30 3.90 9.87
    rect nwell 0.31 6.51 1.23 7.30

    # ---------------------------------------------------------------- row 1 (n y 0.55-0.97, p y 1.61-2.45)
    # n-channel: LB contact pad, XLN neck (W 0.15), then VSS, XON (W 0.42) and Q in one 0.42 um strip
    rect ndiff 0.31 0.55 0.61 0.85
    rect ndiff 0.61 0.55 0.88 0.70
    rect ndiff 0.88 0.55 1.69 0.97
    # XENN: OLEB pad, neck (W 0.15), VSS pad
    rect ndiff 2.27 0.55 2.57 0.85
    rect ndiff 2.57 0.55 2.84 0.70
    rect ndiff 2.84 0.55 3.14 0.85
    # p-channel: LB pad, XLP neck (W 0.15), then VDD, XOP (W 0.84) and Q; XENP (W 0.30) in one strip
    rect pdiff 0.31 2.15 0.61 2.45
    rect pdiff 0.61 2.30 0.88 2.45
    rect pdiff 0.88 1.61 1.69 2.45
    rect pdiff 2.27 2.15 3.14 2.45
    # gates: s1 (XLN/XLP) and s2 (XON/XOP) both L, joined by a bar between the rows; s7 (XENN/XENP) OLE
    rect poly 0.68 0.37 0.81 2.63
    rect poly 1.22 0.37 1.35 2.63
    rect poly 0.68 1.225 1.35 1.355
    rect poly 2.64 0.37 2.77 2.63
    # contacts, n row (y 0.62-0.78) and p row (y 2.22-2.38)
    rect ndc 0.38 0.62 0.54 0.78
    rect ndc 0.95 0.62 1.11 0.78
    rect ndc 1.46 0.62 1.62 0.78
    rect ndc 2.34 0.62 2.50 0.78
    rect ndc 2.91 0.62 3.07 0.78
    rect pdc 0.38 2.22 0.54 2.38
    rect pdc 0.95 2.22 1.11 2.38
    rect pdc 1.46 2.22 1.62 2.38
    rect pdc 2.34 2.22 2.50 2.38
    rect pdc 2.91 2.22 3.07 2.38
    # gate contact of L on s1, 0.24 um from the VSS/VDD pads above and below (Cnt.f 0.14)
    rect poly 0.70 1.14 1.00 1.44
    rect pc 0.77 1.21 0.93 1.37
    # gate contact of OLE on s7
    rect poly 2.64 1.40 2.94 1.70
    rect pc 2.71 1.47 2.87 1.63
    # straps: LB (with its via up), Q (down to the Q jog), OLEB (with its via up)
    rect m1 0.38 0.57 0.54 2.43
    rect m1 0.325 2.155 0.54 2.445
    rect m1 1.46 0.165 1.62 2.43
    rect m1 2.34 0.57 2.50 2.43
    rect m1 2.315 2.155 2.525 2.445
    # Q jog under the n row to the Q line
    rect m1 0.205 0.165 1.62 0.375
    # L gate contact with its via (0.43 um tall for the Metal1 area, M1.d 0.09 um2)
    rect m1 0.745 1.075 0.955 1.505
    # OLE gate contact with its stack
    rect m1 2.685 1.335 2.895 1.765
    # VSS stacks on the XON/XLN and XENN sources
    rect m1 0.87 0.555 1.19 0.845
    rect m1 2.885 0.555 3.095 0.845
    # VDD sources up to the VDD strap
    rect m1 0.95 2.17 1.11 2.80
    rect m1 2.91 2.17 3.07 2.80
    # substrate tie beside XENN (p+ area 0.44 x 0.58 um, pSD.k 0.25 um2), 0.21 um from its Activ
    rect psd 3.35 0.40 3.79 0.98
    rect psc 3.49 0.62 3.65 0.78
    rect m1 2.885 0.62 3.70 0.78

    # ---------------------------------------------------------------- VDD strap between rows 1 and 2
    # Metal1 at y 2.75-3.05 with the n-well tie under the VDD line, 0.33 um from the row 2 gates and 0.38 um
    # from the row 1 gates (pSD.i + pSD.d1)
    rect m1 0.38 2.75 3.07 3.05
    rect nsd 1.73 2.72 2.18 3.02
    rect nsc 1.875 2.79 2.035 2.95

    # ---------------------------------------------------------------- row 2 (p y 3.35-3.65, n y 5.16-5.46)
    # p-channel: VDD pad, XFP neck, F pad, XBP neck (W 0.15), then L, XTP (W 0.30) and IX
    rect pdiff 0.31 3.35 0.61 3.65
    rect pdiff 0.61 3.35 0.88 3.50
    rect pdiff 0.88 3.35 1.18 3.65
    rect pdiff 1.18 3.35 1.61 3.50
    rect pdiff 1.61 3.35 3.325 3.65
    # n-channel: VSS pad, XFN neck, F pad, XBN neck (W 0.15), then L, XTN (W 0.30) and IX
    rect ndiff 0.31 5.16 0.61 5.46
    rect ndiff 0.61 5.31 0.88 5.46
    rect ndiff 0.88 5.16 1.18 5.46
    rect ndiff 1.18 5.31 1.61 5.46
    rect ndiff 1.61 5.16 3.325 5.46
    # s3: LB on XFP and XFN
    rect poly 0.68 3.17 0.81 5.64
    # s4: OLE on XBP (lower piece) and OLEB on XBN (upper piece); s5: OLEB on XTP (lower), OLE on XTN (upper).
    # The OLEB pieces join through the bar at y 4.38-4.51, 0.18 um from the pads below and above (Gat.b).
    rect poly 1.325 3.17 1.455 4.20
    rect poly 1.325 4.38 1.455 5.64
    rect poly 1.325 4.38 2.485 4.51
    rect poly 2.355 3.17 2.485 4.51
    rect poly 2.355 4.69 2.485 5.64
    # contacts, p row (y 3.42-3.58) and n row (y 5.23-5.39)
    rect pdc 0.38 3.42 0.54 3.58
    rect pdc 0.95 3.42 1.11 3.58
    rect pdc 1.68 3.42 1.84 3.58
    rect pdc 3.095 3.42 3.255 3.58
    rect ndc 0.38 5.23 0.54 5.39
    rect ndc 0.95 5.23 1.11 5.39
    rect ndc 1.68 5.23 1.84 5.39
    rect ndc 3.095 5.23 3.255 5.39
    # gate contact of LB over the VDD/VSS pads of s3, 0.32 um above the p row
    rect poly 0.28 3.90 0.58 4.20
    rect poly 0.58 3.90 0.68 4.20
    rect pc 0.35 3.97 0.51 4.13
    # OLE contact on the lower piece of s4 (bay A, between the F and L straps), OLEB contact on the lower
    # piece of s5 and OLE contact on its upper piece (bay B, between the VDD line and the IX strap)
    rect poly 1.24 3.90 1.54 4.20
    rect pc 1.31 3.97 1.47 4.13
    rect poly 2.27 3.90 2.57 4.20
    rect pc 2.34 3.97 2.50 4.13
    rect poly 2.27 4.69 2.57 4.99
    rect pc 2.34 4.76 2.50 4.92
    # straps F, L (with its via down) and IX (with its via up)
    rect m1 0.95 3.37 1.11 5.44
    rect m1 1.68 3.37 1.84 5.44
    rect m1 1.425 3.355 1.84 3.645
    rect m1 3.095 3.37 3.255 5.44
    rect m1 3.025 5.165 3.255 5.455
    # gate contacts with their vias (0.43 um tall, M1.d), 0.18 um from the straps beside them
    rect m1 0.325 3.835 0.535 4.265
    rect m1 1.29 3.835 1.50 4.265
    rect m1 2.315 3.835 2.525 4.265
    rect m1 2.315 4.625 2.525 5.055
    # VDD and VSS sources of s3
    rect m1 0.38 3.05 0.54 3.63
    rect m1 0.38 5.18 0.54 5.82

    # ---------------------------------------------------------------- VSS strap between rows 2 and 3
    # Metal1 at y 5.82-6.12 with a substrate tie 0.33 um from both n rows (pSD.j + pSD.c1), and the VSS
    # spine at the right edge, under the D line, that joins it to the row 1 tie and the lower VSS line
    rect m1 0.355 5.82 3.65 6.12
    rect psd 1.05 5.79 1.75 6.15
    rect psc 1.37 5.89 1.53 6.05
    rect m1 3.45 0.62 3.65 6.12

    # ---------------------------------------------------------------- row 3 (n y 6.48-6.78, p y 7.61-8.61)
    # n-channel: X pad, XSN1 and XSN2 in series on one neck (W 0.15), then VSS, XIN (W 0.30) and IX
    rect ndiff 1.69 6.48 1.99 6.78
    rect ndiff 1.99 6.48 2.57 6.63
    rect ndiff 2.57 6.48 3.38 6.78
    # p-channel: X, XSP (W 1.00) and VDD, then XIP (W 0.40) and IX
    rect pdiff 1.69 7.61 2.84 8.61
    rect pdiff 2.84 8.21 3.38 8.61
    # g1: BLRW on XSN1 and XSP; g2: BLRW on XSN2, joined to g1 by a bar between the rows; s6: X
    rect poly 2.06 6.30 2.19 8.79
    rect poly 2.37 6.30 2.50 7.065
    rect poly 1.35 6.935 2.50 7.065
    rect poly 2.91 6.30 3.04 8.79
    # contacts, n row (y 6.55-6.71) and p row (y 8.38-8.54)
    rect ndc 1.76 6.55 1.92 6.71
    rect ndc 2.64 6.55 2.80 6.71
    rect ndc 3.15 6.55 3.31 6.71
    rect pdc 1.76 8.38 1.92 8.54
    rect pdc 2.64 8.38 2.80 8.54
    rect pdc 3.15 8.38 3.31 8.54
    # BLRW gate contact, 0.14 um above the X pad (Cnt.f); X gate contact of s6, 0.14 um below XSP
    rect poly 1.35 6.85 1.65 7.15
    rect pc 1.42 6.92 1.58 7.08
    rect poly 2.74 7.24 3.04 7.54
    rect pc 2.81 7.31 2.97 7.47
    # straps X and IX (with its via down)
    rect m1 1.76 6.50 1.92 8.59
    rect m1 3.15 6.50 3.31 8.59
    rect m1 3.025 6.485 3.31 6.775
    # X line to the s6 and keeper gate contacts
    rect m1 0.235 7.31 2.97 7.47
    rect m1 2.81 7.26 2.97 7.52
    # VSS source down to the VSS strap, VDD source up to the VDD strap
    rect m1 2.64 6.12 2.80 6.76
    rect m1 2.64 8.33 2.80 9.54

    # ---------------------------------------------------------------- keeper XKEEP (W 0.15, L 2.00)
    # BLRW contact at the bottom, VDD at the top, both 0.14 um from the gate (Gat.d); the gate contact on
    # a tab to the left. Its Activ sits 0.62 um from the cell's edge, so that its n-well keeps half the
    # well spacing (NW.b 0.62) from the edge.
    rect pdiff 0.62 6.82 0.92 7.12
    rect pdiff 0.695 7.12 0.845 9.26
    rect pdiff 0.62 9.26 0.92 9.56
    rect poly 0.515 7.19 1.025 9.19
    rect poly 0.215 7.24 0.515 7.54
    rect pdc 0.69 6.89 0.85 7.05
    rect pdc 0.69 9.33 0.85 9.49
    rect pc 0.285 7.31 0.445 7.47
    # BLRW line in Metal1 from the keeper drain to the skewed inverter's gate contact
    rect m1 0.69 6.84 1.58 7.13

    # ---------------------------------------------------------------- VDD strap above row 3
    rect m1 0.69 9.28 3.45 9.54
    rect nsd 2.95 9.26 3.40 9.56
    rect nsc 3.095 9.33 3.255 9.49

    # ---------------------------------------------------------------- vias 1
    # LB (row 1 p contact and row 2 gate contact), L (row 2 p contact and row 1 gate contact), OLEB (row 1
    # p contact and bay B), OLE stacks, IX (row 2 and row 3 n contacts), BLRW, Q, VSS stacks, VDD
    rect via1 0.33 2.20 0.53 2.40
    rect via1 0.33 3.95 0.53 4.15
    rect via1 1.43 3.40 1.63 3.60
    rect via1 0.75 1.19 0.95 1.39
    rect via1 2.32 2.20 2.52 2.40
    rect via1 2.32 3.95 2.52 4.15
    rect via1 2.69 1.45 2.89 1.65
    rect via1 1.295 3.95 1.495 4.15
    rect via1 2.32 4.74 2.52 4.94
    rect via1 3.03 5.21 3.23 5.41
    rect via1 3.03 6.53 3.23 6.73
    rect via1 0.85 6.89 1.05 7.09
    rect via1 0.25 0.17 0.45 0.37
    rect via1 0.93 0.60 1.13 0.80
    rect via1 2.89 0.60 3.09 0.80
    rect via1 0.36 5.87 0.56 6.07
    rect via1 1.85 2.77 2.05 2.97
    rect via1 1.85 9.31 2.05 9.51

    # ---------------------------------------------------------------- Metal2
    # long lines: VDD and D the full height, BLRW from the top down to its via
    rect m2 1.85 0.00 2.05 10.18
    rect m2 3.45 0.00 3.65 10.18
    rect m2 0.85 6.845 1.05 10.18
    # Q from its via down to the bottom edge (0.70 um tall for the Metal2 area, M2.d 0.144 um2)
    rect m2 0.245 0.00 0.455 0.70
    # LB: row 1 p contact up to the row 2 gate contact
    rect m2 0.325 2.155 0.535 4.195
    # L: row 2 p contact down, across at y 2.70-2.91 (0.21 um beside LB), down to the row 1 gate contact
    rect m2 1.425 2.70 1.635 3.645
    rect m2 0.745 2.70 1.635 2.91
    rect m2 0.745 1.145 0.955 2.91
    # OLEB: row 1 p contact up to the bay B gate contact
    rect m2 2.315 2.155 2.525 4.195
    # IX: row 2 n contact up to row 3 n contact
    rect m2 3.025 5.165 3.235 6.775
    # stack pads (0.38 um square, M2.d): OLE on s7 and in bay A, VSS on row 1 and on the VSS strap;
    # the bay B OLE pad is 0.30 x 0.50 um to keep 0.21 um from the VDD line
    rect m2 2.60 1.36 2.98 1.74
    rect m2 1.205 3.86 1.585 4.24
    rect m2 2.27 4.59 2.57 5.09
    rect m2 0.84 0.51 1.22 0.89
    rect m2 2.80 0.51 3.18 0.89
    rect m2 0.27 5.78 0.65 6.16

    # ---------------------------------------------------------------- vias 2 and Metal3
    rect via2 2.69 1.45 2.89 1.65
    rect via2 1.295 3.95 1.495 4.15
    rect via2 2.32 4.74 2.52 4.94
    rect via2 0.93 0.60 1.13 0.80
    rect via2 2.89 0.60 3.09 0.80
    rect via2 0.36 5.87 0.56 6.07
    # OLE: s7 stack up to the OLE line, bay A stack up to the OLE line
    rect m3 2.685 1.405 2.895 4.99
    rect m3 1.29 3.905 1.50 4.99
}

proc sense_pins {} {
    # the latch's two nodes, labelled so that the benches' start states (.ic) reach them by name in the
    # extracted netlist; labels only, no ports
    box values 1.70 4.00 1.82 4.12
    label L c m1
    box values 0.35 2.95 0.51 3.07
    label LB c m2
    pin BLRW m2 0.85 9.88 1.05 10.18
    pin Q m2 0.25 0.00 0.45 0.30
    pin VDD m2 1.85 0.00 2.05 10.18
    pin OLE m3 -0.15 4.69 4.05 4.99
    pin VSS m3 -0.15 0.55 4.05 0.85
    pin VSS m3 -0.15 5.82 4.05 6.12
}
