# hdcell layout
# Paints the half-differential 6T cell in Magic (IHP SG13G2, logic rules), 3.90 um x 1.44 um.
# Sourced by layout/array.tcl; coordinates in um, origin at the lower left corner.
#
# Thin cell, 180-degree symmetric: read side on the left (PD_rw, PG_rw, PU_rw), write side on the right
# (PD_w, PG_w, PU_w), the two pull-ups in the n-well strip in the middle. Gates run along x, so every
# W is an x extent and every L a y extent. The array mirrors neighbours: columns about x = 0 and
# x = 3.90, rows about y = 0 and y = 1.44, so every contact centred on an edge is shared.
#
# Layers of the long lines:
#   BLRW, BLW  Metal2, vertical: the lowest metal that passes over the Metal1 cross-couple. A cell
#              discharges BL_rw in a read, so a bitline has the VDD line 0.8 um away on one side and
#              only the short pads of the VSS and wordline stacks on the other.
#   WLRW, WLW  Metal3, horizontal, orthogonal to the bitlines; each poly gate reaches its line through
#              a contact-via1-via2 stack shared by two columns, so no wordline current runs in poly.
#              The rise of a wordline is set by its driver, so the wordlines take the tight 0.48 um
#              track pitch (and the coupling to each other and to VSS) that spares the bitlines.
#   VDD        Metal2, vertical, in the middle of the cell (shared by both pull-ups).
#   VSS        Metal3, horizontal, on both row edges (shared by two rows).

proc hdcell_paint {} {
    # n-well under the two pull-ups: 0.40 um beyond p+ (NW.c 0.31), 0.35 um from n+ (NW.d 0.31)
    rect nwell 1.10 0.00 2.80 1.44

    # read side n+: PD_rw (W 0.45) from VSS at y = 0 up to S; PG_rw neck (W 0.26) up to BLRW at y = 1.44
    rect ndiff 0.30 -0.15 0.75 0.69
    rect ndiff 0.49 0.69 0.75 1.29
    rect ndiff 0.45 1.29 0.75 1.59

    # write side n+: PG_w (W 0.30) from BLW at y = 0 up to SB; PD_w neck (W 0.15) up to VSS at y = 1.44
    rect ndiff 3.30 -0.15 3.60 0.99
    rect ndiff 3.375 0.99 3.525 1.29
    rect ndiff 3.30 1.29 3.60 1.59

    # pull-ups: PU_rw neck (W 0.15) from VDD at y = 0 to S; PU_w neck from SB to VDD at y = 1.44.
    # A contact pad sits 0.07 um from the field poly beside a gate (Gat.d).
    rect pdiff 1.50 -0.15 1.80 0.15
    rect pdiff 1.575 0.15 1.725 0.69
    rect pdiff 1.50 0.69 1.80 0.99
    rect pdiff 2.10 0.60 2.40 0.90
    rect pdiff 2.175 0.90 2.325 1.29
    rect pdiff 2.10 1.29 2.40 1.59

    # gate SB: PD_rw (L 0.13), PU_rw (L 0.40, widened over its neck with 0.18 um overhang, Gat.c),
    # then under the write-side pull-up to its contact in the right gap
    rect poly 0.12 0.22 2.77 0.35
    rect poly 1.395 0.22 1.905 0.62
    rect poly 2.47 0.21 2.77 0.51
    # gate S: PD_w (L 0.13), PU_w (L 0.25), then over the read-side pull-up to its contact in the left gap
    rect poly 1.13 1.06 3.705 1.19
    rect poly 1.995 0.97 2.505 1.22
    rect poly 1.13 0.93 1.43 1.23
    # PG_rw (L 0.16) out to the WLRW stack on the left edge; PG_w (L 0.13) out to the WLW stack on the right
    rect poly -0.15 0.88 0.93 1.04
    rect poly -0.15 0.81 0.15 1.11
    rect poly 3.12 0.415 4.05 0.545
    rect poly 3.75 0.33 4.05 0.63

    # diffusion contacts
    rect ndc 0.37 -0.08 0.53 0.08
    rect ndc 0.52 0.46 0.68 0.62
    rect ndc 0.52 1.36 0.68 1.52
    rect ndc 3.37 -0.08 3.53 0.08
    rect ndc 3.37 0.67 3.53 0.83
    rect ndc 3.37 1.36 3.53 1.52
    rect pdc 1.57 -0.08 1.73 0.08
    rect pdc 1.57 0.76 1.73 0.92
    rect pdc 2.17 0.67 2.33 0.83
    rect pdc 2.17 1.36 2.33 1.52
    # poly contacts: S and SB cross-couple, WLRW and WLW stacks
    rect pc 1.20 1.00 1.36 1.16
    rect pc 2.54 0.28 2.70 0.44
    rect pc -0.08 0.88 0.08 1.04
    rect pc 3.82 0.40 3.98 0.56

    # Metal1 node S: read-side drains to the gate of the write inverter
    rect m1 0.47 0.46 1.41 0.62
    rect m1 1.15 0.46 1.41 1.16
    rect m1 1.15 0.76 1.78 0.92
    # Metal1 node SB: write-side drains to the gate of the read inverter
    rect m1 2.12 0.67 3.58 0.83
    rect m1 2.49 0.28 2.75 0.83
    # Metal1 pads of the stacks and bitline contacts
    rect m1 0.30 -0.15 0.60 0.15
    rect m1 3.30 1.29 3.60 1.59
    rect m1 0.47 1.335 1.10 1.545
    rect m1 2.80 -0.105 3.58 0.105
    rect m1 1.52 -0.105 2.10 0.105
    rect m1 1.80 1.335 2.38 1.545
    rect m1 -0.105 0.735 0.105 1.185
    rect m1 3.795 0.255 4.005 0.705

    # via1: VSS, bitlines, VDD, wordlines
    rect via1 0.35 -0.10 0.55 0.10
    rect via1 3.35 1.34 3.55 1.54
    rect via1 0.85 1.34 1.05 1.54
    rect via1 2.85 -0.10 3.05 0.10
    rect via1 1.85 -0.10 2.05 0.10
    rect via1 1.85 1.34 2.05 1.54
    rect via1 -0.10 0.86 0.10 1.06
    rect via1 3.80 0.38 4.00 0.58

    # Metal2: bitlines and VDD, and the pads of the VSS and wordline stacks (0.38 um square, M2.d)
    rect m2 0.85 -0.15 1.05 1.59
    rect m2 1.85 -0.15 2.05 1.59
    rect m2 2.85 -0.15 3.05 1.59
    rect m2 0.26 -0.19 0.64 0.19
    rect m2 3.26 1.25 3.64 1.63
    rect m2 -0.19 0.77 0.19 1.15
    rect m2 3.71 0.29 4.09 0.67

    # via2 on the stacks
    rect via2 0.35 -0.10 0.55 0.10
    rect via2 3.35 1.34 3.55 1.54
    rect via2 -0.10 0.86 0.10 1.06
    rect via2 3.80 0.38 4.00 0.58

    # Metal3: VSS on both row edges, WLW and WLRW between them (0.48 um pitch)
    rect m3 -0.15 -0.10 4.05 0.10
    rect m3 -0.15 0.38 4.05 0.58
    rect m3 -0.15 0.86 4.05 1.06
    rect m3 -0.15 1.34 4.05 1.54
}
