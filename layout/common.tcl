# KIT GRID AND CONTACTS (um)
set grid 0.005
set via_size 0.26
set via_pad 0.32
set via2_size 0.28
set via2_pad 0.4
set ring_width 0.6
set ring_strip 0.17

# GEOMETRY
proc units_of {um} {
    return [expr {int(round($um / $::grid))}]
}

proc on_grid {um} {
    return [expr {[units_of $um] * $::grid}]
}

proc to_um {values} {
    return [lmap value $values {expr {$value * $::grid}}]
}

proc shift {values dx dy} {
    lassign $values x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc mid {a b} {
    return [expr {($a + $b) / 2.0}]
}

# PAINT
proc rect {layer x1 y1 x2 y2} {
    box values [units_of [expr {min($x1, $x2)}]] [units_of [expr {min($y1, $y2)}]] \
        [units_of [expr {max($x1, $x2)}]] [units_of [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y $::via_pad
    square metal2 $x $y $::via_pad
    square via1 $x $y $::via_size
}

proc via2 {x y} {
    square metal2 $x $y $::via2_pad
    square metal3 $x $y $::via2_pad
    square via2 $x $y $::via2_size
}

# tap strip contacted up to metal1, given by its outer box
proc tap_strip {x1 y1 x2 y2 {diffusion psubdiff} {contact psc}} {
    set inset [expr {($::ring_width - $::ring_strip) / 2.0}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc tap_ring {x1 y1 x2 y2} {
    set w $::ring_width
    tap_strip $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_strip $x1 [expr {$y2 - $w}] $x2 $y2
    tap_strip $x1 $y1 [expr {$x1 + $w}] $y2
    tap_strip [expr {$x2 - $w}] $y1 $x2 $y2
}

# KIT CELLS
# bounding box (um, in the cell's own coordinates) of one layer of a cell,
# optionally limited to an area given in the same coordinates; 0 0 0 0 where
# the layer is absent, because select bbox then gives a unit box
proc layer_bbox {cell layer {area {}}} {
    load $cell -silent
    select top cell
    if {$area ne {}} {
        box values {*}[lmap value $area {units_of $value}]
    }
    select clear
    select area $layer
    set found {0 0 0 0}
    if {[lindex [what -list] 0] ne {}} {
        set found [to_um [select bbox]]
    }
    select clear
    load $::top_cell -silent
    return $found
}

# places a kit device with its bounding box's lower left corner at x y;
# returns the cell's name, the offset from cell to top coordinates and the size
proc place {name device parameters x y} {
    box values [units_of $x] [units_of $y] [units_of $x] [units_of $y]
    magic::gencell sky130::$device $name {*}$parameters
    if {[instance list exists $name] eq {}} {
        error "the kit's generator drew no $device for $name"
    }
    set cell [instance list celldef $name]
    if {[cellname list property $cell GDS_FILE] eq {}} {
        lappend ::drawn_cells $cell
    }
    load $cell -silent
    select top cell
    set bbox [to_um [box values]]
    load $::top_cell -silent
    lassign $bbox x1 y1 x2 y2
    return [list $cell [expr {$x - $x1}] [expr {$y - $y1}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# draws a kit device into a scratch cell, which is never saved, to learn its
# size before it is placed; returns the cell and the offset from its own
# coordinates to those of its lower left corner, and its size
proc measure {device parameters} {
    load $::scratch_cell -silent
    set name probe[incr ::probe_index]
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    if {[instance list exists $name] eq {}} {
        load $::top_cell -silent
        error "the kit's generator drew no $device"
    }
    set cell [instance list celldef $name]
    load $cell -silent
    select top cell
    lassign [to_um [box values]] x1 y1 x2 y2
    load $::top_cell -silent
    return [list $cell [expr {-$x1}] [expr {-$y1}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# KIT MOSFETS
# one finger, its gate contact on the top or the bottom side
proc mos_parameters {model w l {gate_side bottom}} {
    return [dict merge [sky130::${model}_defaults] [list w $w l $l nf 1 guard 0 \
        topc [expr {$gate_side eq "top"}] botc [expr {$gate_side eq "bottom"}]]]
}

# diffusion type, then diffusion, left and right contacts and gate contact,
# relative to the lower left corner of the device
proc mos_geometry {cell dx dy {gate_side bottom}} {
    foreach {diffusion contact} {ndiff ndiffc pdiff pdiffc} {
        lassign [layer_bbox $cell $diffusion] x1 y1 x2 y2
        if {$x1 < $x2} break
    }
    if {$x1 >= $x2} {
        error "the kit's $cell holds no diffusion"
    }
    set xc [mid $x1 $x2]
    set left [layer_bbox $cell $contact [list $x1 $y1 $xc $y2]]
    set right [layer_bbox $cell $contact [list $xc $y1 $x2 $y2]]
    if {$gate_side eq "top"} {
        set gate [layer_bbox $cell metal1 [list $x1 $y2 $x2 [expr {$y2 + 2.0}]]]
    } else {
        set gate [layer_bbox $cell metal1 [list $x1 [expr {$y1 - 2.0}] $x2 $y1]]
    }
    lassign $gate gx1 gy1 gx2 gy2
    if {$gx1 >= $gx2} {
        error "the kit's $cell has no gate contact on its $gate_side side"
    }
    return [list $diffusion {*}[lmap part [list [list $x1 $y1 $x2 $y2] $left $right $gate] \
        {shift $part $dx $dy}]]
}

proc center {part} {
    lassign $part x1 y1 x2 y2
    return [list [mid $x1 $x2] [mid $y1 $y2]]
}

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    set index [lsearch -exact $::port_order $name]
    if {$index < 0} {
        error "$name is no port of $::top_cell"
    }
    if {[info exists ::labelled($name)]} {
        error "the port $name is labelled twice"
    }
    set ::labelled($name) 1
    box values [units_of $x1] [units_of $y1] [units_of $x2] [units_of $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make [expr {$index + 1}]
}

proc check_ports {} {
    foreach net $::port_order {
        if {![info exists ::labelled($net)]} {
            error "the port $net is not labelled"
        }
    }
}

# START AND OUTPUT
proc open_layout {cell} {
    units internal
    snap internal
    if {abs([cif scale out] - $::grid) > 1e-6} {
        error "the internal grid is [cif scale out] um, not $::grid um"
    }
    file mkdir build/layout
    set ::top_cell $cell
    set ::scratch_cell ${cell}_scratch
    set ::probe_index 0
    set ::drawn_cells {}
    load $cell -silent
}

# Only the cells drawn here are saved, because a plain writeall would also
# rewrite the kit's own layouts (the PNP) in place.
proc write_layout {} {
    set project [pwd]
    cd build/layout
    foreach cell [concat [lsort -unique $::drawn_cells] $::top_cell] {
        load $cell -silent
        save $cell
    }
    select top cell
    gds write $::top_cell.gds
    cd $project
}
