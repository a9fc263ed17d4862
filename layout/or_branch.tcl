# Input branch of the OR neuron, drawn from sizes.toml.

namespace eval or_branch {}

# A series chain of n segments from source to drain on one diffusion, inner strips named after the drain.
proc or_branch::chain {type w l source gate drain n} {
    set strips [list $source]
    for {set j 1} {$j < $n} {incr j} {
        lappend strips "${drain}_$j"
    }
    lappend strips $drain
    return [rows::group $type $w $l $strips [lrepeat $n $gate]]
}

proc or_branch::single {type w l source gate drain} {
    return [rows::group $type $w $l [list $source $drain] [list $gate]]
}

# A wide device of total width w drawn as an even count of fingers of at most widest, with outer on
# both ends of the diffusion and inner between.
proc or_branch::folded {type w l outer gate inner {widest 5.0}} {
    set count [expr {2 * int(ceil($w / (2.0 * $widest)))}]
    set strips [list $outer]
    for {set k 1} {$k <= $count} {incr k} {
        lappend strips [expr {$k % 2 ? $inner : $outer}]
    }
    return [rows::group $type [rows::snap [expr {$w / $count}]] $l $strips [lrepeat $count $gate]]
}

# The upper row of a common-centroid array: the lower row turned end for end.
proc or_branch::turned {groups {map {}}} {
    return [lmap group [lreverse $groups] {rows::reversed $group $map}]
}

# LOGIC
# Each adds its NMOS devices to the list named lower and its PMOS devices to the list named upper,
# as the netlist template writes them.
proc or_branch::inverter {lower upper a out n p} {
    upvar $lower n_list $upper p_list
    lassign $n n_w n_l
    lassign $p p_w p_l
    lappend n_list [single nfet $n_w $n_l vss $a $out]
    lappend p_list [single pfet $p_w $p_l vdd $a $out]
}

proc or_branch::nand {lower upper a b out n p} {
    upvar $lower n_list $upper p_list
    lassign $n n_w n_l
    lassign $p p_w p_l
    lappend n_list [rows::group nfet $n_w $n_l [list vss ${out}_stack $out] [list $a $b]]
    lappend p_list [single pfet $p_w $p_l vdd $a $out] [single pfet $p_w $p_l vdd $b $out]
}

proc or_branch::nor {lower upper a b out n p} {
    upvar $lower n_list $upper p_list
    lassign $n n_w n_l
    lassign $p p_w p_l
    lappend n_list [single nfet $n_w $n_l vss $a $out] [single nfet $n_w $n_l vss $b $out]
    lappend p_list [rows::group pfet $p_w $p_l [list vdd ${out}_stack $out] [list $a $b]]
}

# Make-before-break drive of a steering pair from a select and its copy two gates later.
proc or_branch::drive {lower upper a late on_n off_n on_p off_p n p} {
    upvar $lower n_list $upper p_list
    nor n_list p_list $a $late $on_p $n $p
    inverter n_list p_list $on_p $on_n $n $p
    nand n_list p_list $a $late $off_n $n $p
    inverter n_list p_list $off_n $off_p $n $p
}

# A steering pair and its drive: the NMOS copy's drain and the PMOS reference's drain each go to
# the destination or to the dump.
proc or_branch::pair {lower upper select late name n_drain p_drain destination dump switch_n switch_p n p} {
    upvar $lower n_list $upper p_list
    drive n_list p_list $select $late ${name}_on_n ${name}_off_n ${name}_on_p ${name}_off_p $n $p
    lassign $switch_n w l
    lappend n_list [single nfet $w $l $n_drain ${name}_on_n $destination] \
        [single nfet $w $l $n_drain ${name}_off_n $dump]
    lassign $switch_p w l
    lappend p_list [single pfet $w $l $p_drain ${name}_on_p $destination] \
        [single pfet $w $l $p_drain ${name}_off_p $dump]
}

