# array layout
# Tiles hdcell into the 16 x 16 array with its tap rows and precharge row, labels the ports in the top
# cell and writes build/layout/array.gds (and the cells' .mag files beside it). Run from the project
# root: magic -dnull -noconsole -rcfile <kit magicrc> layout/array.tcl (make layout).
#
# Columns mirror about their shared vertical edges and rows about their shared horizontal edges, so
# neighbours share contacts, rails and the wordline stacks. From the bottom: tap row, rows 0-7, tap
# row, rows 8-15, tap row, precharge row. Two p+ ties a column in each of the three tap rows keep
# every n+ area within 6 um of a substrate tie (LU.b 20 um) without crossing an n-well. The
# wordlines leave on the left, the bitlines at the bottom; a Metal2 VSS bus on the left joins the
# Metal3 VSS rails of all rows, and the precharge row's Metal1 rail joins the columns' VDD lines.

set here [file dirname [file normalize [info script]]]

# paint one rectangle of a Magic type; corners in um
proc rect {type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $type
}

foreach part {hdcell hdtap precharge} {
    source [file join $here $part.tcl]
}
set out [file normalize [file join $here .. build layout]]
file mkdir $out
cd $out
# start from empty cells: Magic would load a stale .mag of the same name and paint over it
foreach part {hdcell hdtap precharge array} {
    file delete -force $part.mag
}

set rows 16
set columns 16
set pitch_x 3.90
set pitch_y 1.44
set tap_y 1.44
set precharge_y 1.90

# paint the leaf cells
foreach part {hdcell hdtap precharge} {
    load $part
    ${part}_paint
    save $part
}

# place cell with its own (0, 0) at the corner of its slot; odd columns and rows are mirrored
proc place {cell column x y height mirrored_row} {
    global pitch_x
    set flip_x [expr {$column % 2}]
    if {$flip_x && $mirrored_row} {
        getcell $cell 180 child 0 0 parent [expr {$x + $pitch_x}] [expr {$y + $height}]
    } elseif {$flip_x} {
        getcell $cell h child 0 0 parent [expr {$x + $pitch_x}] $y
    } elseif {$mirrored_row} {
        getcell $cell v child 0 0 parent $x [expr {$y + $height}]
    } else {
        getcell $cell child 0 0 parent $x $y
    }
}

load array
box values 0 0 0 0

# row slots from the bottom: {cell height mirrored row-number}
set slots {}
lappend slots [list hdtap $tap_y 0 -]
for {set row 0} {$row < $rows} {incr row} {
    if {$row == $rows / 2} {
        lappend slots [list hdtap $tap_y 0 -]
    }
    lappend slots [list hdcell $pitch_y [expr {$row % 2}] $row]
}
lappend slots [list hdtap $tap_y 0 -]
lappend slots [list precharge $precharge_y 0 -]

set y 0.0
set rails {}
set wordlines {}
foreach slot $slots {
    lassign $slot cell height mirrored row
    for {set column 0} {$column < $columns} {incr column} {
        place $cell $column [expr {$column * $pitch_x}] $y $height $mirrored
    }
    if {$cell eq "hdcell"} {
        # VSS rails on both edges; WLW at 0.48 um and WLRW at 0.96 um from the cell's own lower edge
        lappend rails $y [expr {$y + $height}]
        if {$mirrored} {
            lappend wordlines [list WLW$row [expr {$y + $height - 0.48}]] [list WLRW$row [expr {$y + $height - 0.96}]]
        } else {
            lappend wordlines [list WLW$row [expr {$y + 0.48}]] [list WLRW$row [expr {$y + 0.96}]]
        }
    }
    if {$cell eq "hdtap"} {
        # the tap row's VSS strap
        lappend rails [expr {$y + 0.72}]
    }
    if {$cell eq "precharge"} {
        set pch_line [expr {$y + 0.805}]
    }
    set y [expr {$y + $height}]
}
set top $y

# VSS bus on the left, with a via2 on every VSS rail and tap row strap
rect m2 -0.90 -0.15 -0.60 [expr {$top - $precharge_y}]
foreach rail [lsort -real -unique $rails] {
    rect m3 -0.95 [expr {$rail - 0.10}] 0.00 [expr {$rail + 0.10}]
    rect via2 -0.85 [expr {$rail - 0.10}] -0.65 [expr {$rail + 0.10}]
}

# port labels on metal in the top cell: wordlines and PCH_B on Metal3 at the left, bitlines and
# column 0's VDD line on Metal2 at the bottom, VSS on the bus
proc pin {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $type
}
foreach wordline $wordlines {
    lassign $wordline name centre
    pin $name m3 -1.30 [expr {$centre - 0.10}] 0.00 [expr {$centre + 0.10}]
}
pin VDD m2 1.85 -0.65 2.05 0.00
pin PCH_B m3 -1.30 [expr {$pch_line - 0.10}] 0.00 [expr {$pch_line + 0.10}]
pin VSS m2 -0.90 -0.65 -0.60 -0.15
# a column's bitlines lie 0.85 and 2.85 um from its cells' own x = 0 edge, which is on the right in a
# mirrored column
for {set column 0} {$column < $columns} {incr column} {
    if {$column % 2} {
        set origin [expr {($column + 1) * $pitch_x}]
        set blrw [expr {$origin - 1.05}]
        set blw [expr {$origin - 3.05}]
    } else {
        set origin [expr {$column * $pitch_x}]
        set blrw [expr {$origin + 0.85}]
        set blw [expr {$origin + 2.85}]
    }
    pin BLRW$column m2 $blrw -0.65 [expr {$blrw + 0.20}] 0.00
    pin BLW$column m2 $blw -0.65 [expr {$blw + 0.20}] 0.00
}

save array
gds write array.gds
puts "wrote [file join $out array.gds]"
quit -noprompt
