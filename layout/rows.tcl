# Row and channel layout on Magic's SKY130 device generators.
#
# A cell is a stack of bands. A band is a lower and an upper row of segments with a routing channel
# between them. A segment is a run of device groups inside one guard ring, and an array is a segment
# whose groups fill both rows of a band at its left end, so that its ring encloses the channel. A
# group is one generator call: nf fingers of one width and length on shared diffusion, so that the
# caller chooses every strip's net and every gate's net. Every terminal is taken by a via to metal2
# and a vertical stub into the channel, where each net has a metal3 track that it shares with nets
# clear of its span. Gate contacts face the channel in both rows. A net in several bands joins its
# tracks with a metal4 spine. A resistor group is a poly resistor laid along the row, and an isolated
# segment is a p-tap ring inside a deep n-well whose n-well ring is tied to a net of its own.

namespace eval rows {
    variable grid 0.005
    variable track_pitch 0.7
    variable track_width 0.4
    variable stub_width 0.3
    variable stub_space 0.5
    variable ring_clearance 0.8
    variable group_gap 1.0
    variable segment_gap 2.5
    variable channel_margin 1.2
    variable well_margin 0.45
    variable band_gap 1.5
    variable spine_pitch 1.0
    variable spine_width 0.4
    variable isolation 1.45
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
# The offsets below are those of the generator with its gate contacts on top (topc 1, botc 0) and no
# guard ring, read off its output for several widths, lengths and finger counts. Contacts at the
# bottom mirror every offset about y = 0.
proc rows::group {type w l strips gates} {
    variable stub_width
    if {[llength $strips] != [llength $gates] + 1} {
        error "group $type w=$w l=$l: [llength $strips] strips for [llength $gates] gates"
    }
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    if {$type eq "nfet"} {
        set diff_bottom [expr {-$w / 2.0 - 0.155}]
        set bar [expr {$w / 2.0 + 0.12}]
    } else {
        set diff_bottom [expr {-$w / 2.0 - 0.18}]
        set bar [expr {$w / 2.0 + 0.14}]
    }
    set half [expr {$nf * $pitch / 2.0 + 0.3}]
    # Fingers too short for a gate stub between their strip stubs take their gates out to the right
    # along one metal1 strap, clear of the strips' ends, so they must share one gate net.
    set strap 0
    if {$pitch < 2.0 * ($stub_width + 0.14)} {
        if {[llength [lsort -unique $gates]] != 1} {
            error "group $type w=$w l=$l: short fingers must share one gate net"
        }
        set strap [expr {$nf * $pitch / 2.0 + 0.45}]
        set half [expr {$strap + 0.5}]
    }
    return [dict create type $type w $w l $l nf $nf pitch $pitch strips $strips gates $gates \
        strip_y [expr {$diff_bottom + $w / 2.0}] bar_y $bar low $diff_bottom high [expr {$bar + 0.115}] \
        half $half strap $strap facing up]
}

# A poly resistor of the kit's generator, turned to lie along the row with its two ends as strips.
# Its body is 0.16 um shorter than l, and each end is a contact head of 2.16 um whose via sits
# 1.08 um from the body.
proc rows::resistor {device w l ends} {
    if {[llength $ends] != 2} {
        error "resistor $device: [llength $ends] ends"
    }
    if {![string match res_xhigh_po_* $device]} {
        error "resistor $device: only the xhigh_po generator is drawn"
    }
    set body [expr {$l - 0.16}]
    set pitch [expr {$body + 2.16}]
    return [dict create type $device w $w l $l nf 1 pitch $pitch strips $ends gates {} strip_y 0.0 \
        bar_y 0.0 low -0.5 high 0.5 half [expr {$body / 2.0 + 2.16 + 0.3}] strap 0 facing up]
}

# The group with its gate contacts facing up or down.
proc rows::face {group facing} {
    if {[dict get $group facing] ne $facing} {
        set low [dict get $group low]
        dict set group low [expr {-[dict get $group high]}]
        dict set group high [expr {-$low}]
        dict set group strip_y [expr {-[dict get $group strip_y]}]
        dict set group bar_y [expr {-[dict get $group bar_y]}]
        dict set group facing $facing
    }
    return $group
}

# The group drawn from right to left, with nets renamed by the dict map.
proc rows::reversed {group {map {}}} {
    set strips [lmap net [lreverse [dict get $group strips]] {
        expr {[dict exists $map $net] ? [dict get $map $net] : $net}
    }]
    set gates [lmap net [lreverse [dict get $group gates]] {
        expr {[dict exists $map $net] ? [dict get $map $net] : $net}
    }]
    if {[string match res_* [dict get $group type]]} {
        return [resistor [dict get $group type] [dict get $group w] [dict get $group l] $strips]
    }
    return [group [dict get $group type] [dict get $group w] [dict get $group l] $strips $gates]
}

proc rows::group_cell {group} {
    set type [dict get $group type]
    set w [dict get $group w]
    set l [dict get $group l]
    set nf [dict get $group nf]
    set facing [dict get $group facing]
    if {[string match res_* $type]} {
        set name [string map {. p} "${type}_l${l}"]
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            load $name -silent
            box values 0 0 0 0
            set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
                [list w $w l $l nx 1 guard 0 full_metal 1]]
            sky130::sky130_fd_pr__${type}_draw $parameters
        }
        return $name
    }
    set name [string map {. p} "${type}_w${w}_l${l}_f${nf}_${facing}"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set top [expr {$facing eq "up"}]
        set parameters [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}] full_metal 1]]
        sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    }
    return $name
}

