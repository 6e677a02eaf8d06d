# leaf block layout
# Paints one periphery leaf block and writes build/layout/<block>.gds. The block's own script,
# layout/<block>.tcl, defines <block>_paint (the shapes, coordinates in um, origin at the lower left
# corner) and <block>_pins (the port labels on metal). Run from the project root:
#   BLOCK=wdrv magic -dnull -noconsole -rcfile <kit magicrc> layout/leaf.tcl   (make layout)

set here [file dirname [file normalize [info script]]]
if {![info exists env(BLOCK)] || $env(BLOCK) eq ""} {
    puts stderr "leaf.tcl: set BLOCK to the block's name"
    quit -noprompt
}
set block $env(BLOCK)

# paint one rectangle of a Magic type; corners in um
proc rect {type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $type
}

# a port: a rectangle of metal with its label
proc pin {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $type
}

source [file join $here $block.tcl]
set out [file normalize [file join $here .. build layout]]
file mkdir $out
cd $out
# start from an empty cell: Magic would load a stale .mag of the same name and paint over it
file delete -force $block.mag
load $block
box values 0 0 0 0
${block}_paint
${block}_pins
save $block
gds write $block.gds
puts "wrote [file join $out $block.gds]"
quit -noprompt
