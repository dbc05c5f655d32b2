if {[catch {

source layout/common.tcl
source layout/bgr_ota_sizes.tcl

# RULES (um)
set diff_space 0.4
set tap_gap 0.5
set tap_to_res 0.6
set res_space 0.48
set res_row_gap 1.3
set block_gap 1.0
set channel_gap 0.4
set well_margin 0.3
set column_gap 0.5
set m1_space 0.14
set m2_space 0.14
set m3_width 0.4
set m3_space 0.3
set m3_length 0.8
set via3_size 0.32
set via3_pad 0.6
set mim_gap 1.2
# The bar that joins the top plates runs this far above the array's metal3,
# so that the metal3 under its landing stays 1.34 um from the MIM (capm.11).
set band_rise 1.6
set band_to_ring 0.6
set bar_width 0.6
set plate_link 2.0
set tab_length 1.0

# PLACEMENT
set search_step 0.05
set max_aspect 2.0

# CIRCUIT
set port_order {VDDI VSS PWRUP IBIAS INP INN OUT}
# drain, gate and source of each kind of device
set pair_kinds {M1 {Y INN TAIL} M2 {X INP TAIL}}
set bias_kinds {MB {IBIAS IBIAS VSS} MT {TAIL IBIAS VSS} M7 {OUT IBIAS VSS}}
set load_kinds {M3 {Y Y VDDI} M4 {X Y VDDI} M6 {OUT X VDDI}}
set pswitch_kinds {SX {X PWRUP VDDI} SY {Y PWRUP VDDI} STAIL {TAIL PWRUP VDDI}
    SOUT {OUT PWRUP VDDI} INVP {PWRUPB PWRUP VDDI}}
set nswitch_kinds {SIBIAS {IBIAS PWRUPB VSS} INVN {PWRUPB PWRUP VSS}}
# Track order from the bottom up. Channel A lies between the load row above
# and the pair row below, channel B between the pair row and the bias row.
# The pair's drains take the lowest tracks of channel A, and in channel B the
# pair's nets lie above the bias row's, sharing only TAIL, so that stubs from
# the two sides of a channel never overlap. A channel holds only the nets
# that reach it; a net in both is joined by a column right of the VSS ring.
set track_order(A) {X Y TAIL IBIAS PWRUPB PWRUP OUT}
set track_order(B) {OUT PWRUP PWRUPB IBIAS TAIL INP INN}

# SIZES
foreach key {pair_model pair_w pair_l pair_row nmos_model bias_w bias_l bias_row
        pmos_model load_w load_l load_row switch_w switch_l
        rz_model rz_w rz_l rz_segments cc_model cc_w cc_l cc_units} {
    if {![info exists bgr_ota($key)]} {
        error "bgr_ota_sizes.tcl gives no $key"
    }
}
foreach key {pair_w pair_l bias_w bias_l load_w load_l switch_w switch_l rz_w rz_l cc_w cc_l} {
    if {![string is double -strict $bgr_ota($key)] || $bgr_ota($key) <= 0} {
        error "$key is '$bgr_ota($key)', not a positive length"
    }
}
foreach key {rz_segments cc_units} {
    if {![string is integer -strict $bgr_ota($key)] || $bgr_ota($key) < 1} {
        error "$key is '$bgr_ota($key)', not a positive whole number"
    }
}
foreach key {pair_model nmos_model pmos_model rz_model cc_model} {
    if {[info commands sky130::$bgr_ota($key)_defaults] eq {}} {
        error "$key names $bgr_ota($key), which the kit has no generator for"
    }
}

# a row of known devices with at least one dummy at each end
proc check_row {key kinds} {
    set row $::bgr_ota($key)
    set known [concat DUMMY [dict keys $kinds]]
    foreach slot $row {
        if {$slot ni $known} {
            error "$key holds an unknown device '$slot' (known: $known)"
        }
    }
    if {[lindex $row 0] ne "DUMMY" || [lindex $row end] ne "DUMMY"} {
        error "$key {$row} has no dummy at each end"
    }
    foreach kind [dict keys $kinds] {
        if {$kind ni $row} {
            error "$key holds no $kind"
        }
    }
}

proc count_of {row kind} {
    return [llength [lsearch -all -exact $row $kind]]
}

proc centroid {row kind} {
    set positions [lsearch -all -exact $row $kind]
    return [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
}

check_row pair_row $pair_kinds
check_row bias_row $bias_kinds
check_row load_row $load_kinds
foreach {key first second} {pair_row M1 M2 load_row M3 M4} {
    set row $bgr_ota($key)
    if {[count_of $row $first] != [count_of $row $second]} {
        error "$key holds [count_of $row $first] $first and [count_of $row $second] $second, not as many of each"
    }
}
set row $bgr_ota(pair_row)
if {abs([centroid $row M1] - [centroid $row M2]) > 1e-9} {
    error "pair_row {$row} is no common centroid: M1 is centred on slot [centroid $row M1], M2 on [centroid $row M2]"
}

# kit limits
set rz_parameters [dict merge [sky130::$bgr_ota(rz_model)_defaults] \
    [list w $bgr_ota(rz_w) l $bgr_ota(rz_l) guard 0]]
set cc_parameters [dict merge [sky130::$bgr_ota(cc_model)_defaults] \
    [list w $bgr_ota(cc_w) l $bgr_ota(cc_l)]]
set limits [list rz_w $rz_parameters w rz_l $rz_parameters l cc_w $cc_parameters w cc_l $cc_parameters l]
foreach {prefix model} {pair pair_model bias nmos_model load pmos_model switch nmos_model switch pmos_model} {
    set defaults [sky130::$bgr_ota($model)_defaults]
    lappend limits ${prefix}_w $defaults w ${prefix}_l $defaults l
}
foreach {key parameters side} $limits {
    set value $bgr_ota($key)
    set low [dict get $parameters ${side}min]
    if {$value < $low - 1e-9} {
        error "$key is $value um, under the kit's $low um"
    }
    if {[dict exists $parameters ${side}max] && $value > [dict get $parameters ${side}max] + 1e-9} {
        error "$key is $value um, over the kit's [dict get $parameters ${side}max] um"
    }
}

# HELPERS
proc via3 {x y} {
    square metal3 $x $y $::via3_pad
    square metal4 $x $y $::via3_pad
    square via3 $x $y $::via3_size
}

# METAL2 BOOK
# Every metal2 shape is booked with its net. Shapes of two nets closer than
# the metal2 spacing stop the script; facing edges of one net closer than
# that are filled between.
set metal2 {}

proc too_close {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx < $::m2_space - 1e-6 && $dy < $::m2_space - 1e-6}]
}

# the gap between two shapes whose edges face each other closer than the
# spacing, or nothing
proc notch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {$dx > 1e-6 && $dx < $::m2_space - 1e-6 && $dy < -1e-6} {
        return [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] \
            [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
    }
    if {$dy > 1e-6 && $dy < $::m2_space - 1e-6 && $dx < -1e-6} {
        return [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] \
            [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
    }
    return {}
}

proc m2_clash {net shapes} {
    foreach shape $shapes {
        foreach booked $::metal2 {
            lassign $booked other taken
            if {$other ne $net && [too_close $shape $taken]} {
                return [list $other $shape $taken]
            }
        }
    }
    return {}
}

proc contains {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    return [expr {$ox1 <= $ix1 + 1e-6 && $oy1 <= $iy1 + 1e-6 && $ox2 >= $ix2 - 1e-6 && $oy2 >= $iy2 - 1e-6}]
}

# books and paints shapes; fills are booked without looking for notches
# of their own
proc m2_book {net shapes {fill 1}} {
    set clash [m2_clash $net $shapes]
    if {$clash ne {}} {
        lassign $clash other shape taken
        error "metal2 of $net at {$shape} comes too close to $other at {$taken}"
    }
    foreach shape $shapes {
        set shape [lmap value $shape {on_grid $value}]
        rect metal2 {*}$shape
        set fills {}
        if {$fill} {
            foreach booked $::metal2 {
                lassign $booked other taken
                if {$other eq $net} {
                    set gap [notch $shape $taken]
                    if {$gap ne {}} {
                        lappend fills $gap
                    }
                }
            }
        }
        lappend ::metal2 [list $net $shape]
        foreach gap $fills {
            set covered 0
            foreach booked $::metal2 {
                lassign $booked other taken
                if {$other eq $net && [contains $taken $gap]} {
                    set covered 1
                }
            }
            if {!$covered} {
                m2_book $net [list $gap] 0
            }
        }
    }
}

# metal2 of a stub from a via1 at x y to a via2 on a track
proc stub_shapes {x y track_y} {
    set half [expr {$::via_pad / 2.0}]
    set pad [expr {$::via2_pad / 2.0}]
    return [list \
        [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]] \
        [list [expr {$x - $half}] [expr {min($y, $track_y)}] [expr {$x + $half}] [expr {max($y, $track_y)}]] \
        [list [expr {$x - $pad}] [expr {$track_y - $pad}] [expr {$x + $pad}] [expr {$track_y + $pad}]]]
}

# A via2 closer than a pad's width to one already on the track is left
# out: the two pads overlap on metal2, and the cuts would break via2.2.
proc track_via {channel net x} {
    set taken [expr {[info exists ::track_x($channel,$net)] ? $::track_x($channel,$net) : {}}]
    lappend ::track_x($channel,$net) $x
    foreach other $taken {
        if {abs($other - $x) < $::via2_pad - 1e-6} {
            return
        }
    }
    via2 $x $::track_y($channel,$net)
}

proc stub {net x y channel} {
    m2_book $net [stub_shapes $x $y $::track_y($channel,$net)]
    via1 $x $y
    track_via $channel $net $x
}

# a metal2 column between two tracks
proc column_shapes {x y1 y2} {
    set pad [expr {$::via2_pad / 2.0}]
    return [list [list [expr {$x - $pad}] [expr {min($y1, $y2) - $pad}] \
        [expr {$x + $pad}] [expr {max($y1, $y2) + $pad}]]]
}

# first x from x0 to the right where a column clears every booked shape
proc free_column {net x0 y1 y2} {
    set x [on_grid $x0]
    while {[m2_clash $net [column_shapes $x $y1 $y2]] ne {}} {
        set x [on_grid [expr {$x + $::search_step}]]
        if {$x > $x0 + 100.0} {
            error "no free metal2 column for $net right of $x0 um"
        }
    }
    return $x
}

# START
open_layout bgr_ota

# DEVICES
# The load row (with the pfet switches) has its gates at the bottom and its
# VDDI tap above, the pair row its gates at the bottom and the top of the
# VSS ring above, the bias row (with the nfet switches) its gates at the top
# and the bottom of the ring below.
set row_gate(load) bottom
set row_gate(pair) bottom
set row_gate(bias) top
set row_kinds(load) [dict merge $load_kinds $pswitch_kinds]
set row_kinds(pair) $pair_kinds
set row_kinds(bias) [dict merge $bias_kinds $nswitch_kinds]
set row_slots(load) [concat $bgr_ota(load_row) [dict keys $pswitch_kinds]]
set row_slots(pair) $bgr_ota(pair_row)
set row_slots(bias) [concat $bgr_ota(bias_row) [dict keys $nswitch_kinds]]
set row_switches(load) [dict keys $pswitch_kinds]
set row_switches(pair) {}
set row_switches(bias) [dict keys $nswitch_kinds]
set row_route(load) {drain A gate A source A}
set row_route(pair) {drain A gate B source B}
set row_route(bias) {drain B gate B source B}
set row_supply(load) VDDI
set row_supply(pair) VSS
set row_supply(bias) VSS
set row_diffusion(load) pdiff
set row_diffusion(pair) ndiff
set row_diffusion(bias) ndiff
set row_device(load,main) [list $bgr_ota(pmos_model) $bgr_ota(load_w) $bgr_ota(load_l)]
set row_device(load,switch) [list $bgr_ota(pmos_model) $bgr_ota(switch_w) $bgr_ota(switch_l)]
set row_device(pair,main) [list $bgr_ota(pair_model) $bgr_ota(pair_w) $bgr_ota(pair_l)]
set row_device(bias,main) [list $bgr_ota(nmos_model) $bgr_ota(bias_w) $bgr_ota(bias_l)]
set row_device(bias,switch) [list $bgr_ota(nmos_model) $bgr_ota(switch_w) $bgr_ota(switch_l)]

# a device equal to one measured already is not drawn again, because Magic
# refuses an exact copy on top of a cell
foreach key [array names row_device] {
    lassign [split $key ,] row kind
    lassign $row_device($key) model w l
    set parameters [mos_parameters $model $w $l $row_gate($row)]
    if {![info exists measured($model,$parameters)]} {
        lassign [measure $model $parameters] cell dx dy width height
        set measured($model,$parameters) [list $width $height \
            [mos_geometry $cell $dx $dy $row_gate($row)]]
    }
    lassign $measured($model,$parameters) width height geometry
    if {[lindex $geometry 0] ne $row_diffusion($row)} {
        error "$model draws [lindex $geometry 0], but the $row row needs $row_diffusion($row)"
    }
    set device($key) [list $model $parameters $width $height [lrange $geometry 1 end]]
}

proc slot_device {row kind} {
    if {$kind in $::row_switches($row)} {
        return $::device($row,switch)
    }
    return $::device($row,main)
}

# kind and lower left x of every slot, with the diffusions diff_space apart
# and the first starting at x0, and the right end of the last diffusion
proc row_slots_at {row x0} {
    set slots {}
    set x $x0
    foreach kind $::row_slots($row) {
        lassign [slot_device $row $kind] - - - - geometry
        lassign [lindex $geometry 0] dx1 - dx2 -
        lappend slots [list $kind [expr {$x - $dx1}]]
        set last [expr {$x + $dx2 - $dx1}]
        set x [expr {$last + $::diff_space}]
    }
    return [list $slots $last]
}

foreach row {load pair bias} {
    set row_height($row) 0
    foreach kind [lsort -unique $row_slots($row)] {
        set row_height($row) [expr {max($row_height($row), [lindex [slot_device $row $kind] 3])}]
    }
}

# CHANNELS
# X also reaches channel A from the resistor
set used(A) {X}
set used(B) {}
foreach row {load pair bias} {
    foreach kind [lsort -unique $row_slots($row)] {
        if {$kind eq "DUMMY"} continue
        foreach terminal {drain gate source} net [dict get $row_kinds($row) $kind] {
            if {$net ne $row_supply($row)} {
                lappend used([dict get $row_route($row) $terminal]) $net
            }
        }
    }
}
foreach channel {A B} {
    foreach net [lsort -unique $used($channel)] {
        if {$net ni $track_order($channel)} {
            error "$net reaches channel $channel, which has no track for it"
        }
    }
    set channel_nets($channel) [lmap net $track_order($channel) {
        expr {$net in $used($channel) ? $net : [continue]}
    }]
}
if {"OUT" ni $channel_nets(A)} {
    error "no device of the load row drives OUT"
}
set column_nets [lmap net $channel_nets(B) {
    expr {$net ne "OUT" && $net in $channel_nets(A) ? $net : [continue]}
}]

# resistor bars and MIM units
lassign [measure $bgr_ota(rz_model) $rz_parameters] res_cell res_dx res_dy res_width res_height
set res_pitch [expr {$bgr_ota(rz_w) + $res_space}]
set res_head(top) [shift [layer_bbox $res_cell metal1 \
    [list -10 [expr {-$res_dy + $res_height / 2.0}] 10 [expr {-$res_dy + $res_height}]]] $res_dx $res_dy]
set res_head(bottom) [shift [layer_bbox $res_cell metal1 \
    [list -10 [expr {-$res_dy}] 10 [expr {-$res_dy + $res_height / 2.0}]]] $res_dx $res_dy]
foreach side {top bottom} {
    lassign $res_head($side) x1 y1 x2 y2
    if {$x1 >= $x2} {
        error "the $bgr_ota(rz_model) bar has no metal1 head at its $side"
    }
}

lassign [measure $bgr_ota(cc_model) $cc_parameters] cc_cell cc_dx cc_dy cc_width cc_height
set cc_bottom [shift [layer_bbox $cc_cell metal3] $cc_dx $cc_dy]
set cc_top [shift [layer_bbox $cc_cell metal4 [layer_bbox $cc_cell mimcap]] $cc_dx $cc_dy]
if {[lindex $cc_top 0] >= [lindex $cc_top 2]} {
    error "the $bgr_ota(cc_model) unit has no metal4 over its MIM"
}
if {[lindex $cc_bottom 0] > 1e-6 || [lindex $cc_bottom 1] > 1e-6} {
    error "the $bgr_ota(cc_model) unit has layers outside its bottom plate"
}

# HEIGHTS
# the tracks of one channel above y, one per net; returns the channel's top
proc channel_tracks {channel y} {
    set y [expr {$y + $::channel_gap + $::m3_width / 2.0}]
    foreach net $::channel_nets($channel) {
        set ::track_y($channel,$net) $y
        set y [expr {$y + $::m3_width + $::m3_space}]
    }
    return [expr {$y - $::m3_space - $::m3_width / 2.0 + $::channel_gap}]
}

# from the bottom of the VSS ring, which is placed later
set row_edge(bias) [expr {$ring_width + $tap_gap + $row_height(bias)}]
set row_edge(pair) [channel_tracks B $row_edge(bias)]
set ring_height [expr {$row_edge(pair) + $row_height(pair) + $tap_gap + $ring_width}]

# as many rows of resistor bars as the ring holds, in a meander that turns
# down at the right end of a row of an odd number of bars
set room [expr {$ring_height - 2 * ($ring_width + $tap_to_res) + $res_row_gap}]
set res_rows [expr {max(1, min($bgr_ota(rz_segments), int(floor($room / ($res_height + $res_row_gap) + 1e-6))))}]
set res_columns [expr {($bgr_ota(rz_segments) + $res_rows - 1) / $res_rows}]
if {$res_rows > 1 && $res_columns % 2 == 0} {
    incr res_columns
}
set res_rows [expr {($bgr_ota(rz_segments) + $res_columns - 1) / $res_columns}]
set res_block [expr {$res_rows * ($res_height + $res_row_gap) - $res_row_gap}]
set ring_height [expr {max($ring_height, $res_block + 2 * ($ring_width + $tap_to_res))}]
set row_edge(load) [channel_tracks A $ring_height]
set bus_y1 [expr {$row_edge(load) + $row_height(load) + $tap_gap}]
set bus_y2 [expr {$bus_y1 + $ring_width}]
set well_y2 [expr {$bus_y2 + $well_margin}]
set block_height [expr {$well_y2 + $band_to_ring + $band_rise}]

# WIDTHS
set res_x [expr {$ring_width + $tap_to_res}]
set rows_x [expr {$res_x + ($res_columns - 1) * $res_pitch + $res_width + $block_gap}]
lassign [slot_device load [lindex $row_slots(load) 0]] - - - - geometry
set load_x [expr {$well_margin + [lindex $geometry 0 0]}]
lassign [lindex [row_slots_at load $load_x] 0 end] kind x
set well_x2 [expr {$x + [lindex [slot_device load $kind] 2] + $well_margin}]
lassign [row_slots_at bias $rows_x] - bias_x2
lassign [row_slots_at pair $rows_x] - pair_x2
set block_width [expr {max($well_x2, max($bias_x2, $pair_x2) + $tap_gap + $ring_width) + $column_gap}]

# MIM ARRAY SHAPE
# the column count that gives the smallest cell whose longer side is at most
# max_aspect times the shorter, else the squarest cell
set best {}
for {set columns 1} {$columns <= $bgr_ota(cc_units)} {incr columns} {
    set rows [expr {($bgr_ota(cc_units) + $columns - 1) / $columns}]
    set width [expr {max($block_width, $columns * ($cc_width + $mim_gap) + $tab_length)}]
    set height [expr {$block_height + $rows * ($cc_height + $mim_gap) - $mim_gap}]
    set aspect [expr {max($width / $height, $height / $width)}]
    set score [list [expr {$aspect > $max_aspect ? $aspect : 0}] [expr {$width * $height}]]
    if {$best eq {} || [lindex $score 0] < [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
        set best [list {*}$score $columns $rows]
    }
}
lassign $best - - cc_columns cc_rows
set array_height [expr {$cc_rows * ($cc_height + $mim_gap) - $mim_gap}]
set band_y [on_grid [expr {$array_height + $band_rise}]]
set ring_y1 [on_grid [expr {$band_y + $band_to_ring}]]
foreach key [array names track_y] {
    set track_y($key) [expr {$track_y($key) + $ring_y1}]
}
foreach row {load pair bias} {
    set row_edge($row) [expr {$row_edge($row) + $ring_y1}]
}
set ring_y2 [expr {$ring_y1 + $ring_height}]
set bus_y1 [expr {$bus_y1 + $ring_y1}]
set bus_y2 [expr {$bus_y2 + $ring_y1}]
set well_y2 [expr {$well_y2 + $ring_y1}]
set bus(load) [list $bus_y1 $bus_y2]
set bus(pair) [list [expr {$ring_y2 - $ring_width}] $ring_y2]
set bus(bias) [list $ring_y1 [expr {$ring_y1 + $ring_width}]]

# ROWS
# a contact column run on metal1 into its row's bus
proc strip_to_bus {row part} {
    lassign $part x1 y1 x2 y2
    lassign $::bus($row) bus_y1 bus_y2
    if {$bus_y1 > $y2} {
        rect metal1 $x1 $y1 $x2 $bus_y2
    } else {
        rect metal1 $x1 $bus_y1 $x2 $y2
    }
}

# gate, drain and source of a dummy tied together and to the bus
proc tie_dummy {row left right gate} {
    lassign $gate gx1 gy1 gx2 gy2
    foreach part [list $left $right] {
        lassign $part x1 y1 x2 y2
        rect metal1 $x1 [expr {min($y1, $gy1)}] $x2 [expr {max($y2, $gy2)}]
        strip_to_bus $row $part
    }
    rect metal1 [lindex $left 0] $gy1 [lindex $right 2] $gy2
}

# The stubs of a row placed from x0: net, channel, via1 position and a
# metal1 extension of the gate contact, if any. Where a short gate puts its
# contact within a stub's reach of the contact column that runs to the same
# channel, the gate is extended under the other contact column and taken up
# there, a metal1 space clear of the diffusion.
proc row_stubs {row x0} {
    set stubs {}
    set reach [expr {$::via_pad + $::m2_space}]
    set half [expr {$::via_pad / 2.0}]
    foreach slot [lindex [row_slots_at $row $x0] 0] {
        lassign $slot kind x
        if {$kind eq "DUMMY"} continue
        lassign [slot_device $row $kind] - - - height geometry
        set x [on_grid $x]
        set y [on_grid [row_y $row $height]]
        lassign [lmap part $geometry {shift $part $x $y}] diffusion left right gate
        lassign [dict get $::row_kinds($row) $kind] drain gate_net source
        set gate_channel [dict get $::row_route($row) gate]
        lassign [center $gate] gate_x gate_y
        set extension {}
        foreach {terminal net part other} [list drain $drain $right $left source $source $left $right] {
            if {$net eq $::row_supply($row)} continue
            set channel [dict get $::row_route($row) $terminal]
            lassign [center $part] px py
            lappend stubs [list $net $channel $px $py {}]
            if {$channel eq $gate_channel && abs($px - $gate_x) < $reach} {
                lassign $gate gx1 gy1 gx2 gy2
                lassign $diffusion - dy1 - dy2
                set gate_x [lindex [center $other] 0]
                if {$::row_gate($row) eq "top"} {
                    set gate_y [expr {$dy2 + $::m1_space + $half}]
                } else {
                    set gate_y [expr {$dy1 - $::m1_space - $half}]
                }
                set extension [list [expr {min($gx1, $gate_x - $half)}] [expr {min($gy1, $gate_y - $half)}] \
                    [expr {max($gx2, $gate_x + $half)}] [expr {max($gy2, $gate_y + $half)}]]
            }
        }
        lappend stubs [list $gate_net $gate_channel $gate_x $gate_y $extension]
    }
    return $stubs
}

# y of a device's lower left corner, its channel side on the row's edge
proc row_y {row height} {
    if {$::row_gate($row) eq "top"} {
        return [expr {$::row_edge($row) - $height}]
    }
    return $::row_edge($row)
}

proc draw_row {row x0} {
    foreach slot [lindex [row_slots_at $row $x0] 0] {
        lassign $slot kind x
        lassign [slot_device $row $kind] model parameters - height geometry
        set x [on_grid $x]
        set y [on_grid [row_y $row $height]]
        set name XM${kind}_$row[incr ::slot_index]
        place $name $model $parameters $x $y
        lassign [lmap part $geometry {shift $part $x $y}] - left right gate
        if {$kind eq "DUMMY"} {
            tie_dummy $row $left $right $gate
            continue
        }
        if {[lindex [dict get $::row_kinds($row) $kind] 2] eq $::row_supply($row)} {
            strip_to_bus $row $left
        }
    }
    foreach stub [row_stubs $row $x0] {
        lassign $stub net channel x y extension
        if {$extension ne {}} {
            rect metal1 {*}$extension
        }
        stub $net $x $y $channel
    }
}
set slot_index 0

# LOAD ROW, VDDI TAP AND N-WELL
draw_row load $load_x
tap_strip $well_margin $bus_y1 [expr {$well_x2 - $well_margin}] $bus_y2 nsubdiff nsc
rect nwell 0 $row_edge(load) $well_x2 $well_y2
port_label VDDI metal1 $well_margin $bus_y1 [expr {$well_x2 - $well_margin}] $bus_y2

# RESISTOR
# X enters the top of the first bar, at the top left
set res_y0 [expr {$ring_y1 + $ring_width + $tap_to_res}]
for {set index 0} {$index < $bgr_ota(rz_segments)} {incr index} {
    set row [expr {$index / $res_columns}]
    set column [expr {$index % $res_columns}]
    if {$row % 2} {
        set column [expr {$res_columns - 1 - $column}]
    }
    set x [on_grid [expr {$res_x + $column * $res_pitch}]]
    set y [on_grid [expr {$res_y0 + ($res_rows - 1 - $row) * ($res_height + $res_row_gap)}]]
    place XRZ$index $bgr_ota(rz_model) $rz_parameters $x $y
    foreach side {top bottom} {
        set head($index,$side) [shift $res_head($side) $x $y]
    }
    if {$index == 0} {
        set exit bottom
        continue
    }
    set previous [expr {$index - 1}]
    if {$previous / $res_columns == $row} {
        lassign $head($previous,$exit) x1 y1 x2 y2
        lassign $head($index,$exit) x3 - x4 -
        rect metal1 [expr {min($x1, $x3)}] $y1 [expr {max($x2, $x4)}] $y2
        set exit [expr {$exit eq "top" ? "bottom" : "top"}]
    } else {
        lassign $head($previous,bottom) x1 - x2 y2
        lassign $head($index,top) - y1
        rect metal1 $x1 $y1 $x2 $y2
        set exit bottom
    }
}
set last [expr {$bgr_ota(rz_segments) - 1}]
lassign [center $head(0,top)] x y
stub X $x $y A
lassign [center $head($last,$exit)] cz_x cz_y
m2_book CZ [stub_shapes $cz_x $cz_y $band_y]
via1 $cz_x $cz_y
via2 $cz_x $band_y
via3 $cz_x $band_y

# PAIR ROW
# centred over the bias row's mirror, then moved as little as clears the
# load row's stubs in channel A
lassign [row_slots_at bias $rows_x] slots
set count [llength $bgr_ota(bias_row)]
lassign [lindex $slots 0] - mirror_x1
lassign [lindex $slots [expr {$count - 1}]] kind mirror_x2
set mirror_x2 [expr {$mirror_x2 + [lindex [slot_device bias $kind] 2]}]
lassign [row_slots_at pair 0] - pair_span
set pair_x0 [expr {max($rows_x, [mid $mirror_x1 $mirror_x2] - $pair_span / 2.0)}]
set pair_x {}
for {set step 0} {$step * $search_step < 20.0 && $pair_x eq {}} {incr step} {
    foreach sign {1 -1} {
        set x [on_grid [expr {$pair_x0 + $sign * $step * $search_step}]]
        if {$x < $rows_x} continue
        set clear 1
        foreach stub [row_stubs pair $x] {
            lassign $stub net channel px py -
            if {[m2_clash $net [stub_shapes $px $py $track_y($channel,$net)]] ne {}} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set pair_x $x
            break
        }
    }
}
if {$pair_x eq {}} {
    error "no place for the pair row whose stubs clear the load row's"
}
draw_row pair $pair_x
lassign [row_slots_at pair $pair_x] - pair_x2

# BIAS ROW AND VSS RING
draw_row bias $rows_x
set ring_x2 [expr {max($bias_x2, $pair_x2) + $tap_gap + $ring_width}]
tap_ring 0 $ring_y1 $ring_x2 $ring_y2
port_label VSS metal1 0 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]

# COLUMNS RIGHT OF THE RING
set x [expr {$ring_x2 + $column_gap + $via2_pad / 2.0}]
foreach net $column_nets {
    set x [free_column $net $x $track_y(B,$net) $track_y(A,$net)]
    m2_book $net [column_shapes $x $track_y(B,$net) $track_y(A,$net)]
    track_via B $net $x
    track_via A $net $x
    set x [expr {$x + $via2_pad + $m2_space}]
}
set columns_x2 $x

# MIM ARRAY
# Units fill the rows from the top. Bottom plates are joined on metal3
# across the gaps, top plates on metal4 down each column and by the bar above.
set array_x $ring_width
set unit_pitch_x [expr {$cc_width + $mim_gap}]
set unit_pitch_y [expr {$cc_height + $mim_gap}]
for {set index 0} {$index < $bgr_ota(cc_units)} {incr index} {
    set column [expr {$index % $cc_columns}]
    set row [expr {$index / $cc_columns}]
    set x [on_grid [expr {$array_x + $column * $unit_pitch_x}]]
    set y [on_grid [expr {$array_height - $cc_height - $row * $unit_pitch_y}]]
    place XCC$index $bgr_ota(cc_model) $cc_parameters $x $y
    set unit($column,$row) [list $x $y]
}
set array_x2 [expr {$array_x + $cc_columns * $unit_pitch_x - $mim_gap}]
set bar_x {}
foreach key [array names unit] {
    lassign [split $key ,] column row
    lassign $unit($key) x y
    lassign [shift $cc_bottom $x $y] bx1 by1 bx2 by2
    lassign [shift $cc_top $x $y] tx1 ty1 tx2 ty2
    set link_x [mid $tx1 $tx2]
    if {[info exists unit([expr {$column + 1}],$row)]} {
        rect metal3 $bx2 $by1 [expr {$bx2 + $mim_gap}] $by2
    }
    set below $column,[expr {$row + 1}]
    if {[info exists unit($below)]} {
        rect metal3 $bx1 [expr {$by1 - $mim_gap}] $bx2 $by1
        lassign [shift $cc_top {*}$unit($below)] - - - top_below
        vwire metal4 $link_x $top_below $ty1 $plate_link
    }
    if {$row == 0} {
        vwire metal4 $link_x $ty2 [expr {$band_y + $bar_width / 2.0}] $plate_link
        lappend bar_x [expr {$link_x - $plate_link / 2.0}] [expr {$link_x + $plate_link / 2.0}]
    }
}
set bar_x1 [expr {min($cz_x - $via3_pad / 2.0, [tcl::mathfunc::min {*}$bar_x])}]
set bar_x2 [tcl::mathfunc::max {*}$bar_x]
hwire metal4 $bar_x1 $bar_x2 $band_y $bar_width

# OUT
# A column right of everything runs down to the band, and along it to a
# metal3 tab on the top right unit's bottom plate, clear of the bar.
set tab_x [expr {$array_x2 + $tab_length / 2.0}]
set tab_y [expr {$array_height - $tab_length / 2.0}]
set out_x [expr {max($columns_x2 + $column_gap, $well_x2 + $column_gap + $via2_pad / 2.0, $tab_x)}]
set out_x [free_column OUT $out_x $band_y $track_y(A,OUT)]
rect metal3 [expr {$array_x2 - $tab_length}] [expr {$array_height - $tab_length}] \
    [expr {$tab_x + $tab_length / 2.0}] $array_height
m2_book OUT [column_shapes $out_x $band_y $track_y(A,OUT)]
m2_book OUT [list [list [expr {$tab_x - $via2_pad / 2.0}] [expr {$band_y - $via2_pad / 2.0}] \
    [expr {$out_x + $via2_pad / 2.0}] [expr {$band_y + $via2_pad / 2.0}]]]
m2_book OUT [column_shapes $tab_x $tab_y $band_y]
via2 $tab_x $tab_y
foreach channel {A B} {
    if {"OUT" in $channel_nets($channel)} {
        track_via $channel OUT $out_x
    }
}

# TRACKS
foreach key [lsort [array names track_x]] {
    lassign [split $key ,] channel net
    set x1 [expr {[tcl::mathfunc::min {*}$track_x($key)] - $via2_pad / 2.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$track_x($key)] + $via2_pad / 2.0}]
    set short [expr {max(0.0, $m3_length - ($x2 - $x1)) / 2.0}]
    set x1 [on_grid [expr {$x1 - $short}]]
    set x2 [on_grid [expr {$x2 + $short}]]
    set y $track_y($key)
    hwire metal3 $x1 $x2 $y $m3_width
    set track($channel,$net) [list $x1 [expr {$y - $m3_width / 2.0}] $x2 [expr {$y + $m3_width / 2.0}]]
}

# each port on one of its tracks, OUT on channel A's
foreach net $port_order {
    if {$net in {VDDI VSS}} continue
    foreach channel [expr {$net eq "OUT" ? {A B} : {B A}}] {
        if {[info exists track($channel,$net)] && ![info exists labelled($net)]} {
            port_label $net metal3 {*}$track($channel,$net)
        }
    }
}

check_ports

# OUTPUT
write_layout

} problem]} {
    puts stderr "bgr_ota.tcl: $problem"
    exit 1
}
quit -noprompt
