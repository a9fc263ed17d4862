# Row and channel layout on Magic's SKY130 device generators.
#
# A cell is one or two rows of segments. A segment is a run of device groups inside one guard ring.
# A group is one generator call: nf fingers of one width and length on shared diffusion, so that the
# caller chooses every strip's net and every gate's net. Every terminal is taken by a via to metal2
# and a vertical stub into the channel between the rows, where each net has one metal3 track. The
# lower row's gate contacts face up and the upper row's face down, both towards the channel.

namespace eval rows {
    variable grid 0.005
    variable track_pitch 0.9
    variable track_width 0.4
    variable stub_width 0.3
    variable stub_space 0.5
    variable ring_clearance 0.8
    variable group_gap 1.0
    variable segment_gap 2.5
    variable channel_margin 1.2
}

# GEOMETRY HELPERS
proc rows::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rows::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc rows::centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# DEVICE GROUPS
# The offsets below are those of the generator with topc 1 and botc 0 (nfet) or topc 0 and botc 1
# (pfet) and no guard ring, read off its output for several widths, lengths and finger counts.
proc rows::group {type w l strips gates} {
    if {[llength $strips] != [llength $gates] + 1} {
        error "group $type w=$w l=$l: [llength $strips] strips for [llength $gates] gates"
    }
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    if {$type eq "nfet"} {
        set diff_bottom [expr {-$w / 2.0 - 0.155}]
        set bar [expr {$w / 2.0 + 0.12}]
        set low $diff_bottom
        set high [expr {$bar + 0.115}]
    } else {
        set diff_bottom [expr {-$w / 2.0 + 0.18}]
        set bar [expr {-$w / 2.0 - 0.14}]
        set low [expr {$bar - 0.115}]
        set high [expr {$diff_bottom + $w}]
    }
    set half [expr {$nf * $pitch / 2.0 + 0.3}]
    return [dict create type $type w $w l $l nf $nf pitch $pitch strips $strips gates $gates \
        strip_y [expr {$diff_bottom + $w / 2.0}] bar_y $bar low $low high $high half $half]
}

proc rows::group_cell {group} {
    set type [dict get $group type]
    set w [dict get $group w]
    set l [dict get $group l]
    set nf [dict get $group nf]
    set name [string map {. p} "${type}_w${w}_l${l}_f${nf}"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        if {$type eq "nfet"} {
            set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
                [list w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1]]
            sky130::sky130_fd_pr__nfet_01v8_draw $parameters
        } else {
            set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
                [list w $w l $l nf $nf guard 0 topc 0 botc 1 full_metal 1]]
            sky130::sky130_fd_pr__pfet_01v8_draw $parameters
        }
    }
    return $name
}

# SEGMENTS
# A segment is a dict with the ring kind (ptap or ntap), its net, and its groups. Groups are
# aligned on the edge that faces the channel.
proc rows::segment {ring net groups} {
    return [dict create ring $ring net $net groups $groups]
}

proc rows::segment_width {segment} {
    variable group_gap
    variable ring_clearance
    set width 0.0
    foreach group [dict get $segment groups] {
        set width [expr {$width + 2.0 * [dict get $group half]}]
    }
    set width [expr {$width + $group_gap * ([llength [dict get $segment groups]] - 1)}]
    return [expr {$width + 2.0 * ($ring_clearance + 0.17)}]
}

