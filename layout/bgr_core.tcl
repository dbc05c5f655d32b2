if {[catch {

source layout/common.tcl
source layout/bgr_core_sizes.tcl

# RULES (um)
set ring_gap 0.4
set pnp_bridge 0.7
set route_width 0.4
set route_space 0.3
set tap_to_res 0.6
set res_space 0.48
# rows 1.3 um apart: the kit's rpm and urpm markers (0.2 um round each bar,
# and gaps under 0.84 um closed) then stay apart between the rows, so that
# bars of the two materials that meet corner to corner leave no marker
# narrower than 1.27 um
set row_gap 1.3
set head_track0 0.24
set head_track_pitch 0.55
set channel_gap 0.4
set well_margin 0.3
set m3_width 0.4
set m3_space 0.3

# the kit models that this generator can draw
set res_letters {A P S D}
set res_kit_models {sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_high_po_0p69}
set branches {VCTAT VR1 ITA ITB VPTAT IBIAS}
set port_order {VDDI VSS PWRUP VG VCTAT VR1 VPTAT ITA ITB IBIAS}

# HELPERS
# length of each of the two rows of a sizes entry, which must be equal
proc row_length {name rows what} {
    if {[llength $rows] != 2} {
        error "$name holds [llength $rows] rows, not two"
    }
    set length [llength [lindex $rows 0]]
    if {[llength [lindex $rows 1]] != $length} {
        error "$name holds rows of $length and [llength [lindex $rows 1]] $what, not of equal length"
    }
    return $length
}

# START
open_layout bgr_core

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
# Every letter of res_rows is one bar of one kit model: A of R1, P and S of
# R_P (two materials in one chain), D a dummy.
set res_models $bgr_core(res_models)
if {[llength $res_models] % 2} {
    error "res_models is no list of letters and models: {$res_models}"
}
dict for {letter model} $res_models {
    if {$letter ni $res_letters} {
        error "res_models names an unknown segment '$letter' (known: $res_letters)"
    }
    if {$model ni $res_kit_models} {
        error "res_models gives $letter the model $model, which this generator does not draw\
            (only [join $res_kit_models { and }])"
    }
}
foreach letter {A P D} {
    if {![dict exists $res_models $letter]} {
        error "res_models gives no model for the segment '$letter'"
    }
}
set res_rows $bgr_core(res_rows)
set res_columns [row_length res_rows $res_rows segments]
if {$res_columns == 0} {
    error "res_rows holds no segment"
}
foreach row_letters $res_rows {
    foreach letter $row_letters {
        if {![dict exists $res_models $letter]} {
            error "res_rows holds an unknown segment '$letter'"
        }
    }
}
set all_letters [concat {*}$res_rows]
foreach {letters expected what} [list {A} $bgr_core(r1_segments) r1_segments \
        {P S} $bgr_core(rp_segments) rp_segments] {
    set found 0
    foreach letter $letters {
        incr found [llength [lsearch -all -exact $all_letters $letter]]
    }
    if {$found != $expected} {
        error "res_rows holds $found [join $letters { and }] segments, not the $expected of $what"
    }
}

# mirror sizes, checked before the resistors and the mirror are drawn
set mos_model $bgr_core(mirror_model)
set fingers $bgr_core(mirror_fingers)
if {![string is integer -strict $fingers] || $fingers < 1} {
    error "mirror_fingers is '$fingers', not a positive whole number"
}
set mirror_rows $bgr_core(mirror_rows)
set mirror_count [row_length mirror_rows $mirror_rows slots]
foreach row {0 1} {
    set order [lindex $mirror_rows $row]
    foreach net $order {
        if {$net ni [concat DUMMY $branches]} {
            error "mirror row $row holds an unknown slot '$net'"
        }
    }
    if {$order ne [lreverse $order]} {
        error "mirror row $row {$order} is not symmetric about its middle"
    }
    set first [lsearch -not -exact $order DUMMY]
    if {$first < 0} {
        error "mirror row $row holds no branch"
    }
    set last [expr {$mirror_count - 1 - [lsearch -not -exact [lreverse $order] DUMMY]}]
    if {[lsearch -exact [lrange $order $first $last] DUMMY] >= 0} {
        error "mirror row $row has a dummy between branches, where the gate line would short it"
    }
    set first_branch($row) $first
    set last_branch($row) $last
}
set all_slots [concat {*}$mirror_rows]
foreach net $branches {
    set found [llength [lsearch -all -exact $all_slots $net]]
    if {$found != $fingers} {
        error "the mirror rows hold $found fingers of $net, not the $fingers of mirror_fingers"
    }
}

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

# row 0 lies above row 1; every bar must have the footprint of the first
foreach row {1 0} {
    for {set slot 0} {$slot < $res_columns} {incr slot} {
        set letter [lindex $res_rows $row $slot]
        set model [dict get $res_models $letter]
        set parameters [dict merge [sky130::${model}_defaults] \
            [list w $bgr_core(res_w) l $bgr_core(res_l) guard 0]]
        set x [expr {$bars_x + $slot * $res_pitch}]
        set y $bars_y
        if {$row == 0} {
            set y [expr {$bars_y + $res_height + $row_gap}]
        }
        lassign [place XR${letter}_${row}_${slot} $model $parameters $x $y] \
            res_cell dx dy width height
        if {![info exists res_height]} {
            set res_width $width
            set res_height $height
        } elseif {abs($width - $res_width) > 1e-6 || abs($height - $res_height) > 1e-6} {
            error "the $model bar is $width by $height um, not $res_width by $res_height um like the others"
        }
        set res_cells($res_cell) 1
        set bar($row,$slot) $letter
        set bar_x($row,$slot) [expr {$x + $res_width / 2.0}]
        set bar_end($row,bottom) $y
        set bar_end($row,top) [expr {$y + $res_height}]
    }
}

# contact heads, which must be the same in every model
set head {}
foreach cell [array names res_cells] {
    lassign [layer_bbox $cell metal1 [list -10 0 10 10]] hx1 hy1 hx2 hy2
    set poly_end [lindex [layer_bbox $cell xpolycontact [list -10 0 10 10]] 3]
    set this [list [expr {$poly_end - $hy2}] [expr {$poly_end - $hy1}] [expr {($hx2 - $hx1) / 2.0}]]
    if {$head eq {}} {
        set head $this
    } elseif {$this ne $head} {
        error "the contact head of $cell ($this) differs from that of the other bars ($head)"
    }
}
lassign $head head_near head_far head_half
set head_tracks 0
while {$head_track0 + $head_tracks * $head_track_pitch + $via_pad / 2.0 <= $head_far} {
    incr head_tracks
}
if {$head_tracks < 3} {
    error "the contact heads hold $head_tracks routing tracks, not three or more"
}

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
proc conflict {key x1 x2} {
    set reach [expr {$::via_pad / 2.0 + $::route_space}]
    foreach taken [expr {[info exists ::claimed($key)] ? $::claimed($key) : {}}] {
        lassign $taken t1 t2 owner
        if {$x1 - $reach < $t2 && $t1 < $x2 + $reach} {
            return $owner
        }
    }
    return {}
}

proc claim {key x1 x2 net} {
    set owner [conflict $key $x1 $x2]
    if {$owner ne {}} {
        error "track $key: $net from $x1 to $x2 runs into $owner"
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

# a VSS end: a metal1 strap over the head to the nearer side of the tap
# ring, running over dummy heads only (they are VSS too)
proc vss_strap {row slot side} {
    set x $::bar_x($row,$slot)
    set left_free 1
    for {set other 0} {$other < $slot} {incr other} {
        if {$::bar($row,$other) ne "D"} { set left_free 0 }
    }
    set right_free 1
    for {set other [expr {$slot + 1}]} {$other <= $::res_last} {incr other} {
        if {$::bar($row,$other) ne "D"} { set right_free 0 }
    }
    if {$left_free && (!$right_free || $slot <= $::res_last - $slot)} {
        set strap [expr {$::res_ring_x1 + $::ring_width / 2.0}]
    } elseif {$right_free} {
        set strap [expr {$::res_ring_x2 - $::ring_width / 2.0}]
    } else {
        error "the VSS end in row $row (slot $slot) has segments other than dummies on both sides"
    }
    if {$side eq "top"} {
        set y1 [expr {$::bar_end($row,top) - $::head_far}]
        set y2 [expr {$::bar_end($row,top) - $::head_near}]
    } else {
        set y1 [expr {$::bar_end($row,bottom) + $::head_near}]
        set y2 [expr {$::bar_end($row,bottom) + $::head_far}]
    }
    rect metal1 $strap $y1 [expr {$x + ($x > $strap ? $::head_half : -$::head_half)}] $y2
}

# a chain end that escapes on metal2 to the left, to its routing column, on
# the first free head track that lies above min_y
proc escape {net row slot side min_y} {
    set x $::bar_x($row,$slot)
    set target $::column_x([expr {$net eq "E2" ? "VPTAT" : $net}])
    for {set track 0} {$track < $::head_tracks} {incr track} {
        set y [track_y $row $side $track]
        if {$y < $min_y - 1e-6} continue
        if {[conflict $row,$side,$track $target $x] ne {}} continue
        claim $row,$side,$track $target $x $net
        via1 $x $y
        hwire metal2 $target $x $y $::via_pad
        set ::escape_y($net) $y
        return $y
    }
    error "the $net end (row $row, slot $slot, $side) finds no free head track above $min_y um"
}

# R1 and R_P strings: along row 0 from the left, back along row 1 from the right
set chain_ends {}
foreach {letters first last track} {{A} VR1 E2 2 {P S} VPTAT VSS 1} {
    set chain {}
    for {set slot 0} {$slot < $res_columns} {incr slot} {
        if {$bar(0,$slot) in $letters} { lappend chain [list 0 $slot] }
    }
    set in_row0 [llength $chain]
    for {set slot $res_last} {$slot >= 0} {incr slot -1} {
        if {$bar(1,$slot) in $letters} { lappend chain [list 1 $slot] }
    }
    set name [expr {$first eq "VR1" ? "R1" : "R_P"}]
    # entered so that the last bar of row 0 leaves at its bottom
    set side [expr {$in_row0 % 2 ? "top" : "bottom"}]
    set previous {}
    foreach link $chain {
        lassign $link row slot
        if {$previous eq {}} {
            lappend chain_ends $first [list $row $slot $side]
        } else {
            lassign $previous last_row last_slot last_side
            if {$last_row == $row} {
                jumper $row $last_slot $slot $last_side $track $name
                set side $last_side
            } else {
                transition $last_slot $slot $name
                set side top
            }
        }
        set previous [list $row $slot [opposite $side]]
    }
    lappend chain_ends $last [lrange $previous 0 2]
}

# ends: VSS strapped to the ring; E2, VR1 and VPTAT escape in that order,
# each on a higher track than the one before, so that the VR1 escape crosses
# the VPTAT column in the gap between its E2 part and its VPTAT part
set min_y -1e9
foreach net {VSS E2 VR1 VPTAT} {
    lassign [dict get $chain_ends $net] row slot side
    if {$net eq "VSS"} {
        vss_strap $row $slot $side
        continue
    }
    set min_y [expr {[escape $net $row $slot $side $min_y] + $head_track_pitch}]
}

foreach key [array names bar] {
    if {$bar($key) ne "D"} continue
    lassign [split $key ,] row slot
    vss_strap $row $slot top
    vss_strap $row $slot bottom
}

# CHANNEL OF METAL1 TRACKS ABOVE THE RESISTORS AND THE PNP BLOCK
set channel_base [expr {max($res_ring_y2, $ring_outer)}]
set y [expr {$channel_base + $channel_gap + $route_width / 2.0}]
foreach net {VCTAT VR1 VPTAT} {
    set channel_y($net) $y
    set y [expr {$y + $route_width + $route_space}]
}
set channel_top [expr {$y - $route_width - $route_space + $route_width / 2.0}]

# MIRROR AND PULL-UP
# Two rows of single-finger pfets, row 0 above row 1, with the same slot
# pitch. The bottom row has its VDDI tap below and its gate contacts on top,
# the top row the reverse; between them lie the two gate lines and one
# metal3 track per branch. Drains: right in the bottom row, left in the top
# row, so that the metal2 stubs of the two rows never share a column.
set mos_parameters(1) [mos_parameters $mos_model $bgr_core(mirror_w) $bgr_core(mirror_l) top]
set mos_parameters(0) [mos_parameters $mos_model $bgr_core(mirror_w) $bgr_core(mirror_l) bottom]
set pullup_parameters [mos_parameters $mos_model $bgr_core(pullup_w) $bgr_core(pullup_l) top]

# diffusion, left and right contacts and gate contact of a pfet, relative to
# the lower left corner of the device
proc pfet_shape {model parameters gate_side} {
    lassign [measure $model $parameters] cell dx dy width height
    set geometry [mos_geometry $cell $dx $dy $gate_side]
    if {[lindex $geometry 0] ne "pdiff"} {
        error "$model draws [lindex $geometry 0], but the mirror and the pull-up need pdiff"
    }
    return [list $width $height [lrange $geometry 1 end]]
}

foreach row {0 1} {
    lassign [pfet_shape $mos_model $mos_parameters($row) [expr {$row ? "top" : "bottom"}]] \
        mos_width($row) mos_height($row) mos_shape($row)
}
lassign [pfet_shape $mos_model $pullup_parameters top] pullup_width pullup_height pullup_shape
if {abs($mos_width(0) - $mos_width(1)) > 1e-6} {
    error "the devices of the two mirror rows are $mos_width(0) and $mos_width(1) um wide,\
        so their slots would not align"
}
set slot_pitch $mos_width(1)

# x: n-well edge, VDDI tap strip on the left, slots, pull-up right of the
# bottom row
set rows_width [expr {$mirror_count * $slot_pitch}]
set mirror_span [expr {3 * $well_margin + $ring_width + $rows_width + $pullup_width}]
set well_x1 [on_grid [expr {max(0.0, ($res_ring_x2 - $mirror_span) / 2.0)}]]
set left_tap_x1 [expr {$well_x1 + $well_margin}]
set rows_x [expr {$left_tap_x1 + $ring_width + $well_margin}]
set rows_x2 [expr {$rows_x + $rows_width}]
set pullup_x $rows_x2
set well_x2 [expr {$pullup_x + $pullup_width + $well_margin}]

# y: bottom tap, bottom row, gate line, metal3 tracks, gate line, top row, top tap
set bus1_y1 [expr {$channel_top + $channel_gap + $well_margin}]
set bus1_y2 [expr {$bus1_y1 + $ring_width}]
set row_y(1) [on_grid [expr {$bus1_y2 + $well_margin}]]
lassign [lindex $mos_shape(1) 3] - gate1_y1 - gate1_y2
set gate_y1(1) [expr {$row_y(1) + $gate1_y1}]
set gate_y2(1) [expr {$row_y(1) + $gate1_y2}]
set gate_line(1) [list $gate_y1(1) [expr {$gate_y2(1) + $route_space + $route_width}]]
set gate_ext_y(1) [expr {[lindex $gate_line(1) 1] - $route_width / 2.0}]
set y [expr {[lindex $gate_line(1) 1] + $m3_width / 2.0}]
set track_nets {VCTAT VR1 VPTAT ITA ITB IBIAS}
foreach net $track_nets {
    set m3_y($net) $y
    set y [expr {$y + $m3_width + $m3_space}]
}
set tracks_top [expr {$y - $m3_space - $m3_width / 2.0}]
lassign [lindex $mos_shape(0) 3] - gate0_y1 - gate0_y2
set gate_y1(0) [expr {$tracks_top + $route_width + $route_space}]
set row_y(0) [on_grid [expr {$gate_y1(0) - $gate0_y1}]]
set gate_y1(0) [expr {$row_y(0) + $gate0_y1}]
set gate_y2(0) [expr {$row_y(0) + $gate0_y2}]
set gate_line(0) [list $tracks_top $gate_y2(0)]
set gate_ext_y(0) [expr {$tracks_top + $route_width / 2.0}]
set bus0_y1 [expr {$row_y(0) + $mos_height(0) + $well_margin}]
set bus0_y2 [expr {$bus0_y1 + $ring_width}]
set bus_y(1) [list $bus1_y1 $bus1_y2]
set bus_y(0) [list $bus0_y1 $bus0_y2]

# n-well over both rows and the pull-up, and its taps, which are VDDI
rect nwell $well_x1 [expr {$bus1_y1 - $well_margin}] $well_x2 [expr {$bus0_y2 + $well_margin}]
tap_strip $left_tap_x1 $bus1_y1 [expr {$pullup_x + $pullup_width}] $bus1_y2 nsubdiff nsc
tap_strip $left_tap_x1 $bus0_y1 $rows_x2 $bus0_y2 nsubdiff nsc
tap_strip $left_tap_x1 $bus1_y1 [expr {$left_tap_x1 + $ring_width}] $bus0_y2 nsubdiff nsc
port_label VDDI metal1 $left_tap_x1 $bus1_y1 $rows_x2 $bus1_y2

# a contact strip run on metal1 to its row's tap
proc strip_to_bus {row part} {
    lassign $part x1 y1 x2 y2
    lassign $::bus_y($row) bus_y1 bus_y2
    if {$row} {
        rect metal1 $x1 $bus_y1 $x2 $y2
    } else {
        rect metal1 $x1 $y1 $x2 $bus_y2
    }
}

set drains {}
foreach row {0 1} {
    set order [lindex $mirror_rows $row]
    for {set slot 0} {$slot < $mirror_count} {incr slot} {
        set net [lindex $order $slot]
        set x [on_grid [expr {$rows_x + $slot * $slot_pitch}]]
        lassign [place XM${net}_${row}_$slot $mos_model $mos_parameters($row) $x $row_y($row)] \
            cell dx dy width height
        if {abs($width - $slot_pitch) > 1e-6} {
            error "XM${net}_${row}_$slot is $width um wide, not $slot_pitch um"
        }
        lassign [lmap part $mos_shape($row) {shift $part $x $row_y($row)}] diffusion left right gate
        set mos_gate($row,$slot) $gate
        if {$net eq "DUMMY"} {
            # gate, drain and source on VDDI: the gate to the outer contact
            strip_to_bus $row $left
            strip_to_bus $row $right
            lassign $gate gx1 gy1 gx2 gy2
            if {$slot < $first_branch($row)} {
                lassign $left x1 y1 x2 y2
                set x2 [expr {$gx1 + $ring_strip}]
            } else {
                lassign $right x1 y1 x2 y2
                set x1 [expr {$gx2 - $ring_strip}]
            }
            if {$row} {
                rect metal1 $x1 [expr {$y2 - $ring_width}] $x2 $gy2
            } else {
                rect metal1 $x1 $gy1 $x2 [expr {$y1 + $ring_width}]
            }
            continue
        }
        if {$row} {
            set source $left
            set drain $right
        } else {
            set source $right
            set drain $left
        }
        strip_to_bus $row $source
        lassign $drain x1 y1 x2 y2
        set drain_x [mid $x1 $x2]
        set drain_y [mid $y1 $y2]
        via1 $drain_x $drain_y
        vwire metal2 $drain_x $drain_y $m3_y($net) $via_pad
        via2 $drain_x $m3_y($net)
        lappend drains $drain_x
        lappend track_x($net) $drain_x
    }
}

# gate lines over the branches of each row, each with an extension past
# the row's end to a metal1 join right of both rows
lassign [lindex $pullup_shape 2] x1 y1 x2 y2
set join_x [expr {$pullup_x + [mid $x1 $x2]}]
foreach row {0 1} {
    set gx1 [lindex $mos_gate($row,$first_branch($row)) 0]
    set gx2 [lindex $mos_gate($row,$last_branch($row)) 2]
    rect metal1 $gx1 [lindex $gate_line($row) 0] $gx2 [lindex $gate_line($row) 1]
    hwire metal1 $gx2 [expr {$join_x + $route_width / 2.0}] $gate_ext_y($row) $route_width
}
vwire metal1 $join_x [expr {$gate_ext_y(1) - $route_width / 2.0}] \
    [expr {$gate_ext_y(0) + $route_width / 2.0}] $route_width
set gx1 [lindex $mos_gate(1,$first_branch(1)) 0]
set gx2 [lindex $mos_gate(1,$last_branch(1)) 2]
port_label VG metal1 $gx1 [lindex $gate_line(1) 0] $gx2 [lindex $gate_line(1) 1]

# pull-up right of the bottom row: source to the tap, drain on metal2 up to
# the join of the gate lines, gate PWRUP
lassign [place XMPU $mos_model $pullup_parameters $pullup_x $row_y(1)] cell dx dy width height
lassign [lmap part $pullup_shape {shift $part $pullup_x $row_y(1)}] diffusion left right gate
strip_to_bus 1 $left
lassign $right x1 y1 x2 y2
via1 $join_x [mid $y1 $y2]
vwire metal2 $join_x [mid $y1 $y2] $gate_ext_y(1) $via_pad
via1 $join_x $gate_ext_y(1)
rect metal1 {*}$gate
port_label PWRUP metal1 {*}$gate

# drops of VCTAT, VR1 and VPTAT from their metal3 tracks to the channel on
# metal2, through the bottom row clear of every drain stub
set clearance [expr {$via2_pad / 2.0 + $route_space + $via2_pad / 2.0}]
set x [expr {$column_x(VPTAT) + $route_width + $route_space}]
foreach net {VCTAT VR1 VPTAT} {
    set x [on_grid $x]
    while {1} {
        if {$x > $rows_x2 - $slot_pitch} {
            error "no room for the $net drop through the bottom mirror row"
        }
        set blocked 0
        foreach stub $drains {
            if {abs($x - $stub) < $clearance} { set blocked 1 }
        }
        if {!$blocked} break
        set x [expr {$x + $grid}]
    }
    set drop_x($net) $x
    lappend track_x($net) $x
    via2 $x $m3_y($net)
    vwire metal2 $x $channel_y($net) $m3_y($net) $route_width
    via1 $x $channel_y($net)
    hwire metal1 $column_x($net) $x $channel_y($net) $route_width
    via1 $column_x($net) $channel_y($net)
    set x [expr {$x + $route_width + $route_space}]
}

# one metal3 track per branch, labelled
foreach net $track_nets {
    set x1 [expr {[tcl::mathfunc::min {*}$track_x($net)] - $via2_pad / 2.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$track_x($net)] + $via2_pad / 2.0}]
    hwire metal3 $x1 $x2 $m3_y($net) $m3_width
    port_label $net metal3 $x1 [expr {$m3_y($net) - $m3_width / 2.0}] \
        $x2 [expr {$m3_y($net) + $m3_width / 2.0}]
}

# COLUMNS DOWN TO THE RESISTOR ESCAPES AND THE PNP EMITTERS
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

check_ports

# OUTPUT
write_layout

} problem]} {
    puts stderr "bgr_core.tcl: $problem"
    exit 1
}
quit -noprompt