# COMMON CENTROID
# Two rows where each device has a piece in the lower row and a like piece at the mirrored place in
# the upper row, so that all share the array's centroid. A device is {drain gate w l fingers series
# stacked}: parallel chains of segments from the rail, inner nodes named as the netlist template's
# stack (drain_finger_segment) or chain (drain_segment) names them. An even chain splits in its
# middle, odd chains go to the rows finger by finger, and a lone odd finger pairs with the next one of
# its size. A dummy ends each row. Returns the lower and the upper row.
proc or_branch::centroid {type rail devices dummy} {
    set lower {}
    set upper {}
    set waiting {}
    foreach device $devices {
        lassign $device drain gate w l fingers series stacked
        set nodes {}
        for {set f 1} {$f <= $fingers} {incr f} {
            set chain [list $rail]
            for {set k 1} {$k < $series} {incr k} {
                lappend chain [expr {$stacked ? "${drain}_${f}_$k" : "${drain}_$k"}]
            }
            lappend chain $drain
            lappend nodes $chain
        }
        if {$series % 2 == 0} {
            set half [expr {$series / 2}]
            foreach chain $nodes {
                lappend lower [rows::group $type $w $l [lrange $chain 0 $half] [lrepeat $half $gate]]
                lappend upper [rows::group $type $w $l [lreverse [lrange $chain $half end]] [lrepeat $half $gate]]
            }
            continue
        }
        set pieces [lmap chain $nodes {rows::group $type $w $l $chain [lrepeat $series $gate]}]
        if {$fingers % 2} {
            if {[llength $waiting] && [lrange $waiting 0 2] eq [list $w $l $series]} {
                lappend lower [lindex $waiting 3]
                lappend upper [rows::reversed [lindex $pieces 0]]
                set pieces [lrange $pieces 1 end]
                set waiting {}
            } else {
                set waiting [list $w $l $series [lindex $pieces end]]
                set pieces [lrange $pieces 0 end-1]
            }
        }
        set half [expr {[llength $pieces] / 2}]
        foreach down [lrange $pieces 0 $half-1] up [lrange $pieces $half end] {
            lappend lower $down
            lappend upper [rows::reversed $up]
        }
    }
    if {[llength $waiting]} {
        error "or_branch: a lone finger of [lrange $waiting 0 1] has no partner in its array"
    }
    return [list [concat [list $dummy] $lower [list $dummy]] [concat [list $dummy] [lreverse $upper] [list $dummy]]]
}