# Places a segment with its left ring edge at x and the channel-side edge of its devices at edge.
# side is "lower" (channel above) or "upper" (channel below). Returns the placed segment with its
# terminals and ring box.
proc rows::place_segment {segment x edge side} {
    variable group_gap
    variable ring_clearance
    set terminals {}
    set cursor [expr {$x + 0.17 + $ring_clearance}]
    set far $edge
    set placed {}
    foreach group [dict get $segment groups] {
        set half [dict get $group half]
        set centre_x [expr {$cursor + $half}]
        if {$side eq "lower"} {
            set centre_y [expr {$edge - [dict get $group high]}]
            set far [expr {min($far, $centre_y + [dict get $group low])}]
        } else {
            set centre_y [expr {$edge - [dict get $group low]}]
            set far [expr {max($far, $centre_y + [dict get $group high])}]
        }
        dict set group x $centre_x
        dict set group y $centre_y
        lappend placed $group
        set pitch [dict get $group pitch]
        set nf [dict get $group nf]
        set k 0
        foreach net [dict get $group strips] {
            set strip_x [expr {$centre_x + ($k - $nf / 2.0) * $pitch}]
            lappend terminals [list $net $strip_x [expr {$centre_y + [dict get $group strip_y]}] strip]
            incr k
        }
        set k 0
        foreach net [dict get $group gates] {
            set gate_x [expr {$centre_x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            lappend terminals [list $net $gate_x [expr {$centre_y + [dict get $group bar_y]}] gate]
            incr k
        }
        set cursor [expr {$cursor + 2.0 * $half + $group_gap}]
    }
    set right [expr {$cursor - $group_gap + $ring_clearance + 0.17}]
    # ring centre lines
    set inset 0.085
    if {$side eq "lower"} {
        set ring [list [expr {$x + $inset}] [expr {$far - $ring_clearance - $inset}] \
            [expr {$right - $inset}] [expr {$edge + $ring_clearance + $inset}]]
        set ring_y [lindex $ring 3]
    } else {
        set ring [list [expr {$x + $inset}] [expr {$edge - $ring_clearance - $inset}] \
            [expr {$right - $inset}] [expr {$far + $ring_clearance + $inset}]]
        set ring_y [lindex $ring 1]
    }
    lappend terminals [list [dict get $segment net] [expr {[lindex $ring 0] + 0.5}] $ring_y ring]
    dict set segment groups $placed
    dict set segment terminals $terminals
    dict set segment ring_box $ring
    dict set segment side $side
    return $segment
}

proc rows::shift_segment {segment dx} {
    set groups {}
    foreach group [dict get $segment groups] {
        dict set group x [expr {[dict get $group x] + $dx}]
        lappend groups $group
    }
    dict set segment groups $groups
    set terminals {}
    foreach terminal [dict get $segment terminals] {
        lset terminal 1 [expr {[lindex $terminal 1] + $dx}]
        lappend terminals $terminal
    }
    dict set segment terminals $terminals
    lassign [dict get $segment ring_box] x1 y1 x2 y2
    dict set segment ring_box [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    return $segment
}

# DRAWING
proc rows::draw_segment {segment} {
    foreach group [dict get $segment groups] {
        set name [group_cell $group]
        box [snap [dict get $group x]]um [snap [dict get $group y]]um \
            [snap [dict get $group x]]um [snap [dict get $group y]]um
        getcell $name child 0 0
    }
    lassign [dict get $segment ring_box] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    if {[dict get $segment ring] eq "ptap"} {
        set parameters [dict merge $sky130::ruleset [sky130::sky130_fd_pr__nfet_01v8_defaults] \
            {plus_diff_type psd plus_contact_type psc sub_type psub}]
    } else {
        set parameters [dict merge $sky130::ruleset [sky130::sky130_fd_pr__pfet_01v8_defaults] \
            {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        rect nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
    box [snap $centre_x]um [snap $centre_y]um [snap $centre_x]um [snap $centre_y]um
    sky130::guard_ring [snap $width] [snap $height] $parameters
}

# Metal1 pad and via1 on a terminal. Strips run vertically, gate bars and rings horizontally.
proc rows::draw_terminal {terminal} {
    lassign $terminal net x y kind
    switch $kind {
        strip {centred metal1 $x $y 0.13 0.16}
        gate {centred metal1 $x $y 0.18 0.13}
        ring {
            centred mcon $x $y 0.085 0.085
            centred metal1 $x $y 0.13 0.16
        }
    }
    centred via1 $x $y 0.13 0.13
}

# CHANNEL
# Nets get tracks in the order given, then any others by name.
proc rows::channel_nets {terminals order} {
    set nets {}
    foreach net $order {
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $net} {
                lappend nets $net
                break
            }
        }
    }
    foreach net [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]] {
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    return $nets
}

# Lowest shift, in steps of 0.05 um, that keeps every stub of an upper segment clear of every stub of
# the lower row, since stubs of both rows share metal2 in the channel. A segment that finds no place
# within 20 um goes past the right end of the lower row.
proc rows::clear_shift {segment lower_terminals lower_right} {
    variable stub_width
    variable stub_space
    set limit [expr {$stub_width + $stub_space}]
    set xs [lmap terminal [dict get $segment terminals] {lindex $terminal 1}]
    set base 0.0
    for {set step 0} {$step < 400} {incr step} {
        set dx [expr {$step * 0.05}]
        set clear 1
        foreach upper_x $xs {
            set upper_x [expr {$upper_x + $dx}]
            foreach lower $lower_terminals {
                if {abs($upper_x - [lindex $lower 1]) < $limit} {
                    set clear 0
                    break
                }
            }
            if {!$clear} break
        }
        if {$clear} {
            return $dx
        }
    }
    set left [lindex [dict get $segment ring_box] 0]
    return [expr {max(0.0, $lower_right + $rows::segment_gap - $left)}]
}

proc rows::draw_channel {terminals nets bottom ports} {
    variable track_pitch
    variable track_width
    variable stub_width
    set index 0
    foreach net $nets {
        set track_y($net) [expr {$bottom + $index * $track_pitch}]
        set low($net) {}
        incr index
    }
    foreach terminal $terminals {
        lassign $terminal net x y
        draw_terminal $terminal
        set track $track_y($net)
        set y1 [expr {min($y, $track) - 0.2}]
        set y2 [expr {max($y, $track) + 0.2}]
        rect metal2 [expr {$x - $stub_width / 2.0}] $y1 [expr {$x + $stub_width / 2.0}] $y2
        centred via2 $x $track 0.14 0.14
        lappend low($net) $x
    }
    foreach net $nets {
        set xs [lsort -real $low($net)]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        set y $track_y($net)
        rect metal3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
        box [snap $x1]um [snap [expr {$y - $track_width / 2.0}]]um \
            [snap [expr {$x1 + 0.4}]]um [snap [expr {$y + $track_width / 2.0}]]um
        label $net c metal3
        set position [lsearch -exact $ports $net]
        if {$position >= 0} {
            port make [expr {$position + 1}]
        }
    }
}

# CELL
# lower and upper are lists of segments, left to right. ports is the netlist's port order.
proc rows::build {cell lower upper ports order} {
    variable segment_gap
    variable track_pitch
    variable channel_margin
    # lower row
    set placed_lower {}
    set lower_terminals {}
    set x 0.0
    set lower_top 0.0
    foreach segment $lower {
        set segment [place_segment $segment $x 0.0 lower]
        lappend placed_lower $segment
        set lower_terminals [concat $lower_terminals [dict get $segment terminals]]
        set x [expr {[lindex [dict get $segment ring_box] 2] + $segment_gap}]
        set lower_top [expr {max($lower_top, [lindex [dict get $segment ring_box] 3] + 0.2)}]
    }
    set lower_right [expr {$x - $segment_gap}]
    # channel size
    set all_terminals $lower_terminals
    foreach segment $upper {
        set segment [place_segment $segment 0.0 0.0 upper]
        set all_terminals [concat $all_terminals [dict get $segment terminals]]
    }
    set nets [channel_nets $all_terminals $order]
    set track_bottom [expr {$lower_top + $channel_margin}]
    set channel_top [expr {$track_bottom + ([llength $nets] - 1) * $track_pitch + $channel_margin}]
    # upper row
    set placed_upper {}
    set upper_terminals {}
    set x 0.0
    foreach segment $upper {
        # the ring's lower edge, nwell included, sits on the channel's top
        set edge [expr {$channel_top + 0.45 + 0.2 + 0.17 + $rows::ring_clearance}]
        set segment [place_segment $segment $x $edge upper]
        set segment [shift_segment $segment [clear_shift $segment $lower_terminals $lower_right]]
        lappend placed_upper $segment
        set upper_terminals [concat $upper_terminals [dict get $segment terminals]]
        set x [expr {[lindex [dict get $segment ring_box] 2] + $segment_gap}]
    }
    # device cells first, since drawing one switches the edit cell
    foreach segment [concat $placed_lower $placed_upper] {
        foreach group [dict get $segment groups] {
            group_cell $group
        }
    }
    load $cell -silent
    foreach segment [concat $placed_lower $placed_upper] {
        draw_segment $segment
    }
    draw_channel [concat $lower_terminals $upper_terminals] $nets $track_bottom $ports
    select top cell
    return [box values]
}
