if {[catch {

source layout/common.tcl
source layout/bgr_sizes.tcl

# RULES (um)
set spacing(metal1) 0.14
set spacing(metal2) 0.14
set spacing(metal3) 0.3
set m3_width 0.4
set m3_length 0.8
set nwell_space 1.27
set diff_space 0.4
set block_gap 1.4
set well_margin 0.3
set tap_gap 0.5
set bar_gap 0.5
set channel_gap 0.4
set column_gap 0.5
set column_width 0.4
set column_space 0.3
set overlap 0.5
set search_step 0.05

# what occupies a metal layer, contacts included
set occupancy(metal1) metal1,rmetal1,mcon,via1
set occupancy(metal2) metal2,rmetal2,via1,via2
set occupancy(metal3) metal3,rmetal3,via2,via3,mimcap

# CIRCUIT
set port_order {VDD VSS PWRUP VDDI VG OTAOUT VCTAT VR1 VPTAT ITA ITB}
set subcell_ports(bgr_core) {VDDI VSS PWRUP VG VCTAT VR1 VPTAT ITA ITB IBIAS}
set subcell_ports(bgr_ota) {VDDI VSS PWRUP IBIAS INP INN OUT}
# the OTA's ports on the nets of this cell
set ota_net {VDDI VDDI VSS VSS PWRUP PWRUP IBIAS IBIAS INP VR1 INN VCTAT OUT OTAOUT}
# The columns between the two cells, from left to right. PWRUP comes first
# and VSS last, so that the core's PWRUP and the OTA's VSS, which may share
# a height on metal1, never run past each other's column.
set column_nets {PWRUP IBIAS VCTAT VR1 VDDI VSS}
set core_side {VDDI PWRUP VCTAT VR1 IBIAS}
set ota_side {VSS VDDI PWRUP IBIAS INP INN}
# tracks of the device strip from the bottom up, VG lowest so that the
# column up from the core's gate line crosses no other track
set track_order {VG VSS SUB PWRUPB IBIAS PWRUP}

# SIZES
foreach key {pmos_model nmos_model header_w header_l header_fingers switch_w switch_l
        weak_w weak_l weak_count copy_w copy_l pull_w pull_l} {
    if {![info exists bgr($key)]} {
        error "bgr_sizes.tcl gives no $key"
    }
}
foreach key {header_w header_l switch_w switch_l weak_w weak_l copy_w copy_l pull_w pull_l} {
    if {![string is double -strict $bgr($key)] || $bgr($key) <= 0} {
        error "$key is '$bgr($key)', not a positive length"
    }
}
foreach key {header_fingers weak_count} {
    if {![string is integer -strict $bgr($key)] || $bgr($key) < 1} {
        error "$key is '$bgr($key)', not a positive whole number"
    }
}
foreach key {pmos_model nmos_model} {
    if {[info commands sky130::$bgr($key)_defaults] eq {}} {
        error "$key names $bgr($key), which the kit has no generator for"
    }
}
foreach {prefix model} {header pmos_model switch pmos_model switch nmos_model
        weak pmos_model copy nmos_model pull nmos_model} {
    set defaults [sky130::$bgr($model)_defaults]
    foreach side {w l} {
        set value $bgr(${prefix}_$side)
        set low [dict get $defaults ${side}min]
        if {$value < $low - 1e-9} {
            error "${prefix}_$side is $value um, under the kit's $low um"
        }
        if {[dict exists $defaults ${side}max] && $value > [dict get $defaults ${side}max] + 1e-9} {
            error "${prefix}_$side is $value um, over the kit's [dict get $defaults ${side}max] um"
        }
    }
}

# DEVICES OF THE STRIP
# Blocks from left to right, each with its supply, well and tap. Every
# device has its source on the left and its drain on the right.
set blocks {weak header switch}
set block_supply(weak) VDDI
set block_supply(header) VDD
set block_supply(switch) VSS
set block_well(weak) 1
set block_well(header) 1
set block_well(switch) 0
set block_tap(weak) {nsubdiff nsc}
set block_tap(header) {nsubdiff nsc}
set block_tap(switch) {psubdiff psc}
set block_diffusion(weak) pdiff
set block_diffusion(header) pdiff
set block_diffusion(switch) ndiff

# block, name, model, w, l, drain, gate, source
set devices {}
for {set index 1} {$index <= $bgr(weak_count)} {incr index} {
    set source [expr {$index == 1 ? "VDDI" : "SW_[expr {$index - 1}]"}]
    set drain [expr {$index == $bgr(weak_count) ? "SUB" : "SW_$index"}]
    lappend devices [list weak MW_$index $bgr(pmos_model) $bgr(weak_w) $bgr(weak_l) $drain VSS $source]
}
lappend devices [list header MIP $bgr(pmos_model) $bgr(switch_w) $bgr(switch_l) PWRUPB PWRUP VDD]
for {set index 1} {$index <= $bgr(header_fingers)} {incr index} {
    lappend devices [list header MH_$index $bgr(pmos_model) $bgr(header_w) $bgr(header_l) VDDI PWRUPB VDD]
}
foreach {name drain gate} {MIN PWRUPB PWRUP MNV VDDI PWRUPB MNG VG PWRUPB} {
    lappend devices [list switch $name $bgr(nmos_model) $bgr(switch_w) $bgr(switch_l) $drain $gate VSS]
}
lappend devices [list switch MSU $bgr(nmos_model) $bgr(pull_w) $bgr(pull_l) VG SUB VSS]
lappend devices [list switch MS $bgr(nmos_model) $bgr(copy_w) $bgr(copy_l) SUB IBIAS VSS]

# HELPERS
proc box_of {x1 y1 x2 y2} {
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# METAL BOOK
# Every metal shape drawn here is booked with its net, and shapes of two
# nets closer than the layer's spacing stop the script.
foreach layer {metal1 metal2 metal3} {
    set booked($layer) {}
}

proc too_close {a b space} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx < $space - 1e-6 && $dy < $space - 1e-6}]
}

proc book {layer net shape} {
    set shape [lmap value [box_of {*}$shape] {on_grid $value}]
    foreach entry $::booked($layer) {
        lassign $entry other taken
        if {$other ne $net && [too_close $shape $taken $::spacing($layer)]} {
            error "$layer of $net at {$shape} comes too close to $other at {$taken}"
        }
    }
    rect $layer {*}$shape
    lappend ::booked($layer) [list $net $shape]
}

proc pad_at {x y size} {
    set half [expr {$size / 2.0}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc link1 {net x y} {
    book metal1 $net [pad_at $x $y $::via_pad]
    book metal2 $net [pad_at $x $y $::via_pad]
    square via1 $x $y $::via_size
}

proc link2 {net x y} {
    book metal2 $net [pad_at $x $y $::via2_pad]
    book metal3 $net [pad_at $x $y $::via2_pad]
    square via2 $x $y $::via2_size
}

proc vstrap {layer net x y1 y2 width} {
    book $layer $net [list [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2]
}

proc hstrap {layer net x1 x2 y width} {
    book $layer $net [list $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]]
}

# SUBCELLS
# Each subcell is read from build/layout with the shapes of its port labels,
# and flattened into a scratch copy, never saved, that shows the shapes of
# its devices too when the way out of a port is checked.
proc read_subcell {cell} {
    if {![file exists build/layout/$cell.mag]} {
        error "build/layout/$cell.mag is missing (make layout draws it)"
    }
    load $cell -silent
    select top cell
    set ::cell_box($cell) [to_um [box values]]
    foreach net $::subcell_ports($cell) {
        select top cell
        findlabel $net
        set area [to_um [box values]]
        select clear
        select area labels
        set found {}
        foreach entry [lindex [what -list] 1] {
            lassign $entry text layer owner
            if {$text eq $net && $owner eq {}} {
                set found $layer
            }
        }
        select clear
        if {$found eq {}} {
            load $::top_cell -silent
            error "$cell has no label $net"
        }
        set ::label($cell,$net) [list $found {*}$area]
    }
    flatten -nolabels ${cell}_flat
    load $::top_cell -silent
}

# a port's layer and shape, and a subcell's box, in this cell's coordinates
proc port_shape {instance net} {
    lassign $::offset($instance) dx dy
    lassign $::label($::instance_cell($instance),$net) layer x1 y1 x2 y2
    return [list $layer {*}[shift [list $x1 $y1 $x2 $y2] $dx $dy]]
}

proc cell_bbox {instance} {
    lassign $::offset($instance) dx dy
    return [shift $::cell_box($::instance_cell($instance)) $dx $dy]
}

# whether an area, in this cell's coordinates, holds nothing of a layer in
# the flat copy of a subcell
proc clear_in {instance layer area} {
    lassign [box_of {*}$area] x1 y1 x2 y2
    if {$x2 - $x1 < $::grid / 2.0 || $y2 - $y1 < $::grid / 2.0} {
        return 1
    }
    lassign $::offset($instance) dx dy
    set local [shift [list $x1 $y1 $x2 $y2] [expr {-$dx}] [expr {-$dy}]]
    lassign [layer_bbox $::instance_cell($instance)_flat $::occupancy($layer) $local] fx1 - fx2 -
    return [expr {$fx1 == $fx2}]
}

# A port leaves its subcell sideways on its own layer, in the band of its
# label. Where that band is blocked, a metal1 port is taken up to metal2 at
# the end of its label. Returns the layer, the band, the cell's edge and
# where the run drawn here starts.
proc side_escape {instance net side} {
    lassign [port_shape $instance $net] layer x1 y1 x2 y2
    lassign [cell_bbox $instance] cx1 - cx2 -
    set space [expr {$::spacing($layer) - $::grid}]
    if {$side eq "right"} {
        set edge $cx2
        set area [list [expr {$x2 + $::grid}] [expr {$y1 - $space}] $edge [expr {$y2 + $space}]]
        set start [expr {max($x1, $x2 - $::overlap)}]
    } else {
        set edge $cx1
        set area [list $edge [expr {$y1 - $space}] [expr {$x1 - $::grid}] [expr {$y2 + $space}]]
        set start [expr {min($x2, $x1 + $::overlap)}]
    }
    if {[clear_in $instance $layer $area]} {
        book $layer $::top_net($instance,$net) [list $start $y1 $edge $y2]
        return [list $layer $y1 $y2 $edge $start]
    }
    set half [expr {$::via_pad / 2.0}]
    if {$layer ne "metal1" || $y2 - $y1 < $::via_pad - 1e-6} {
        error "$net of $::instance_cell($instance) cannot leave on the $side: $layer is in the way"
    }
    set yc [on_grid [mid $y1 $y2]]
    set xv [on_grid [expr {$side eq "right" ? $x2 - $half : $x1 + $half}]]
    set space [expr {$::spacing(metal2) - $::grid}]
    set area [list [expr {$xv - ($half + $space) * ($side eq "right" ? 1 : -1)}] \
        [expr {$yc - $half - $space}] $edge [expr {$yc + $half + $space}]]
    if {![clear_in $instance metal2 $area]} {
        error "$net of $::instance_cell($instance) cannot leave on the $side on metal1 or metal2"
    }
    link1 $::top_net($instance,$net) $xv $yc
    hstrap metal2 $::top_net($instance,$net) $xv $edge $yc $::via_pad
    return [list metal2 [expr {$yc - $half}] [expr {$yc + $half}] $edge $xv]
}

# the first x from the right end of a metal1 port where a via1 and a metal2
# column clear the subcell up to its top
proc up_escape {instance net} {
    lassign [port_shape $instance $net] layer x1 y1 x2 y2
    lassign [cell_bbox $instance] - - - cy2
    set half [expr {$::via_pad / 2.0}]
    if {$layer ne "metal1" || $y2 - $y1 < $::via_pad - 1e-6} {
        error "$net of $::instance_cell($instance) is no metal1 shape that holds a via"
    }
    set yc [on_grid [mid $y1 $y2]]
    set reach [expr {$half + $::spacing(metal2) - $::grid}]
    for {set x [on_grid [expr {$x2 - $half}]]} {$x - $half >= $x1 - 1e-6} {set x [on_grid [expr {$x - $::search_step}]]} {
        if {[clear_in $instance metal2 [list [expr {$x - $reach}] [expr {$yc - $reach}] \
                [expr {$x + $reach}] $cy2]]} {
            return [list $x $yc]
        }
    }
    error "no metal2 column leaves $net of $::instance_cell($instance) upwards"
}

# START
open_layout bgr
addpath build/layout
foreach cell {bgr_core bgr_ota} {
    read_subcell $cell
}
set instance_cell(XCORE) bgr_core
set instance_cell(XOTA) bgr_ota
foreach net $subcell_ports(bgr_core) {
    set top_net(XCORE,$net) $net
}
foreach {net net_here} $ota_net {
    set top_net(XOTA,$net) $net_here
}

# FLOORPLAN
# The core is placed at the origin and the OTA right of the columns that
# join the two. The device strip lies above the core, under the OTA's VDDI tap.
lassign $cell_box(bgr_core) x1 y1
set offset(XCORE) [list [expr {-$x1}] [expr {-$y1}]]
lassign [cell_bbox XCORE] core_x1 core_y1 core_x2 core_y2
set x [expr {$core_x2 + $column_gap + $column_width / 2.0}]
foreach net $column_nets {
    set column_x($net) [on_grid $x]
    set x [expr {$x + $column_width + $column_space}]
}
set ota_x [on_grid [expr {$x - $column_space - $column_width / 2.0 + $column_gap}]]

# The metal3 ports of the two cells run past each other's columns, so the
# OTA is raised, if need be, until its band of them clears the core's.
proc metal3_band {instance nets} {
    set low {}
    set high {}
    foreach net $nets {
        lassign [port_shape $instance $net] layer - y1 - y2
        if {$layer eq "metal3"} {
            lappend low $y1
            lappend high $y2
        }
    }
    if {$low eq {}} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
}
lassign $cell_box(bgr_ota) x1 y1
set offset(XOTA) [list [expr {$ota_x - $x1}] [expr {-$y1}]]
set core_band [metal3_band XCORE $core_side]
set ota_band [metal3_band XOTA $ota_side]
if {$core_band ne {} && $ota_band ne {}} {
    set rise [on_grid [expr {[lindex $core_band 1] + $spacing(metal3) - [lindex $ota_band 0]}]]
    if {$rise > 0} {
        lassign $offset(XOTA) dx dy
        set offset(XOTA) [list $dx [expr {$dy + $rise}]]
        set ota_band [metal3_band XOTA $ota_side]
    }
}
lassign [cell_bbox XOTA] ota_x1 ota_y1 ota_x2 ota_y2

# SUBCELLS PLACED
foreach instance {XCORE XOTA} {
    lassign [cell_bbox $instance] x1 y1
    box values [units_of $x1] [units_of $y1] [units_of $x1] [units_of $y1]
    getcell $instance_cell($instance)
    identify $instance
}

# PORTS OF THE CORE AND THE OTA TO THE COLUMNS
proc land {net layer y} {
    lappend ::landing($net) [list $layer $y]
}

foreach net $core_side {
    lassign [side_escape XCORE $net right] layer y1 y2 edge start
    set x2 [expr {$column_x($net) + $column_width / 2.0}]
    book $layer $net [list $edge $y1 $x2 $y2]
    land $net $layer [mid $y1 $y2]
    set core_run($net) [list $layer $start $y1 $x2 $y2]
}

foreach net $ota_side {
    set net_here $top_net(XOTA,$net)
    lassign [side_escape XOTA $net left] layer y1 y2 edge -
    if {$net eq "VDDI"} {
        if {$layer ne "metal1"} {
            error "the OTA's VDDI leaves on $layer, but the VDDI bar is metal1"
        }
        set bar [list $y1 $y2 $edge]
    } else {
        book $layer $net_here [list [expr {$column_x($net_here) - $column_width / 2.0}] $y1 $edge $y2]
    }
    land $net_here $layer [mid $y1 $y2]
}

# VSS rail under the core, joined to the core's VSS on its bottom edge
lassign [port_shape XCORE VSS] layer x1 y1 x2 y2
if {$layer ne "metal1" || $y1 > $core_y1 + 1e-6} {
    error "the core's VSS label is no metal1 shape on its bottom edge"
}
set rail_y2 [expr {$core_y1 - $spacing(metal1)}]
set rail_y1 [expr {$rail_y2 - $ring_width}]
book metal1 VSS [list $x1 $rail_y1 $x2 $y2]
book metal1 VSS [list $x1 $rail_y1 [expr {$column_x(VSS) + $column_width / 2.0}] $rail_y2]
land VSS metal1 [mid $rail_y1 $rail_y2]
set rail [list $x1 $rail_y1 [expr {$column_x(VSS) + $column_width / 2.0}] $rail_y2]

# OTA output to the OTA's right edge
lassign [port_shape XOTA OUT] layer x1 y1 x2 y2
set space [expr {$spacing($layer) - $grid}]
if {![clear_in XOTA $layer [list [expr {$x2 + $grid}] [expr {$y1 - $space}] $ota_x2 [expr {$y2 + $space}]]]} {
    error "the OTA's OUT cannot reach the OTA's right edge on $layer"
}
set out_stub [list [expr {max($x1, min($x2, $ota_x2) - $m3_length)}] $y1 $ota_x2 $y2]
book $layer OTAOUT $out_stub
set out_layer $layer

# DEVICES MEASURED
# A device equal to one measured already is not drawn again, because Magic
# refuses an exact copy on top of a cell. A device equal to one of the OTA's
# switches takes the OTA's cell, which is drawn again unchanged and saved.
foreach device $devices {
    lassign $device block name model w l
    set parameters [mos_parameters $model $w $l]
    if {![info exists measured($model,$parameters)]} {
        lassign [measure $model $parameters] cell dx dy width height
        set measured($model,$parameters) [list $width $height [mos_geometry $cell $dx $dy]]
    }
    lassign $measured($model,$parameters) width height geometry
    if {[lindex $geometry 0] ne $block_diffusion($block)} {
        error "$model draws [lindex $geometry 0], but $name needs $block_diffusion($block)"
    }
    set shape($name) [list $model $parameters $width $height [lrange $geometry 1 end]]
}

# ROW ACROSS THE STRIP
# x of every device's lower left corner, with the diffusions of a block
# diff_space apart, and the block's extent with and without its well
set x 0.0
set row_height 0
foreach block $blocks {
    set margin [expr {$block_well($block) ? $well_margin : 0.0}]
    set block_x1($block) $x
    set x [expr {$x + $margin}]
    set last {}
    foreach device $devices {
        lassign $device owner name
        if {$owner ne $block} continue
        lassign $shape($name) - - width height geometry
        lassign [lindex $geometry 0] dx1 - dx2 -
        if {$last eq {}} {
            set device_x($name) $x
            set extent_x1($block) $x
        } else {
            set device_x($name) [expr {$last + $diff_space - $dx1}]
        }
        set last [expr {$device_x($name) + $dx2}]
        set extent_x2($block) [expr {$device_x($name) + $width}]
        set row_height [expr {max($row_height, $height)}]
    }
    if {$last eq {}} {
        error "the $block block holds no device"
    }
    set block_x2($block) [expr {$extent_x2($block) + $margin}]
    set x [expr {$block_x2($block) + $block_gap}]
}
set row_width [expr {$x - $block_gap}]
set row_x0 [on_grid [expr {$core_x2 - $row_width}]]
if {$row_x0 < $core_x1} {
    error "the device strip is $row_width um wide, wider than the core"
}
foreach block $blocks {
    foreach key {block_x1 block_x2 extent_x1 extent_x2} {
        set ${key}($block) [expr {[set ${key}($block)] + $row_x0}]
    }
}
foreach name [array names device_x] {
    set device_x($name) [on_grid [expr {$device_x($name) + $row_x0}]]
}

# ROUTES OF THE TERMINALS
# A source or drain on its block's supply is strapped to the tap. A net of
# a track is stubbed down to it, VDDI elsewhere than in the weak block up to
# the bar, and a chain node is bridged on metal1 to the next device.
set used {}
foreach device $devices {
    lassign $device block name - - - drain gate source
    foreach terminal {drain gate source} net [list $drain $gate $source] {
        set routes {}
        if {$terminal ne "gate" && $net eq $block_supply($block)} {
            lappend routes tap
        }
        if {$net in $track_order} {
            lappend routes track
            lappend used $net
        } elseif {$net eq "VDDI" && $block ne "weak"} {
            lappend routes bar
        } elseif {[string match SW_* $net]} {
            lappend routes bridge
        }
        if {$routes eq {}} {
            error "$name has no route for its $terminal on $net"
        }
        set route($name,$terminal) $routes
    }
}
set tracks [lmap net $track_order {expr {$net in $used ? $net : [continue]}}]

# HEIGHTS
# The strip's tracks clear the core and the OTA's metal3 ports, and its
# n-wells clear the core's.
set y [expr {$core_y2 + $channel_gap}]
if {$ota_band ne {}} {
    set y [expr {max($y, [lindex $ota_band 1] + $spacing(metal3))}]
}
set y [expr {$y + $m3_width / 2.0}]
foreach net $tracks {
    set track_y($net) [on_grid $y]
    set y [expr {$y + $m3_width + $spacing(metal3)}]
}
set row_edge [on_grid [expr {max($y - $spacing(metal3) - $m3_width / 2.0 + $channel_gap, $core_y2 + $nwell_space)}]]
set tap_y1 [on_grid [expr {$row_edge + $row_height + $tap_gap}]]
set tap_y2 [expr {$tap_y1 + $ring_width}]
lassign $bar bar_y1 bar_y2 bar_edge
if {$bar_y1 < $tap_y2 + $bar_gap - 1e-6} {
    error "the device strip reaches [expr {$tap_y2 + $bar_gap}] um, above the OTA's VDDI tap at $bar_y1 um"
}
set bar_y [mid $bar_y1 $bar_y2]

# STRIP DEVICES, TAPS AND WELLS
proc strap_to_tap {net part} {
    lassign $part x1 y1 x2 y2
    book metal1 $net [list $x1 $y1 $x2 $::tap_y2]
}

# metal2 from a via1 down to a via2 on a track
proc track_stub {net x y} {
    link1 $net $x $y
    vstrap metal2 $net $x $::track_y($net) $y $::via_pad
    lappend ::track_x($net) $x
}

set previous {}
foreach device $devices {
    lassign $device block name - - - drain gate source
    lassign $shape($name) model parameters - - geometry
    set x $device_x($name)
    place X$name $model $parameters $x $row_edge
    lassign [lmap part $geometry {shift $part $x $row_edge}] - left right gate_part
    set terminal_part(drain) $right
    set terminal_part(source) $left
    set terminal_part(gate) $gate_part
    foreach terminal {drain gate source} net [list $drain $gate $source] {
        lassign [center $terminal_part($terminal)] px py
        set px [on_grid $px]
        set py [on_grid $py]
        foreach kind $route($name,$terminal) {
            switch $kind {
                tap {
                    strap_to_tap $net $terminal_part($terminal)
                }
                track {
                    track_stub $net $px $py
                }
                bar {
                    link1 $net $px $py
                    vstrap metal2 $net $px $py $bar_y $via_pad
                    link1 $net $px $bar_y
                }
                bridge {
                    if {$terminal eq "source"} {
                        lassign $previous previous_net previous_part
                        if {$previous_net ne $net} {
                            error "$name has its source on $net, but its left neighbour has no drain on it"
                        }
                        lassign $previous_part x1 y1
                        lassign $terminal_part(source) - - x2 y2
                        book metal1 $net [list $x1 $y1 $x2 $y2]
                    }
                }
            }
        }
    }
    set previous [list $drain $right]
}

foreach block $blocks {
    lassign $block_tap($block) diffusion contact
    set net $block_supply($block)
    tap_strip $extent_x1($block) $tap_y1 $extent_x2($block) $tap_y2 $diffusion $contact
    book metal1 $net [list $extent_x1($block) $tap_y1 $extent_x2($block) $tap_y2]
    set tap($block) [list $extent_x1($block) $tap_y1 $extent_x2($block) $tap_y2]
    if {$block_well($block)} {
        rect nwell $block_x1($block) $row_edge $block_x2($block) [expr {$tap_y2 + $well_margin}]
    }
}

# VDDI BAR
# from the weak block's tap, which it joins, to the OTA's VDDI tap
set x1 $extent_x1(weak)
book metal1 VDDI [list $x1 $bar_y1 $bar_edge $bar_y2]
book metal1 VDDI [list $x1 $tap_y1 [expr {$x1 + $ring_width}] $bar_y2]

# VG UP FROM THE CORE'S GATE LINE
lassign [up_escape XCORE VG] vg_x vg_y
link1 VG $vg_x $vg_y
vstrap metal2 VG $vg_x $vg_y $track_y(VG) $via_pad
lappend track_x(VG) $vg_x

# STRIP TRACKS
# A via2 closer than a pad's width to one already on the track is left out,
# because the two cuts would break via2.2.
foreach net $tracks {
    if {![info exists track_x($net)]} {
        error "no device reaches the $net track"
    }
    set placed {}
    foreach x [lsort -real $track_x($net)] {
        if {$placed eq {} || $x - [lindex $placed end] >= $via2_pad - 1e-6} {
            link2 $net $x $track_y($net)
            lappend placed $x
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$track_x($net)] - $via2_pad / 2.0}]
    set x2 [expr {[tcl::mathfunc::max {*}$track_x($net)] + $via2_pad / 2.0}]
    # a net with a column runs on to it
    if {[info exists column_x($net)]} {
        set x2 [expr {$column_x($net) + $column_width / 2.0}]
        land $net metal3 $track_y($net)
    }
    set short [expr {max(0.0, $m3_length - ($x2 - $x1)) / 2.0}]
    set track($net) [list [expr {$x1 - $short}] [expr {$track_y($net) - $m3_width / 2.0}] \
        [expr {$x2 + $short}] [expr {$track_y($net) + $m3_width / 2.0}]]
    book metal3 $net $track($net)
}

# COLUMNS
foreach net $column_nets {
    if {![info exists landing($net)]} {
        error "nothing reaches the $net column"
    }
    set heights [lmap entry $landing($net) {lindex $entry 1}]
    set x $column_x($net)
    vstrap metal2 $net $x [expr {[tcl::mathfunc::min {*}$heights] - $via2_pad / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$heights] + $via2_pad / 2.0}] $column_width
    foreach entry $landing($net) {
        lassign $entry layer y
        set y [on_grid $y]
        switch $layer {
            metal1 { link1 $net $x $y }
            metal3 { link2 $net $x $y }
        }
    }
}

# PORTS
port_label VDD metal1 {*}$tap(header)
port_label VSS metal1 {*}$rail
port_label PWRUP metal3 {*}$track(PWRUP)
port_label VDDI metal1 $extent_x1(weak) $bar_y1 $bar_edge $bar_y2
port_label VG metal3 {*}$track(VG)
port_label OTAOUT $out_layer {*}$out_stub
foreach net {VCTAT VR1} {
    port_label $net {*}$core_run($net)
}
foreach net {VPTAT ITA ITB} {
    lassign [port_shape XCORE $net] layer x1 y1 x2 y2
    book $layer $net [list $x1 $y1 $x2 $y2]
    port_label $net $layer $x1 $y1 $x2 $y2
}

check_ports

# OUTPUT
write_layout

} problem]} {
    puts stderr "bgr.tcl: $problem"
    exit 1
}
quit -noprompt
