# -----------------------------------------------------------------------------
# sense_dac.tcl  Offset DAC block of the sense cell
# -----------------------------------------------------------------------------

namespace eval sense_dac {
    variable trunks {}
    variable spans
    variable columns
    variable pitch_y
}

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc sense_dac::rect {layer x1 y1 x2 y2} {
    set xa [format %.3f [expr {min($x1, $x2)}]]
    set xb [format %.3f [expr {max($x1, $x2)}]]
    set ya [format %.3f [expr {min($y1, $y2)}]]
    set yb [format %.3f [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc sense_dac::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc sense_dac::via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc sense_dac::track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.16}] \
                [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.16}]
}

# via1 onto a contact strip, extending the strip
proc sense_dac::land {strip y} {
    lassign $strip x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y < $y1 + 0.13 || $y > $y2 - 0.13} {
        rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y)}] \
                    [expr {$x + 0.115}] [expr {max($y2, $y)}]
    }
    via1 $x $y
    return $x
}

# via2 from a track to its net's trunk
proc sense_dac::drop {net y} {
    variable trunks
    variable spans
    set x [dict get $trunks $net]
    via2 $x $y
    if {[info exists spans($net)]} {
        lassign $spans($net) low high
        set spans($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set spans($net) [list $y $y]
    }
    return $x
}

# tap bar along a centre line
proc sense_dac::bar {diffusion contact x1 y1 x2 y2} {
    foreach layer [list $diffusion locali metal1] {
        rect $layer [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    }
    if {$x1 == $x2} {
        set cut [list [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]]
    } else {
        set cut [list [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]]
    }
    rect $contact {*}$cut
    rect viali {*}$cut
}

proc sense_dac::ring {diffusion contact x1 y1 x2 y2} {
    bar $diffusion $contact $x1 $y1 $x2 $y1
    bar $diffusion $contact $x1 $y2 $x2 $y2
    bar $diffusion $contact $x1 $y1 $x1 $y2
    bar $diffusion $contact $x2 $y1 $x2 $y2
}

proc sense_dac::pin {index net x width top} {
    rect metal3 [expr {$x - $width / 2.0}] [expr {$top - 1.0}] [expr {$x + $width / 2.0}] $top
    label $net n metal3
    port make $index
    if {$net eq "vdd"} { port use power }
    if {$net eq "vss"} { port use ground }
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# g5v0d10v5 device centred on its channel, with its contact boxes
proc sense_dac::mos {type name w l x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name \
        w $w l $l nf 1 guard 0 botc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width  [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]

    # The generated cell ends 0.44 um above the channel (poly) for the NMOS
    # and 0.5 um above it (n-well) for the PMOS.
    if {$type eq "pfet"} {
        set above    0.5
        set gate_low 0.205
    } else {
        set above    0.44
        set gate_low 0.16
    }
    set top    [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    move to [format %.3f [expr {$x - $width / 2.0}]]um \
            [format %.3f [expr {$top + $above - $height}]]um
    select clear

    set edge [expr {$l / 2.0}]
    return [dict create \
        left  [list [expr {$x - $edge - 0.26}] $bottom [expr {$x - $edge - 0.03}] $top] \
        right [list [expr {$x + $edge + 0.03}] $bottom [expr {$x + $edge + 0.26}] $top] \
        gate  [list [expr {$x - $edge + 0.02}] [expr {$top + $gate_low}] \
                    [expr {$x + $edge - 0.02}] [expr {$top + $gate_low + 0.23}]]]
}

# res_high_po strip along x, with its end boxes
proc sense_dac::resistor {name x y} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name w 1.41 l 18 guard 0
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width  [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    move to [format %.3f [expr {$x - $width / 2.0}]]um \
            [format %.3f [expr {$y - $height / 2.0}]]um
    select clear
    return [dict create \
        left  [list [expr {$x - 11.05}] [expr {$y - 0.655}] [expr {$x - 8.945}] [expr {$y + 0.655}]] \
        right [list [expr {$x + 8.945}] [expr {$y - 0.655}] [expr {$x + 11.05}] [expr {$y + 0.655}]]]
}

# dummy source, gate and drain tied
proc sense_dac::short_dummy {device} {
    lassign [dict get $device left] x1
    lassign [dict get $device right] - - x2 y2
    lassign [dict get $device gate] - - - gate_top
    rect metal1 $x1 [expr {$y2 - 0.2}] $x2 $gate_top
}

# -----------------------------------------------------------------------------
# Unit array
# -----------------------------------------------------------------------------

# Role of each place in the 5 x 5 core. The four bits are symmetric about
# the centre in both axes. The mirror groups a and b hold five each, so
# one place of each lies off the symmetry. In the PMOS array group b is
# filled with dummies.
proc sense_dac::role {row column} {
    if {$row == 2 && $column == 2} { return 0 }
    if {$row == 2 && ($column == 1 || $column == 3)} { return 1 }
    if {($row == 0 || $row == 4) && ($column == 1 || $column == 3)} { return 2 }
    if {($row == 1 || $row == 3) && $column != 2} { return 3 }
    if {$column == 2 || ($row == 2 && $column == 0)} { return a }
    return b
}

# 7 x 7 unit array with dummies on the outer places
proc sense_dac::unit_array {type base ring_left ring_right} {
    variable columns
    variable pitch_y
    if {$type eq "nfet"} {
        set rail     vss
        set gate_net ib_dac
        set drains   {a ib_dac b pdac 0 dsnk0 1 dsnk1 2 dsnk2 3 dsnk3}
        set prefix   Xmdk
        set mirror   {a 0 b 5}
    } else {
        set rail     vdd
        set gate_net pdac
        set drains   {a pdac b {} 0 dsrc0 1 dsrc1 2 dsrc2 3 dsrc3}
        set prefix   Xmds
        set mirror   {a 10 b 0}
    }
    set count   {0 0 1 0 2 0 3 0}
    set offsets {0.74 0.18 -0.38 -0.94 -1.5}

    for {set row 0} {$row < 7} {incr row} {
        set y [expr {$base + $row * $pitch_y}]
        set nets [list $rail]
        set strips {}
        set gates {}
        for {set column 0} {$column < 7} {incr column} {
            set x [lindex $columns $column]
            set drain {}
            if {$row > 0 && $row < 6 && $column > 0 && $column < 6} {
                set role [role [expr {$row - 1}] [expr {$column - 1}]]
                set drain [dict get $drains $role]
            }

            # dummies
            if {$drain eq ""} {
                set device [mos $type dummy_${type}_${row}_$column 2 8 $x $y]
                short_dummy $device
                lappend strips $rail [dict get $device left]
                continue
            }

            # units, named as in the schematic
            if {$role eq "a" || $role eq "b"} {
                set name Xmd[dict get $mirror $role]
                dict incr mirror $role
            } else {
                set name $prefix${role}_[dict get $count $role]
                dict incr count $role
            }
            set device [mos $type $name 2 8 $x $y]
            if {$drain ni $nets} { lappend nets $drain }
            lappend strips $rail [dict get $device left] $drain [dict get $device right]
            lappend gates [dict get $device gate]
        }

        # diffusion tracks
        foreach net $nets offset [lrange $offsets 0 [llength $nets]-1] {
            set track_y [expr {$y + $offset}]
            set xs {}
            foreach {strip_net strip} $strips {
                if {$strip_net eq $net} { lappend xs [land $strip $track_y] }
            }
            if {$net eq $rail} {
                via1 $ring_left $track_y
                via1 $ring_right $track_y
                lappend xs $ring_left $ring_right
            } else {
                lappend xs [drop $net $track_y]
            }
            track $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }

        # gate track
        if {[llength $gates] == 0} continue
        lassign [lindex $gates 0] - gate_low - gate_high
        set track_y [expr {($gate_low + $gate_high) / 2.0}]
        set xs {}
        foreach strip $gates {
            lassign $strip x1 - x2
            set x [expr {($x1 + $x2) / 2.0}]
            via1 $x $track_y
            lappend xs $x
        }
        lappend xs [drop $gate_net $track_y]
        track $track_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# -----------------------------------------------------------------------------
# Switch and inverter rows
# -----------------------------------------------------------------------------

# left-edge track assignment
proc sense_dac::pack {segments} {
    set ends {}
    set result {}
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] > $low - 0.6} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set result $net $index
    }
    return $result
}

# L 0.5 devices, diffusion tracks below and gate tracks above
proc sense_dac::logic_row {type bottom xs devices rail ring_left ring_right} {
    variable trunks
    set strips {}
    set tallest 0
    foreach x $xs device $devices {
        lassign $device name w left right gate
        set boxes [mos $type $name $w 0.5 $x [expr {$bottom + $w / 2.0}]]
        lappend strips below $left  [dict get $boxes left] \
                       below $right [dict get $boxes right] \
                       above $gate  [dict get $boxes gate]
        set tallest [expr {max($tallest, $w)}]
    }
    set gate_top [expr {$bottom + $tallest + 0.435}]

    foreach side {below above} {

        # extent of each net
        set extents {}
        foreach {where net strip} $strips {
            if {$where ne $side} continue
            lassign $strip x1 - x2
            set x [expr {($x1 + $x2) / 2.0}]
            if {$net eq $rail} {
                dict set extents $net [list $ring_left $ring_right]
            } elseif {[dict exists $extents $net]} {
                lassign [dict get $extents $net] low high
                dict set extents $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                set trunk [dict get $trunks $net]
                dict set extents $net [list [expr {min($x, $trunk)}] [expr {max($x, $trunk)}]]
            }
        }
        set segments {}
        dict for {net extent} $extents {
            lappend segments [list $net {*}$extent]
        }
        set tracks [pack $segments]

        # tracks and their vias
        foreach segment $segments {
            lassign $segment net low high
            set index [dict get $tracks $net]
            if {$side eq "below"} {
                set track_y [expr {$bottom - 0.5 - 0.56 * $index}]
            } else {
                set track_y [expr {$gate_top + 0.5 + 0.56 * $index}]
            }
            foreach {where strip_net strip} $strips {
                if {$where eq $side && $strip_net eq $net} { land $strip $track_y }
            }
            if {$net eq $rail} {
                via1 $ring_left $track_y
                via1 $ring_right $track_y
            } else {
                drop $net $track_y
            }
            track $track_y $low $high
        }
    }
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

proc draw_sense_dac {} {
    namespace upvar sense_dac trunks trunks spans spans \
        columns columns pitch_y pitch_y
    array unset spans

    # Box values are read back in internal units, so the caller's units and
    # snap are set aside here and restored at the end.
    set saved_units [units]
    set saved_snap  [snap]
    units internal
    snap internal

    # Load reads any sense_dac.mag on the search path, and the cell may be
    # left from an earlier call, so it is emptied first. Select area takes
    # in subcells only while they are unexpanded.
    load sense_dac
    select top cell
    unexpand
    select area
    delete
    box 0um 0um 0um 0um

    # floorplan (um)
    set columns     {6.3 15.5 26.7 35.9 45.1 56.3 65.5}
    set pitch_y     3.6
    set strips      {21.1 50.7}
    set left        0.7
    set right       71.1
    set nring_low   0.3
    set nring_high  40.8
    set pring_low   43.5
    set core_high   58.6
    set array_low   62.0
    set pring_high  90.3
    set top_edge    91.8
    set narray_base 2.8
    set parray_base 66.0
    set nrow_bottom 29.1
    set prow_bottom 47.0
    set logic_x     3.5
    set ros_x       39.5
    set ros_y       33.1
    set vdd_x       55.5
    set vss_x       59.5
    set vddc_x      64.0

    # trunk columns
    set trunks {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$logic_x + 6.0 * $bit}]
        dict set trunks trim${bit}b [expr {$x + 1.2}]
        dict set trunks code$bit    [expr {$x + 2.0}]
        dict set trunks dsrc$bit    [expr {$x + 4.5}]
        dict set trunks dsnk$bit    [expr {$x + 4.5}]
    }
    dict set trunks ls_far [expr {$ros_x - 9.5}]
    dict set trunks pdac   [expr {$ros_x - 5.0}]
    dict set trunks ib_dac [expr {$ros_x - 4.0}]
    dict set trunks ls_ref [expr {$ros_x + 10.5}]

    # unit arrays
    sense_dac::unit_array nfet $narray_base $left $right
    sense_dac::unit_array pfet $parray_base $left $right

    # Switches and code inverters. The PMOS row sits in a well of its own on
    # vddc, since its gates swing to vss.
    set xs {}
    set pdevices {}
    set ndevices {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$logic_x + 6.0 * $bit}]
        lappend xs $x [expr {$x + 3.0}]
        set inverter [expr {$bit + 3}]
        set width [expr {1 << $bit}]
        lappend pdevices [list Xi${inverter}p 2 vddc code$bit trim${bit}b] \
                         [list Xmdsw$bit $width dsrc$bit ls_ref trim${bit}b]
        lappend ndevices [list Xi${inverter}n 1 vss code$bit trim${bit}b] \
                         [list Xmdkw$bit $width dsnk$bit ls_far code$bit]
    }
    sense_dac::logic_row pfet $prow_bottom $xs $pdevices vddc $left $right
    sense_dac::logic_row nfet $nrow_bottom $xs $ndevices vss $left $right

    # R_os
    set ros [sense_dac::resistor Xros $ros_x $ros_y]
    foreach {end net} {left ls_far right ls_ref} {
        lassign [dict get $ros $end] x1
        set x [expr {$x1 + 0.5}]
        sense_dac::via1 $x $ros_y
        sense_dac::track $ros_y $x [dict get $trunks $net]
        sense_dac::drop $net $ros_y
    }

    # R_os dummy strips, both ends on the ring
    foreach {name offset} {dummy_ros_0 -2.0 dummy_ros_1 2.0} {
        set y [expr {$ros_y + $offset}]
        set dummy [sense_dac::resistor $name $ros_x $y]
        lassign [dict get $dummy left] x1 - x2
        set x [expr {($x1 + $x2) / 2.0}]
        sense_dac::via1 $x $y
        lassign [dict get $dummy right] x1 - x2
        sense_dac::via1 [expr {($x1 + $x2) / 2.0}] $y
        sense_dac::via1 $right $y
        sense_dac::track $y $x $right
    }

    # Guard rings alone leave the middle columns more than 15 um from a tap
    # (LU.2, LU.3), so each array also gets two tap bars between columns.
    sense_dac::ring mvpsd mvpsc $left $nring_low $right $nring_high
    sense_dac::ring mvnsd mvnsc $left $pring_low $right $core_high
    sense_dac::ring mvnsd mvnsc $left $array_low $right $pring_high
    foreach x $strips {
        sense_dac::bar mvpsd mvpsc $x $nring_low $x [expr {$narray_base + 6 * $pitch_y + 1.0}]
        sense_dac::bar mvnsd mvnsc $x [expr {$parray_base - 1.7}] $x $pring_high
    }
    sense_dac::rect nwell [expr {$left - 0.7}] [expr {$pring_low - 0.7}] \
        [expr {$right + 0.7}] [expr {$core_high + 0.7}]
    sense_dac::rect nwell [expr {$left - 0.7}] [expr {$array_low - 0.7}] \
        [expr {$right + 0.7}] [expr {$pring_high + 0.7}]

    # trunks
    set ports {ib_dac ls_ref ls_far trim0b trim1b trim2b trim3b}
    dict for {net x} $trunks {
        if {![info exists spans($net)]} continue
        lassign $spans($net) low high
        set high [expr {$high + 0.2}]
        if {$net in $ports} { set high $top_edge }
        sense_dac::rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] $high
    }

    # supply straps from the rings to the top edge
    foreach {x ring_y} [list $vdd_x $pring_high $vss_x $nring_high $vddc_x $core_high] {
        foreach dx {-0.9 -0.3 0.3 0.9} {
            sense_dac::via1 [expr {$x + $dx}] [expr {$ring_y - 0.15}]
            sense_dac::via2 [expr {$x + $dx}] [expr {$ring_y + 0.5}]
        }
        sense_dac::rect metal2 [expr {$x - 1.1}] [expr {$ring_y - 0.31}] [expr {$x + 1.1}] [expr {$ring_y + 0.66}]
        sense_dac::rect metal3 [expr {$x - 1.1}] [expr {$ring_y + 0.3}] [expr {$x + 1.1}] $top_edge
    }

    # pins
    sense_dac::pin 1 vdd $vdd_x 2.2 $top_edge
    sense_dac::pin 2 vss $vss_x 2.2 $top_edge
    sense_dac::pin 3 vddc $vddc_x 2.2 $top_edge
    set index 4
    foreach net $ports {
        sense_dac::pin $index $net [dict get $trunks $net] 0.5 $top_edge
        incr index
    }
    select clear
    units {*}$saved_units
    snap $saved_snap
}