# SEGMENTS
# A segment is a dict with the ring kind (ptap or ntap), its net, and its groups. Groups are
# aligned on the edge that faces the channel. An array has lower and upper groups instead.
proc rows::segment {ring net groups} {
    return [dict create ring $ring net $net groups $groups]
}

# A segment whose p-tap ring on net sits in a deep n-well, with the n-well ring's taps on well. The
# deep n-well reaches isolation past the ring's centre line and its n-well ring 0.4 um further.
proc rows::isolated {net well groups} {
    return [dict create ring isolated net $net well $well groups $groups]
}

# How far a segment's wells reach past its ring's centre line.
proc rows::outset {segment} {
    variable well_margin
    variable isolation
    if {[dict get $segment ring] eq "isolated"} {
        return [expr {$isolation + 0.4}]
    }
    return $well_margin
}

proc rows::matched {ring net lower upper} {
    return [dict create ring $ring net $net lower $lower upper $upper]
}

proc rows::band {matched lower upper} {
    return [dict create matched $matched lower $lower upper $upper]
}

# Places groups from x, with the channel-side edge of their devices at edge. side is "lower"
# (channel above) or "upper" (channel below). Returns the placed groups, their terminals, the right
# end of the last group and the far edge of the deepest one.
proc rows::place_groups {groups x edge side} {
    variable group_gap
    set terminals {}
    set placed {}
    set cursor $x
    set far $edge
    foreach group $groups {
        set group [face $group [expr {$side eq "lower" ? "up" : "down"}]]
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
        set bar_y [expr {$centre_y + [dict get $group bar_y]}]
        set strap [dict get $group strap]
        set gates [dict get $group gates]
        if {$strap > 0} {
            set gate_x [expr {$centre_x + (0.5 - $nf / 2.0) * $pitch}]
            lappend terminals [list [lindex $gates 0] [expr {$centre_x + $strap}] $bar_y strap $gate_x]
            set gates {}
        }
        set k 0
        foreach net $gates {
            set gate_x [expr {$centre_x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            lappend terminals [list $net $gate_x $bar_y gate]
            incr k
        }
        set cursor [expr {$cursor + 2.0 * $half + $group_gap}]
    }
    return [list $placed $terminals [expr {$cursor - $group_gap}] $far]
}

# Places a segment with its left ring edge at x and the channel-side edge of its devices at edge.
# Returns the placed segment with its terminals and ring box.
proc rows::place_segment {segment x edge side} {
    variable ring_clearance
    variable isolation
    lassign [place_groups [dict get $segment groups] [expr {$x + 0.17 + $ring_clearance}] $edge $side] \
        placed terminals right far
    set right [expr {$right + $ring_clearance + 0.17}]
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
    # the n-well ring's tap runs 0.03 um outside the deep n-well
    if {[dict get $segment ring] eq "isolated"} {
        set offset [expr {$isolation + 0.03}]
        set well_y [expr {$side eq "lower" ? $ring_y + $offset : $ring_y - $offset}]
        lappend terminals [list [dict get $segment well] [expr {[lindex $ring 0] - $isolation + 0.5}] $well_y ring]
    }
    dict set segment groups $placed
    dict set segment terminals $terminals
    dict set segment ring_box $ring
    return $segment
}

# Moves whichever of groups, terminals and ring box a segment dict holds.
proc rows::move_segment {segment dx dy} {
    if {[dict exists $segment groups]} {
        dict set segment groups [lmap group [dict get $segment groups] {
            dict set group x [expr {[dict get $group x] + $dx}]
            dict set group y [expr {[dict get $group y] + $dy}]
        }]
    }
    if {[dict exists $segment terminals]} {
        dict set segment terminals [lmap terminal [dict get $segment terminals] {
            lset terminal 1 [expr {[lindex $terminal 1] + $dx}]
            lset terminal 2 [expr {[lindex $terminal 2] + $dy}]
            if {[llength $terminal] > 4} {
                lset terminal 4 [expr {[lindex $terminal 4] + $dx}]
            }
            set terminal
        }]
    }
    if {[dict exists $segment ring_box]} {
        lassign [dict get $segment ring_box] x1 y1 x2 y2
        dict set segment ring_box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $segment
}

# DRAWING
proc rows::draw_segment {segment} {
    variable well_margin
    variable isolation
    foreach group [dict get $segment groups] {
        set name [group_cell $group]
        box [snap [dict get $group x]]um [snap [dict get $group y]]um \
            [snap [dict get $group x]]um [snap [dict get $group y]]um
        if {[string match res_* [dict get $group type]]} {
            getcell $name 90 child 0 0
        } else {
            getcell $name child 0 0
        }
    }
    lassign [dict get $segment ring_box] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    # deep n-well with its n-well ring and taps
    if {[dict get $segment ring] eq "isolated"} {
        box [snap [expr {$x1 - $isolation}]]um [snap [expr {$y1 - $isolation}]]um \
            [snap [expr {$x2 + $isolation}]]um [snap [expr {$y2 + $isolation}]]um
        sky130::deep_nwell_draw
    }
    if {[dict get $segment ring] ne "ntap"} {
        set parameters [dict merge $sky130::ruleset [sky130::sky130_fd_pr__nfet_01v8_defaults] \
            {plus_diff_type psd plus_contact_type psc sub_type psub}]
    } else {
        set parameters [dict merge $sky130::ruleset [sky130::sky130_fd_pr__pfet_01v8_defaults] \
            {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    }
    box [snap $centre_x]um [snap $centre_y]um [snap $centre_x]um [snap $centre_y]um
    sky130::guard_ring [snap $width] [snap $height] $parameters
}

# Metal1 pad and via1 on a terminal. Strips and ring walls run vertically, gate bars and ring edges
# horizontally. A strap joins a short finger's gate to its pad.
proc rows::draw_terminal {terminal} {
    lassign $terminal net x y kind from
    switch $kind {
        strip {centred metal1 $x $y 0.13 0.16}
        gate {centred metal1 $x $y 0.18 0.13}
        strap {
            rect metal1 $from [expr {$y - 0.115}] $x [expr {$y + 0.115}]
            centred metal1 $x $y 0.18 0.13
        }
        ring - wall {
            centred mcon $x $y 0.085 0.085
            centred metal1 $x $y 0.13 0.16
        }
    }
    centred via1 $x $y 0.13 0.13
}

# CHANNEL
# Nets that only the lower row uses rank lowest and nets that only the upper row uses rank highest,
# so that stubs of the two rows rarely meet. Within each class nets go in the order given, then by
# name.
proc rows::channel_nets {lower upper order} {
    set below [lsort -unique [lmap terminal $lower {lindex $terminal 0}]]
    set above [lsort -unique [lmap terminal $upper {lindex $terminal 0}]]
    set all [lsort -unique [concat $below $above]]
    set ranked {}
    foreach net $order {
        if {[lsearch -exact $all $net] >= 0 && [lsearch -exact $ranked $net] < 0} {
            lappend ranked $net
        }
    }
    foreach net $all {
        if {[lsearch -exact $ranked $net] < 0} {
            lappend ranked $net
        }
    }
    set nets {}
    foreach class {0 1 2} {
        foreach net $ranked {
            set low [expr {[lsearch -exact $below $net] >= 0}]
            set high [expr {[lsearch -exact $above $net] >= 0}]
            if {($class == 0 && !$high) || ($class == 1 && $low && $high) || ($class == 2 && !$low)} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Lowest shift, on the 0.05 um grid, that keeps every stub of an upper segment clear of every stub of
# the lower row that it would meet. Stubs of both rows share metal2 in the channel, and two stubs at
# one place meet unless the upper one's net ranks above the lower one's, which its track then lies
# above. Each such pair forbids an interval of shifts, and the lowest shift outside all of them wins.
proc rows::clear_shift {terminals lower_terminals ranks} {
    variable stub_width
    variable stub_space
    set forbidden {}
    foreach upper $terminals {
        lassign $upper upper_net upper_x
        set upper_rank [dict get $ranks $upper_net]
        foreach lower $lower_terminals {
            lassign $lower lower_net lower_x
            if {$upper_net eq $lower_net} {
                # stubs of one net meet on its track, and must not stand there a notch apart
                set limit [expr {$stub_width + 0.14}]
            } elseif {$upper_rank <= [dict get $ranks $lower_net]} {
                set limit [expr {$stub_width + $stub_space}]
            } else {
                continue
            }
            set offset [expr {$lower_x - $upper_x}]
            if {$offset + $limit > 0} {
                lappend forbidden [list [expr {$offset - $limit}] [expr {$offset + $limit}]]
            }
        }
    }
    set dx 0.0
    foreach interval [lsort -real -index 0 $forbidden] {
        lassign $interval from to
        if {$from >= $dx} break
        set dx [expr {max($dx, ceil($to / 0.05) * 0.05)}]
    }
    return $dx
}

# Tracks by the left-edge rule: in rank order, each net takes the lowest track where its span keeps
# clear of the spans already there and which lies above the track of every lower-row net whose stub
# meets one of its upper-row stubs. clear_shift made every such net rank lower, so it has its track
# already. Spans are the nets' x ranges with their spines. Returns net to track index.
proc rows::assign_tracks {ranked lower upper spines} {
    variable stub_width
    variable stub_space
    # clear_shift may leave stubs exactly the limit apart, which rounding must not count as a meeting
    set limit [expr {$stub_width + $stub_space - 0.001}]
    set spans {}
    foreach terminal [concat $lower $upper] {
        lassign $terminal net x
        dict lappend spans $net $x
    }
    dict for {net x} $spines {
        if {[dict exists $spans $net]} {
            dict lappend spans $net $x
        }
    }
    set below {}
    foreach terminal $upper {
        lassign $terminal upper_net upper_x
        foreach lower_terminal $lower {
            lassign $lower_terminal lower_net lower_x
            if {$upper_net ne $lower_net && abs($upper_x - $lower_x) < $limit} {
                dict lappend below $upper_net $lower_net
            }
        }
    }
    set tracks {}
    set used {}
    foreach net $ranked {
        if {![dict exists $spans $net]} continue
        set xs [lsort -real [dict get $spans $net]]
        set from [lindex $xs 0]
        set to [lindex $xs end]
        set floor 0
        if {[dict exists $below $net]} {
            foreach other [dict get $below $net] {
                set floor [expr {max($floor, [dict get $tracks $other] + 1)}]
            }
        }
        # metal3 reaches 0.3 um past the span's ends and keeps 0.3 um from the next span
        for {set track $floor} {1} {incr track} {
            set clear 1
            foreach span [expr {[dict exists $used $track] ? [dict get $used $track] : {}}] {
                lassign $span left right
                if {$from < $right + 0.9 && $to > $left - 0.9} {
                    set clear 0
                    break
                }
            }
            if {$clear} break
        }
        dict set tracks $net $track
        dict lappend used $track [list $from $to]
    }
    return $tracks
}

# Draws one band's channel. Spines are extra points on their nets' tracks, and each net is labelled
# where its track begins in the first band that draws it.
proc rows::draw_channel {terminals track_y ports spines labelled_name} {
    variable track_width
    variable stub_width
    upvar $labelled_name labelled
    set spans {}
    foreach terminal $terminals {
        lassign $terminal net x y
        set track [dict get $track_y $net]
        draw_terminal $terminal
        set y1 [expr {min($y, $track) - 0.2}]
        set y2 [expr {max($y, $track) + 0.2}]
        rect metal2 [expr {$x - $stub_width / 2.0}] $y1 [expr {$x + $stub_width / 2.0}] $y2
        centred via2 $x $track 0.14 0.14
        dict lappend spans $net $x
    }
    dict for {net y} $track_y {
        set xs [dict get $spans $net]
        if {[dict exists $spines $net]} {
            lappend xs [dict get $spines $net]
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        rect metal3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
        if {[lsearch -exact $labelled $net] >= 0} continue
        lappend labelled $net
        box [snap $x1]um [snap [expr {$y - $track_width / 2.0}]]um \
            [snap [expr {$x1 + 0.4}]]um [snap [expr {$y + $track_width / 2.0}]]um
        label $net c metal3
        set position [lsearch -exact $ports $net]
        if {$position >= 0} {
            port make [expr {$position + 1}]
        }
    }
}

# BANDS
# Places a band along x, with the channel-side edge of both rows at y = 0. Upper segments and the
# upper halves of arrays are lifted over the channel once its tracks are known.
proc rows::place_band {band order} {
    variable segment_gap
    variable ring_clearance
    variable well_margin
    # ranks
    set lower_terminals {}
    set upper_terminals {}
    foreach matched [dict get $band matched] {
        lappend lower_terminals {*}[lindex [place_groups [dict get $matched lower] 0 0 lower] 1]
        lappend upper_terminals {*}[lindex [place_groups [dict get $matched upper] 0 0 upper] 1]
        lappend lower_terminals [list [dict get $matched net]]
    }
    foreach segment [dict get $band lower] {
        lappend lower_terminals {*}[dict get [place_segment $segment 0 0 lower] terminals]
    }
    foreach segment [dict get $band upper] {
        lappend upper_terminals {*}[dict get [place_segment $segment 0 0 upper] terminals]
    }
    set ranked [channel_nets $lower_terminals $upper_terminals $order]
    set ranks {}
    set index 0
    foreach net $ranked {
        dict set ranks $net $index
        incr index
    }
    # arrays, with the upper half moved along until its stubs clear the lower half's
    set x 0.0
    set arrays {}
    set lower_terminals {}
    foreach matched [dict get $band matched] {
        set start [expr {$x + 0.17 + $ring_clearance}]
        lassign [place_groups [dict get $matched lower] $start 0.0 lower] lower_groups lower_part lower_right far
        lassign [place_groups [dict get $matched upper] $start 0.0 upper] - upper_part
        set shift [clear_shift $upper_part $lower_part $ranks]
        lassign [place_groups [dict get $matched upper] [expr {$start + $shift}] 0.0 upper] \
            upper_groups upper_part upper_right top
        set right [expr {max($lower_right, $upper_right) + $ring_clearance + 0.17}]
        lappend arrays [dict create ring [dict get $matched ring] net [dict get $matched net] \
            lower_groups $lower_groups lower_terminals $lower_part upper_groups $upper_groups \
            upper_terminals $upper_part left $x right $right far $far top $top]
        lappend lower_terminals {*}$lower_part
        set x [expr {$right + $segment_gap}]
    }
    set first_upper $x
    # lower row
    set placed_lower {}
    foreach segment [dict get $band lower] {
        set extra [expr {[outset $segment] - $well_margin}]
        set segment [place_segment $segment [expr {$x + $extra}] 0.0 lower]
        lappend placed_lower $segment
        lappend lower_terminals {*}[dict get $segment terminals]
        set x [expr {[lindex [dict get $segment ring_box] 2] + $extra + $segment_gap}]
    }
    # upper row
    set placed_upper {}
    set x $first_upper
    foreach segment [dict get $band upper] {
        set extra [expr {[outset $segment] - $well_margin}]
        set segment [place_segment $segment [expr {$x + $extra}] 0.0 upper]
        set segment [move_segment $segment [clear_shift [dict get $segment terminals] $lower_terminals $ranks] 0]
        lappend placed_upper $segment
        set x [expr {[lindex [dict get $segment ring_box] 2] + $extra + $segment_gap}]
    }
    return [dict create arrays $arrays lower $placed_lower upper $placed_upper ranked $ranked]
}

# All terminals of a placed band, lower row first, with nets that need no track left out.
proc rows::band_terminals {band {local {}}} {
    set lower {}
    set upper {}
    foreach matched [dict get $band arrays] {
        lappend lower {*}[dict get $matched lower_terminals]
        lappend upper {*}[dict get $matched upper_terminals]
    }
    foreach segment [dict get $band lower] {
        lappend lower {*}[dict get $segment terminals]
    }
    foreach segment [dict get $band upper] {
        lappend upper {*}[dict get $segment terminals]
    }
    set kept {}
    foreach row [list $lower $upper] {
        lappend kept [lmap terminal $row {
            if {[lsearch -exact $local [lindex $terminal 0]] >= 0} continue
            set terminal
        }]
    }
    return $kept
}

# Gives the band its tracks and lifts its upper row over the channel. Returns the band as segments
# ready to draw, its terminals, the tracks' y, and its vertical extent, wells included.
proc rows::route_band {band spines local} {
    variable track_pitch
    variable channel_margin
    variable ring_clearance
    variable well_margin
    lassign [band_terminals $band $local] lower upper
    set walls [lmap matched [dict get $band arrays] {
        list [dict get $matched net] [expr {[dict get $matched left] + 0.085}]
    }]
    set ranked [lmap net [dict get $band ranked] {
        if {[lsearch -exact $local $net] >= 0} continue
        set net
    }]
    set tracks [assign_tracks $ranked $lower [concat $upper $walls] $spines]
    set count 1
    foreach track [dict values $tracks] {
        set count [expr {max($count, $track + 1)}]
    }
    # channel
    set lower_top [expr {$ring_clearance + 0.17 + 0.2}]
    set track_bottom [expr {$lower_top + $channel_margin}]
    set channel_top [expr {$track_bottom + ($count - 1) * $track_pitch + $channel_margin}]
    set track_y {}
    dict for {net track} $tracks {
        dict set track_y $net [expr {$track_bottom + $track * $track_pitch}]
    }
    # the upper ring's lower edge, nwell included, sits on the channel's top
    set edge [expr {$channel_top + $well_margin + 0.2 + 0.17 + $ring_clearance}]
    set segments [dict get $band lower]
    foreach segment [dict get $band upper] {
        lappend segments [move_segment $segment 0 [expr {$edge + [outset $segment] - $well_margin}]]
    }
    # arrays, with a ring round both halves whose wall meets the net's track across the channel
    set inset 0.085
    foreach matched [dict get $band arrays] {
        set net [dict get $matched net]
        set ring [list [expr {[dict get $matched left] + $inset}] \
            [expr {[dict get $matched far] - $ring_clearance - $inset}] \
            [expr {[dict get $matched right] - $inset}] \
            [expr {[dict get $matched top] + $edge + $ring_clearance + $inset}]]
        set half [move_segment [dict create groups [dict get $matched upper_groups] \
            terminals [dict get $matched upper_terminals]] 0 $edge]
        set terminals [concat [dict get $matched lower_terminals] [dict get $half terminals] \
            [list [list $net [lindex $ring 0] [dict get $track_y $net] wall]]]
        lappend segments [dict create ring [dict get $matched ring] net $net \
            groups [concat [dict get $matched lower_groups] [dict get $half groups]] \
            terminals $terminals ring_box $ring]
    }
    set bottom 0.0
    set top $channel_top
    foreach segment $segments {
        lassign [dict get $segment ring_box] x1 y1 x2 y2
        set bottom [expr {min($bottom, $y1 - $inset - [outset $segment])}]
        set top [expr {max($top, $y2 + $inset + [outset $segment])}]
    }
    set terminals {}
    foreach segment $segments {
        foreach terminal [dict get $segment terminals] {
            if {[lsearch -exact $local [lindex $terminal 0]] < 0} {
                lappend terminals $terminal
            }
        }
    }
    return [dict create segments $segments terminals $terminals track_y $track_y bottom $bottom top $top]
}

proc rows::move_band {band dy} {
    dict set band segments [lmap segment [dict get $band segments] {move_segment $segment 0 $dy}]
    dict set band terminals [dict get [move_segment [dict create terminals [dict get $band terminals]] 0 $dy] \
        terminals]
    dict for {net y} [dict get $band track_y] {
        dict set band track_y $net [expr {$y + $dy}]
    }
    foreach key {bottom top} {
        dict set band $key [expr {[dict get $band $key] + $dy}]
    }
    return $band
}

# SPINES
# Each net in more than one band gets a metal4 spine near the middle of its terminals, one spine
# pitch clear of every other spine.
proc rows::spines {bands local} {
    variable spine_pitch
    set found {}
    set xs {}
    set index 0
    foreach band $bands {
        foreach terminal [concat {*}[band_terminals $band $local]] {
            lassign $terminal net x
            dict lappend xs $net $x
            if {![dict exists $found $net] || [lindex [dict get $found $net] end] != $index} {
                dict lappend found $net $index
            }
        }
        incr index
    }
    set spines {}
    set taken {}
    foreach net [dict keys $found] {
        if {[llength [dict get $found $net]] < 2} continue
        set sorted [lsort -real [dict get $xs $net]]
        set middle [expr {round([lindex $sorted [expr {[llength $sorted] / 2}]] / $spine_pitch)}]
        for {set k 0} {1} {incr k} {
            set slot [expr {$middle + ($k % 2 ? ($k + 1) / 2 : -$k / 2)}]
            if {[lsearch -exact $taken $slot] < 0} break
        }
        lappend taken $slot
        dict set spines $net [expr {$slot * $spine_pitch}]
    }
    return $spines
}

# CELL
# bands is a list of bands, bottom to top. ports is the netlist's port order, and order the rank
# preferred in every channel. A net with a single terminal that is no port needs no track.
proc rows::stack {cell bands ports order} {
    variable band_gap
    variable spine_width
    set placed [lmap band $bands {place_band $band $order}]
    set count {}
    foreach band $placed {
        foreach terminal [concat {*}[band_terminals $band]] {
            dict incr count [lindex $terminal 0]
        }
    }
    set local [dict keys [dict filter $count script {net n} {
        expr {$n == 1 && [lsearch -exact $ports $net] < 0}
    }]]
    set spines [spines $placed $local]
    set routed {}
    foreach band $placed {
        set band [route_band $band $spines $local]
        if {[llength $routed]} {
            set band [move_band $band [expr {[dict get [lindex $routed end] top] + $band_gap - [dict get $band bottom]}]]
        }
        lappend routed $band
        puts [format "band %d: %d tracks for %d nets, y %.2f to %.2f um" [llength $routed] \
            [llength [lsort -unique [dict values [dict get $band track_y]]]] [dict size [dict get $band track_y]] \
            [dict get $band bottom] [dict get $band top]]
    }
    # device cells first, since drawing one switches the edit cell
    foreach band $routed {
        foreach segment [dict get $band segments] {
            foreach group [dict get $segment groups] {
                group_cell $group
            }
        }
    }
    load $cell -silent
    set labelled {}
    set crossings {}
    foreach band $routed {
        foreach segment [dict get $band segments] {
            draw_segment $segment
        }
        set track_y [dict get $band track_y]
        set band_spines [dict filter $spines script {net x} {dict exists $track_y $net}]
        draw_channel [dict get $band terminals] $track_y $ports $band_spines labelled
        dict for {net x} $band_spines {
            dict lappend crossings $net [dict get $track_y $net]
        }
    }
    dict for {net x} $spines {
        set ys [lsort -real [dict get $crossings $net]]
        rect metal4 [expr {$x - $spine_width / 2.0}] [expr {[lindex $ys 0] - $spine_width / 2.0}] \
            [expr {$x + $spine_width / 2.0}] [expr {[lindex $ys end] + $spine_width / 2.0}]
        foreach y $ys {
            centred via3 $x $y 0.16 0.16
        }
    }
    select top cell
    return [box values]
}

# One band: lower and upper are lists of segments, left to right.
proc rows::build {cell lower upper ports order} {
    return [stack $cell [list [band {} $lower $upper]] $ports $order]
}
