# Draws the four cells of the frolock core (vco_pair, cap_bank, msspd, gm) with
# the kit's own device generators, and writes build/gds/CELL.gds for each.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Coordinates are in um. Devices are the kit's generator cells; this script
# places them, joins their fingers and labels the ports on metal in each top cell.

drc off
snap internal
set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out

# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via of the kit's minimum enclosures over the box (n = 1, 2, 3)
proc via {n x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::via${n}_draw
}

# li to metal1 contact over the box
proc mcon {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::mcon_draw
}

# a port: metal under its label, in the top cell
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}

# one generator device with its lower-left corner near (x, y)
proc dev {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name {*}$args
}

# bounding box of an instance in um: {llx lly urx ury}
proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

proc start_cell {cell} {
    cellname create $cell
    load $cell
    select top cell
    delete
}

proc finish_cell {cell} {
    global out
    load $cell
    select top cell
    gds write $out/$cell.gds
}

set here [file dirname [info script]]
set cells {vco_pair cap_bank msspd gm}
if {[info exists ::env(LAYOUT_CELLS)]} { set cells $::env(LAYOUT_CELLS) }
foreach cell $cells {
    if {[catch {
        source $here/$cell.tcl
        draw_$cell
        finish_cell $cell
    } problem]} {
        puts stderr "layout of $cell failed: $problem"
        exit 1
    }
}
quit -noprompt