proc or_branch::draw {sizes} {
    set groups {mirror output_copy comparator_copy or_sum_copy cascode_n comparator_cascode or_sum_cascode
                cascode_replica follower sink damping_resistor damping_capacitor comparator_reference references
                hysteresis cascode bias_copy inverter_n inverter_p switch_n switch_p logic_n logic_p clamp_n clamp_p
                powerdown_n powerdown_p}
    foreach group $groups {
        set $group [list [dict get $sizes or_branch.$group.w] [dict get $sizes or_branch.$group.l]]
        lassign [set $group] $group.w $group.l
        foreach key {fingers series} {
            set $group.$key [expr {[dict exists $sizes or_branch.$group.$key] ?
                [dict get $sizes or_branch.$group.$key] : 1}]
        }
    }
    set resistor_device [dict get $sizes or_branch.damping_resistor.device]

    # MATCHED NMOS ARRAY
    # The input device, its copies and the cascode gate's replica
    set devices {}
    foreach {drain gate group} {md line mirror od line output_copy sd line or_sum_copy cd line comparator_copy
                                cf cf mirror} {
        lappend devices [list $drain $gate [set $group.w] [set $group.l] [set $group.fingers] [set $group.series] 1]
    }
    lassign [centroid nfet vss $devices [single nfet ${mirror.w} ${mirror.l} vss vss vss]] lower upper
    set matched_n [rows::matched ptap vss $lower $upper]

    # CASCODES
    set cascodes [rows::segment ptap vss [list \
        [single nfet ${cascode_n.w} ${cascode_n.l} md vcas sum] \
        [single nfet ${cascode_n.w} ${cascode_n.l} od vcas no] \
        [single nfet ${or_sum_cascode.w} ${or_sum_cascode.l} sd vcas ns] \
        [single nfet ${comparator_cascode.w} ${comparator_cascode.l} cd vcas ca] \
        [single nfet ${cascode_replica.w} ${cascode_replica.l} cf vcas vcas]]]

    # MATCHED PMOS ARRAY
    # The comparator and OR-sum references on the bank gate
    set devices [list \
        [list pc bank ${comparator_reference.w} ${comparator_reference.l} ${comparator_reference.fingers} \
            ${comparator_reference.series} 1] \
        [list ps bank ${references.w} ${references.l} 1 ${references.series} 0]]
    lassign [centroid pfet vdd $devices \
        [single pfet ${comparator_reference.w} ${comparator_reference.l} vdd vdd vdd]] lower upper
    set matched_p [rows::matched ntap vdd $lower $upper]

    # BIAS COPIES
    # They need not match, so they sit beside the array, one in each row.
    set bias_copy_n [rows::segment ntap vdd [list [single pfet ${bias_copy.w} ${bias_copy.l} vdd bank nb]]]
    set bias_copy_c [rows::segment ntap vdd [list [single pfet ${bias_copy.w} ${bias_copy.l} vdd bank vcas]]]

    # FOLLOWER
    # Its parallel fingers are drawn with the line on both ends of the diffusion.
    set follower [rows::isolated line vdd [list \
        [folded nfet [expr {${follower.w} * ${follower.fingers}}] ${follower.l} line sum vdd]]]

    # SINK, BIAS DIODE AND DAMPING
    # The bias diode shares its source with the line's sink fingers.
    set strips {nb vss}
    for {set k 1} {$k <= ${sink.fingers}} {incr k} {
        lappend strips [expr {$k % 2 ? "line" : "vss"}]
    }
    set sink [rows::segment ptap vss [list \
        [rows::group nfet ${sink.w} ${sink.l} $strips [lrepeat [expr {${sink.fingers} + 1}] nb]]]]
    set damping [rows::segment ptap vss [list \
        [rows::resistor $resistor_device ${damping_resistor.w} ${damping_resistor.l} {sum damp}] \
        [single nfet ${damping_capacitor.w} ${damping_capacitor.l} vss damp vss]]]
    set powerdown [rows::segment ptap vss [list \
        [rows::group nfet ${powerdown_n.w} ${powerdown_n.l} {sum vss line} {en_b en_b}] \
        [rows::group nfet ${powerdown_n.w} ${powerdown_n.l} {nb vss vcas} {en_b en_b}]]]

    # COMPARATOR HYSTERESIS
    # The chain is turned end for end, so that hy starts at the left under the comparator's switches
    # and its capacitance, which it shares with ca at each switch, stays small.
    set hysteresis_chain [rows::segment ptap vss [list [rows::reversed \
        [chain nfet ${hysteresis.w} ${hysteresis.l} vss nb hy ${hysteresis.series}]]]]

    # COMPARATOR AND CLAMPS
    # The hysteresis switches share their strip on hy. The cascode's fingers keep the comparator node
    # off the ends of their diffusion, which holds its capacitance low.
    set n_list [list [single nfet ${clamp_n.w} ${clamp_n.l} ca clamp_low vdd] \
        [rows::group nfet ${switch_n.w} ${switch_n.l} {ca hy vdd} {s_a s_ab}]]
    set p_list [list [folded pfet ${cascode.w} ${cascode.l} pc vcasp ca] \
        [single pfet ${clamp_p.w} ${clamp_p.l} ca clamp_high vss] \
        [single pfet ${powerdown_p.w} ${powerdown_p.l} vdd en ca]]
    inverter n_list p_list ca s_a $inverter_n $inverter_p
    inverter n_list p_list s_a s_ab $inverter_n $inverter_p
    set comparator [list [rows::segment ntap vdd $p_list] [rows::segment ptap vss $n_list]]

    # STEERING
    # Each pair with its drive is a segment of NMOS and one of PMOS side by side, which keeps the
    # spans of their nets short in the channel.
    set n_list {}
    set p_list {}
    inverter n_list p_list s_ab s_a_late $logic_n $logic_p
    pair n_list p_list s_a s_a_late sum ns ps co co_dump $switch_n $switch_p $logic_n $logic_p
    set sum_steering [list [rows::segment ptap vss $n_list] [rows::segment ntap vdd $p_list]]
    set n_list {}
    set p_list {}
    inverter n_list p_list g g_b $logic_n $logic_p
    inverter n_list p_list g_b g_late $logic_n $logic_p
    pair n_list p_list g g_late out no ref y y_dump $switch_n $switch_p $logic_n $logic_p
    set out_steering [list [rows::segment ntap vdd $p_list] [rows::segment ptap vss $n_list]]

    # FLOOR PLAN
    # Bands from the bottom. The arrays are the widest rows, so the cascodes join the logic band. The
    # follower's deep n-well keeps 4.5 um from every other n-well, so it sits between NMOS segments
    # at the end of its row and faces the line's sink, which ends the other row. The hysteresis chain
    # is nearly as wide as the cell, so it has a band of its own.
    set ports {sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss}
    set bands [list \
        [rows::band [list $matched_n] {} {}] \
        [rows::band [list $matched_p] [list $bias_copy_n] [list $bias_copy_c]] \
        [rows::band {} [concat $comparator $sum_steering [list $powerdown $sink]] \
            [concat $out_steering [list $damping $follower $cascodes]]] \
        [rows::band {} [list $hysteresis_chain] {}]]
    return [rows::stack or_branch $bands $ports \
        {vss md_1_1 od_1_1 sd_1_1 cd_1_1 cf_1_1 md od sd cd cf line vcas sum damp nb ca hy ns no en_b s_a s_ab
         co co_dump y y_dump g clamp_low clamp_high vdd bank pc ps ps_1 vcasp ref en}]
}
