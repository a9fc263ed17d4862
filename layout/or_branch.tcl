# Input branch of the OR neuron, drawn from sizes.toml.

namespace eval or_branch {}

# ABBA order of units of two devices, for common centroid in one row.
proc or_branch::pattern {a b units} {
    set order {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        lappend order [lindex [list $a $b $b $a] [expr {$i % 4}]]
    }
    return $order
}

# Units of two fingers share their drain, and the ends carry a dummy each.
proc or_branch::matched {type w l rail units} {
    set strips [list $rail $rail]
    set gates [list $rail]
    foreach unit $units {
        lassign $unit drain gate
        lappend strips $drain $rail
        lappend gates $gate $gate
    }
    lappend strips $rail
    lappend gates $rail
    return [rows::group $type $w $l $strips $gates]
}

# n fingers of one device on a shared source, with a dummy at the outer end: the dummy is first for
# side left and last for side right.
proc or_branch::flank {type w l rail drain gate n side} {
    set strips [list $rail $rail]
    set gates [list $rail]
    for {set k 1} {$k <= $n} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $rail}]
        lappend gates $gate
    }
    if {$side eq "right"} {
        set strips [lreverse $strips]
        set gates [lreverse $gates]
    }
    return [rows::group $type $w $l $strips $gates]
}

# A series chain from the rail to the drain, its inner nodes named drain_1 and up, with a dummy at
# the outer end.
proc or_branch::chain {type w l rail drain gate n side} {
    set strips [list $rail $rail]
    set gates [list $rail]
    for {set k 1} {$k < $n} {incr k} {
        lappend strips ${drain}_$k
    }
    lappend strips $drain
    for {set k 1} {$k <= $n} {incr k} {
        lappend gates $gate
    }
    if {$side eq "right"} {
        set strips [lreverse $strips]
        set gates [lreverse $gates]
    }
    return [rows::group $type $w $l $strips $gates]
}

proc or_branch::single {type w l source gate drain} {
    return [rows::group $type $w $l [list $source $drain] [list $gate]]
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

proc or_branch::draw {sizes} {
    foreach group {mirror copies references cascode inverter_n inverter_p switch_n switch_p
                   logic_n logic_p clamp_n clamp_p powerdown_n powerdown_p} {
        set $group [list [dict get $sizes or_branch.$group.w] [dict get $sizes or_branch.$group.l]]
        lassign [set $group] $group.w $group.l
    }
    set mirror_fingers [dict get $sizes or_branch.mirror.fingers]
    set copy_fingers [dict get $sizes or_branch.copies.fingers]
    set reference_series [dict get $sizes or_branch.references.series]

    # MATCHED GROUPS
    set units {}
    foreach net [pattern sum no [expr {$mirror_fingers / 2}]] {
        lappend units [list $net sum]
    }
    set mirror [matched nfet ${mirror.w} ${mirror.l} vss $units]
    set comparator_copy [flank nfet ${copies.w} ${copies.l} vss ca sum $copy_fingers left]
    set sum_copy [flank nfet ${copies.w} ${copies.l} vss ns sum $copy_fingers right]
    set matched_n [rows::segment ptap vss [list $mirror $comparator_copy $sum_copy]]
    set comparator_reference [chain pfet ${references.w} ${references.l} vdd pc bank $reference_series left]
    set sum_reference [chain pfet ${references.w} ${references.l} vdd ps bank $reference_series right]
    set matched_p [rows::segment ntap vdd [list $comparator_reference $sum_reference]]

    # COMPARATOR, CLAMPS AND POWER-DOWN
    set n_list {}
    set p_list [list [single pfet ${cascode.w} ${cascode.l} pc vcasp ca]]
    lappend n_list [single nfet ${clamp_n.w} ${clamp_n.l} ca clamp_low vdd]
    lappend p_list [single pfet ${clamp_p.w} ${clamp_p.l} ca clamp_high vss]
    lappend n_list [single nfet ${powerdown_n.w} ${powerdown_n.l} vss en_b sum]
    lappend p_list [single pfet ${powerdown_p.w} ${powerdown_p.l} vdd en ca]
    inverter n_list p_list ca s_a $inverter_n $inverter_p
    inverter n_list p_list s_a s_ab $inverter_n $inverter_p

    # STEERING
    inverter n_list p_list s_ab s_a_late $logic_n $logic_p
    pair n_list p_list s_a s_a_late sum ns ps co co_dump $switch_n $switch_p $logic_n $logic_p
    inverter n_list p_list g g_b $logic_n $logic_p
    inverter n_list p_list g_b g_late $logic_n $logic_p
    pair n_list p_list g g_late out no ref y y_dump $switch_n $switch_p $logic_n $logic_p

    set small_n [rows::segment ptap vss $n_list]
    set small_p [rows::segment ntap vdd $p_list]
    set ports {sum y y_dump co co_dump ref g s_a s_ab bank vcasp clamp_low clamp_high en en_b vdd vss}
    return [rows::build or_branch [list $matched_n $small_n] [list $matched_p $small_p] $ports \
        {vss sum no ns ca s_a s_ab co co_dump y y_dump g en_b clamp_low clamp_high vdd bank pc ps vcasp ref en}]
}
