if {[catch {

source layout/bgr_core_sizes.tcl

# RULES (um)
set grid 0.005
set via_size 0.26
set via_pad 0.32
set ring_width 0.6
set ring_gap 0.4
set ring_strip 0.17
set pnp_bridge 0.7
set route_width 0.4
set route_space 0.3
set tap_to_res 0.6
set res_space 0.48
set row_gap 1.0
set head_track0 0.24
set head_track_pitch 0.55
set channel_gap 0.4
set mirror_space 0.5
set well_margin 0.3

# HELPERS
proc units_of {um} {
    return [expr {int(round($um / $::grid))}]
}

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

proc via1 {x y} {
    set half [expr {$::via_pad / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$::via_size / 2.0}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a closed ring of one layer, given by its outer box
proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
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

proc to_um {values} {
    return [lmap value $values {expr {$value * $::grid}}]
}

# bounding box (um, in the cell's own coordinates) of one layer of a cell,
# optionally limited to an area given in the same coordinates
proc layer_bbox {cell layer {area {}}} {
    load $cell -silent
    select top cell
    if {$area ne {}} {
        box values {*}[lmap value $area {units_of $value}]
    }
    select clear
    select area $layer
    set found [to_um [select bbox]]
    select clear
    load $::top_cell -silent
    return $found
}

# places a kit device with its bounding box's lower left corner at x y;
# returns the cell's name and the offset from cell to top coordinates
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

proc shift {values dx dy} {
    lassign $values x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc mid {a b} {
    return [expr {($a + $b) / 2.0}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [units_of $x1] [units_of $y1] [units_of $x2] [units_of $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make [incr ::port_index]
}

# START
units internal
snap internal
if {abs([cif scale out] - $grid) > 1e-6} {
    error "the internal grid is [cif scale out] um, not $grid um"
}
file mkdir build/layout
set top_cell bgr_core
set drawn_cells {}
load $top_cell -silent
set port_index 0

# PNP ARRAY AND GUARD RING
set pnp_model $bgr_core(pnp_model)
set pnp_parameters [sky130::${pnp_model}_defaults]
set pnp_pitch [dict get $pnp_parameters xstep]
set pnp_count [llength $bgr_core(pnp_grid)]
set pnp_side [expr {int(round(sqrt($pnp_count)))}]
if {$pnp_side * $pnp_side != $pnp_count} {
    error "pnp_grid has $pnp_count entries, not a square array"
}

set pnp_origin [expr {$ring_width + $ring_gap}]
set index 0
foreach device $bgr_core(pnp_grid) {
    set column [expr {$index % $pnp_side}]
    set row [expr {$index / $pnp_side}]
    set x [expr {$pnp_origin + $column * $pnp_pitch}]
    set y [expr {$pnp_origin + $row * $pnp_pitch}]
    lassign [place XQ${device}_${column}_${row} $pnp_model $pnp_parameters $x $y] pnp_cell dx dy pnp_size
    set pnp($column,$row) $device
    set emitter($column,$row) [shift [layer_bbox $pnp_cell metal1] $dx $dy]
    set collector($column,$row) [shift [layer_bbox $pnp_cell psubdiff] $dx $dy]
    set base($column,$row) [shift [layer_bbox $pnp_cell nsubdiff] $dx $dy]
    incr index
}
set array_end [expr {$pnp_origin + ($pnp_side - 1) * $pnp_pitch + $pnp_size}]

# base tied to collector on li inside every unit
foreach key [array names pnp] {
    lassign $collector($key) cx1 cy1 cx2 cy2
    lassign $base($key) bx1 by1 bx2 by2
    set yc [mid $by1 $by2]
    rect locali $cx1 [expr {$yc - $pnp_bridge / 2.0}] [expr {$bx1 + 0.2}] [expr {$yc + $pnp_bridge / 2.0}]
}

set ring_outer [expr {$array_end + $ring_gap + $ring_width}]
tap_ring 0 0 $ring_outer $ring_outer
port_label VSS metal1 0 0 $ring_outer $ring_width

# emitters of Q2 joined on metal1 between neighbours
foreach key [array names pnp] {
    lassign [split $key ,] column row
    if {$pnp($key) ne "Q2"} continue
    lassign $emitter($key) ex1 ey1 ex2 ey2
    set right [expr {$column + 1}],$row
    if {[info exists pnp($right)] && $pnp($right) eq "Q2"} {
        hwire metal1 $ex2 [lindex $emitter($right) 0] [mid $ey1 $ey2] $pnp_bridge
    }
    set above $column,[expr {$row + 1}]
    if {[info exists pnp($above)] && $pnp($above) eq "Q2"} {
        vwire metal1 [mid $ex1 $ex2] $ey2 [lindex $emitter($above) 1] $pnp_bridge
    }
}

# RESISTOR ARRAY
set res_model $bgr_core(res_model)
set res_parameters [dict merge [sky130::${res_model}_defaults] \
    [list w $bgr_core(res_w) l $bgr_core(res_l) guard 0]]
set res_order $bgr_core(res_order)
set res_count [llength $res_order]
if {$res_count % 2} {
    error "res_order holds $res_count segments, which do not fold into two equal rows"
}
foreach letter $res_order {
    if {$letter ni {A P D}} {
        error "res_order holds an unknown segment '$letter'"
    }
}
foreach {letter expected} [list A $bgr_core(r1_segments) P $bgr_core(rp_segments)] {
    set found [llength [lsearch -all -exact $res_order $letter]]
    if {$found != $expected} {
        error "res_order holds $found $letter segments, not $expected"
    }
}
set res_columns [expr {$res_count / 2}]
set res_last [expr {$res_columns - 1}]
set res_pitch [expr {$bgr_core(res_w) + $res_space}]

# routing columns between the PNP block and the resistors
set x [expr {$ring_outer + $route_space + $route_width / 2.0}]
foreach net {VCTAT VR1 VPTAT} {
    set column_x($net) $x
    set x [expr {$x + $route_width + $route_space}]
}
set res_ring_x1 [expr {$x - $route_width / 2.0}]
set bars_x [expr {$res_ring_x1 + $ring_width + $tap_to_res}]
set bars_y [expr {$ring_width + $tap_to_res}]

# row 0 (the first half of the order) lies above row 1
foreach row {1 0} {
    for {set slot 0} {$slot < $res_columns} {incr slot} {
        set letter [lindex $res_order [expr {$row * $res_columns + $slot}]]
        set x [expr {$bars_x + $slot * $res_pitch}]
        set y $bars_y
        if {$row == 0} {
            set y [expr {$bars_y + $res_height + $row_gap}]
        }
        lassign [place XR${letter}_${row}_${slot} $res_model $res_parameters $x $y] \
            res_cell dx dy res_width res_height
        set bar($row,$slot) $letter
        set bar_x($row,$slot) [expr {$x + $res_width / 2.0}]
        set bar_end($row,bottom) $y
        set bar_end($row,top) [expr {$y + $res_height}]
    }
}
lassign [layer_bbox $res_cell metal1 [list -10 0 10 10]] hx1 hy1 hx2 hy2
set poly_end [lindex [layer_bbox $res_cell xpolycontact [list -10 0 10 10]] 3]
set head_near [expr {$poly_end - $hy2}]
set head_far [expr {$poly_end - $hy1}]
set head_half [expr {($hx2 - $hx1) / 2.0}]
set res_ring_x2 [expr {$bar_x(0,$res_last) + $res_width / 2.0 + $tap_to_res + $ring_width}]
set res_ring_y2 [expr {$bar_end(0,top) + $tap_to_res + $ring_width}]
tap_ring $res_ring_x1 0 $res_ring_x2 $res_ring_y2
hwire metal1 [expr {$ring_outer - $ring_width}] [expr {$res_ring_x1 + $ring_width}] \
    [expr {$ring_width / 2.0}] $ring_width

proc track_y {row side track} {
    set offset [expr {$::head_track0 + $track * $::head_track_pitch}]
    if {$side eq "top"} {
        return [expr {$::bar_end($row,top) - $offset}]
    }
    return [expr {$::bar_end($row,bottom) + $offset}]
}

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# metal2 on the head tracks, checked against what is there already
proc claim {key x1 x2 net} {
    set reach [expr {$::via_pad / 2.0 + $::route_space}]
    foreach taken [expr {[info exists ::claimed($key)] ? $::claimed($key) : {}}] {
        lassign $taken t1 t2 owner
        if {$x1 - $reach < $t2 && $t1 < $x2 + $reach} {
            error "track $key: $net from $x1 to $x2 runs into $owner"
        }
    }
    lappend ::claimed($key) [list $x1 $x2 $net]
}

proc jumper {row slot1 slot2 side track net} {
    set x1 $::bar_x($row,$slot1)
    set x2 $::bar_x($row,$slot2)
    set y [track_y $row $side $track]
    claim $row,$side,$track [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $net
    via1 $x1 $y
    via1 $x2 $y
    hwire metal2 $x1 $x2 $y $::via_pad
}

proc transition {slot1 slot2 net} {
    set x1 $::bar_x(0,$slot1)
    set x2 $::bar_x(1,$slot2)
    set y1 [track_y 0 bottom 0]
    set y2 [track_y 1 top 0]
    set y [mid $::bar_end(0,bottom) $::bar_end(1,top)]
    claim 0,bottom,0 $x1 $x1 $net
    claim 1,top,0 $x2 $x2 $net
    claim gap [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $net
    via1 $x1 $y1
    via1 $x2 $y2
    vwire metal2 $x1 $y $y1 $::via_pad
    hwire metal2 $x1 $x2 $y $::via_pad
    vwire metal2 $x2 $y $y2 $::via_pad
}

# a chain end: VSS goes to the tap ring, the others to the left
proc terminal {net row slot side} {
    set x $::bar_x($row,$slot)
    if {$net eq "VSS"} {
        if {$slot == 0} {
            set strap [expr {$::res_ring_x1 + $::ring_width / 2.0}]
        } elseif {$slot == $::res_last} {
            set strap [expr {$::res_ring_x2 - $::ring_width / 2.0}]
        } else {
            error "a VSS end of the resistor rows lies inside row $row (slot $slot)"
        }
        if {$side eq "top"} {
            set y1 [expr {$::bar_end($row,top) - $::head_far}]
            set y2 [expr {$::bar_end($row,top) - $::head_near}]
        } else {
            set y1 [expr {$::bar_end($row,bottom) + $::head_near}]
            set y2 [expr {$::bar_end($row,bottom) + $::head_far}]
        }
        rect metal1 $strap $y1 [expr {$x + ($x > $strap ? $::head_half : -$::head_half)}] $y2
        return
    }
    set y [track_y $row $side 0]
    set target $::column_x([expr {$net eq "E2" ? "VPTAT" : $net}])
    claim $row,$side,0 $target $x $net
    via1 $x $y
    hwire metal2 $target $x $y $::via_pad
    set ::escape_y($net) $y
}

# R1 and R_P strings: along row 0 from the left, back along row 1
foreach {letter first last track} {A VR1 E2 2 P VPTAT VSS 1} {
    set chain {}
    for {set slot 0} {$slot < $res_columns} {incr slot} {
        if {$bar(0,$slot) eq $letter} { lappend chain [list 0 $slot] }
    }
    set in_row0 [llength $chain]
    for {set slot $res_last} {$slot >= 0} {incr slot -1} {
        if {$bar(1,$slot) eq $letter} { lappend chain [list 1 $slot] }
    }
    # entered so that the last bar of row 0 leaves at its bottom
    set side [expr {$in_row0 % 2 ? "top" : "bottom"}]
    set previous {}
    foreach link $chain {
        lassign $link row slot
        if {$previous eq {}} {
            terminal $first $row $slot $side
        } else {
            lassign $previous last_row last_slot last_side
            if {$last_row == $row} {
                jumper $row $last_slot $slot $last_side $track $letter
                set side $last_side
            } else {
                transition $last_slot $slot $letter
                set side top
            }
        }
        set previous [list $row $slot [opposite $side]]
    }
    terminal $last {*}$previous
}

foreach key [array names bar] {
    if {$bar($key) ne "D"} continue
    lassign [split $key ,] row slot
    terminal VSS $row $slot top
    terminal VSS $row $slot bottom
}

# MIRROR AND PULL-UP
set mos_model $bgr_core(mirror_model)
set mirror_parameters [dict merge [sky130::${mos_model}_defaults] \
    [list w $bgr_core(mirror_w) l $bgr_core(mirror_l) nf 1 guard 0 topc 1 botc 0]]
set pullup_parameters [dict merge [sky130::${mos_model}_defaults] \
    [list w $bgr_core(pullup_w) l $bgr_core(pullup_l) nf 1 guard 0 topc 1 botc 0]]
set mirror_order $bgr_core(mirror_order)
set mirror_count [llength $mirror_order]
set branches [lsearch -all -inline -not -exact $mirror_order DUMMY]
if {[lsort $branches] ne [lsort {VCTAT VR1 ITA ITB VPTAT IBIAS}]} {
    error "mirror_order holds the branches {$branches}"
}
set first_branch [lsearch -not -exact $mirror_order DUMMY]
set last_branch [expr {$mirror_count - 1 - [lsearch -not -exact [lreverse $mirror_order] DUMMY]}]
if {[lsearch -exact [lrange $mirror_order $first_branch $last_branch] DUMMY] >= 0} {
    error "mirror_order has a dummy between branches, where the gate line would short it"
}

# channel of metal1 tracks between the resistors and the mirror
set y [expr {$res_ring_y2 + $channel_gap + $route_width / 2.0}]
foreach net {VCTAT VR1 VPTAT} {
    set channel_y($net) $y
    set y [expr {$y + $route_width + $route_space}]
}
set bus_y1 [expr {$y - $route_width / 2.0 - $route_space + $channel_gap + $well_margin}]
set bus_y2 [expr {$bus_y1 + $ring_width}]
set devices_y [expr {$bus_y2 + $well_margin}]

# one device per slot, sources on the left
proc mos_geometry {cell dx dy} {
    set diffusion [layer_bbox $cell pdiff]
    lassign $diffusion x1 y1 x2 y2
    set xc [mid $x1 $x2]
    set left [shift [layer_bbox $cell pdiffc [list $x1 $y1 $xc $y2]] $dx $dy]
    set right [shift [layer_bbox $cell pdiffc [list $xc $y1 $x2 $y2]] $dx $dy]
    set gate [shift [layer_bbox $cell metal1 [list $x1 $y2 $x2 [expr {$y2 + 2.0}]]] $dx $dy]
    return [list [shift $diffusion $dx $dy] $left $right $gate]
}

set x 0
set slot 0
foreach net [concat $mirror_order PULLUP] {
    if {$net eq "PULLUP"} {
        lassign [place XMPU $mos_model $pullup_parameters $x $devices_y] cell dx dy width height
    } else {
        lassign [place XM${net}_$slot $mos_model $mirror_parameters $x $devices_y] cell dx dy width height
    }
    set mos($slot) [concat $net [mos_geometry $cell $dx $dy]]
    set mos_top($slot) [expr {$devices_y + $height}]
    set x [expr {$x + $width}]
    incr slot
}
set pullup_slot $mirror_count
set mirror_width $x
set mirror_shift [expr {[mid $res_ring_x1 $res_ring_x2] - $mirror_width / 2.0}]
select top cell
for {set slot 0} {$slot <= $mirror_count} {incr slot} {
    select cell [expr {$slot == $pullup_slot ? "XMPU" : "XM[lindex $mos($slot) 0]_$slot"}]
    move e [units_of $mirror_shift]
    set shifted [list [lindex $mos($slot) 0]]
    foreach part [lrange $mos($slot) 1 end] {
        lappend shifted [shift $part $mirror_shift 0]
    }
    set mos($slot) $shifted
}
select clear

# n-well and its tap, which is the VDDI line
set mirror_x1 $mirror_shift
set mirror_x2 [expr {$mirror_shift + $mirror_width}]
set well_top [tcl::mathfunc::max {*}[lmap slot [array names mos_top] {set mos_top($slot)}]]
rect nwell [expr {$mirror_x1 - $well_margin}] [expr {$bus_y1 - $well_margin}] \
    [expr {$mirror_x2 + $well_margin}] $well_top
tap_strip $mirror_x1 $bus_y1 $mirror_x2 $bus_y2 nsubdiff nsc
port_label VDDI metal1 $mirror_x1 $bus_y1 $mirror_x2 $bus_y2

proc strip_to_bus {part} {
    lassign $part x1 y1 x2 y2
    rect metal1 $x1 $::bus_y1 $x2 $y2
}

for {set slot 0} {$slot <= $mirror_count} {incr slot} {
    lassign $mos($slot) net diffusion left right gate
    if {$net eq "DUMMY"} {
        strip_to_bus $left
        strip_to_bus $right
        lassign $gate gx1 gy1 gx2 gy2
        if {$slot == 0} {
            lassign $left x1 y1 x2 y2
            rect metal1 $x1 [expr {$y2 - $ring_width}] [expr {$gx1 + $ring_strip}] $gy2
        } else {
            lassign $right x1 y1 x2 y2
            rect metal1 [expr {$gx2 - $ring_strip}] [expr {$y2 - $ring_width}] $x2 $gy2
        }
        continue
    }
    strip_to_bus $left
    lassign $right rx1 ry1 rx2 ry2
    set drain_x($net) [mid $rx1 $rx2]
    set drain_y($net) [mid $ry1 $ry2]
    via1 $drain_x($net) $drain_y($net)
}

# gate line
lassign $mos($first_branch) net diffusion left right gate
lassign $gate gx1 gy1
lassign [lindex $mos($last_branch) 4] x1 y1 gx2 gy2
rect metal1 $gx1 $gy1 $gx2 [expr {$gy2 + $route_space}]
set gate_y [mid $gy1 $gy2]
port_label VG metal1 $gx1 $gy1 $gx2 $gy2

# pull-up: drain to the gate line on metal2, gate is PWRUP
set x [mid [lindex $mos($last_branch) 4 0] [lindex $mos($last_branch) 4 2]]
set y $drain_y(PULLUP)
via1 $drain_x(PULLUP) $y
vwire metal2 $drain_x(PULLUP) $y $gate_y $via_pad
hwire metal2 $x $drain_x(PULLUP) $gate_y $via_pad
via1 $x $gate_y
lassign [lindex $mos($pullup_slot) 4] x1 y1 x2 y2
rect metal1 $x1 $y1 $x2 $y2
port_label PWRUP metal1 $x1 $y1 $x2 $y2

# drains: three are routed through the channel, three end as ports
foreach net $branches {
    set x $drain_x($net)
    if {[info exists channel_y($net)]} {
        set y $channel_y($net)
        vwire metal2 $x $y $drain_y($net) $route_width
        via1 $x $y
        hwire metal1 $column_x($net) $x $y $route_width
        via1 $column_x($net) $y
    } else {
        set y $bus_y1
        vwire metal2 $x $y $drain_y($net) $route_width
    }
    port_label $net metal2 [expr {$x - $route_width / 2.0}] $y \
        [expr {$x + $route_width / 2.0}] [expr {$y + $route_width}]
}

# columns down to the resistor escapes and the PNP emitters
foreach net {VR1 VPTAT} {
    vwire metal2 $column_x($net) $escape_y($net) $channel_y($net) $route_width
}
set q1 [lsearch -all -exact $bgr_core(pnp_grid) Q1]
if {[llength $q1] != 1} {
    error "pnp_grid holds [llength $q1] Q1 units"
}
set key [expr {$q1 % $pnp_side}],[expr {$q1 / $pnp_side}]
lassign $emitter($key) ex1 ey1 ex2 ey2
set x [mid $ex1 $ex2]
set y [mid $ey1 $ey2]
rect via1 [expr {$x - $pnp_bridge / 2.0}] [expr {$y - $pnp_bridge / 2.0}] \
    [expr {$x + $pnp_bridge / 2.0}] [expr {$y + $pnp_bridge / 2.0}]
hwire metal2 [expr {$x - $pnp_bridge / 2.0 - 0.1}] $column_x(VCTAT) $y $pnp_bridge
vwire metal2 $column_x(VCTAT) [expr {$y - $pnp_bridge / 2.0}] $channel_y(VCTAT) $route_width

set key [expr {$pnp_side - 1}],0
if {$pnp($key) ne "Q2"} {
    error "the corner unit $key of pnp_grid is no Q2 unit"
}
lassign $emitter($key) ex1 ey1 ex2 ey2
set x [mid $ex1 $ex2]
set y [mid $ey1 $ey2]
if {$y + $pnp_bridge >= $escape_y(VR1) || $escape_y(E2) >= $escape_y(VPTAT)} {
    error "the E2 route would cross the VR1 or VPTAT columns"
}
rect via1 [expr {$x - $pnp_bridge / 2.0}] [expr {$y - $pnp_bridge / 2.0}] \
    [expr {$x + $pnp_bridge / 2.0}] [expr {$y + $pnp_bridge / 2.0}]
hwire metal2 [expr {$x - $pnp_bridge / 2.0 - 0.1}] $column_x(VPTAT) $y $pnp_bridge
vwire metal2 $column_x(VPTAT) [expr {$y - $pnp_bridge / 2.0}] $escape_y(E2) $route_width

# OUTPUT
# Only the cells drawn here are saved, because a plain writeall would also
# rewrite the kit's own PNP layout in place.
set project [pwd]
cd build/layout
foreach cell [concat [lsort -unique $drawn_cells] $top_cell] {
    load $cell -silent
    save $cell
}
select top cell
gds write $top_cell.gds
cd $project

} problem]} {
    puts stderr "bgr_core.tcl: $problem"
    exit 1
}
quit -noprompt
