# Input branch of the OR neuron, drawn from sizes.toml.

namespace eval or_branch {}

# A diffusion run from a rail strip: each piece is n fingers of one device, in units of two fingers
# that share the drain. A piece of odd n ends on its drain. A finger of a piece with series s is s
# segments, whose inner strips are named after the drain, the tag and the finger.
proc or_branch::run {type w l rail pieces {tag ""}} {
    set strips [list $rail]
    set gates {}
    foreach piece $pieces {
        lassign $piece drain gate n series
        if {$series eq ""} {
            set series 1
        }
        for {set k 1} {$k <= $n} {incr k} {
            for {set j 1} {$j < $series} {incr j} {
                lappend gates $gate
                lappend strips "${drain}_${tag}${k}_$j"
            }
            lappend gates $gate
            lappend strips [expr {$k % 2 ? $drain : $rail}]
        }
    }
    return [rows::group $type $w $l $strips $gates]
}

# A series chain of n segments from source to drain on one diffusion, inner strips named after the drain.
proc or_branch::chain {type w l source gate drain n} {
    set strips [list $source]
    for {set j 1} {$j < $n} {incr j} {
        lappend strips "${drain}_$j"
    }
    lappend strips $drain
    return [rows::group $type $w $l $strips [lrepeat $n $gate]]
}

# Element k of n of a series chain from the rail to the drain, its inner nodes named drain_1 and up
# as the netlist template names them.
proc or_branch::link {type w l rail drain gate k n} {
    set source [expr {$k == 1 ? $rail : "${drain}_[expr {$k - 1}]"}]
    set end [expr {$k == $n ? $drain : "${drain}_$k"}]
    return [single $type $w $l $source $gate $end]
}

proc or_branch::single {type w l source gate drain} {
    return [rows::group $type $w $l [list $source $drain] [list $gate]]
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

proc or_branch::draw {sizes} {
    foreach group {mirror output_copy copies cascode_n copy_cascode references bank_copy floor_copy ota_tail
                   ota_pair ota_load degeneration zero_mirror zero gate_capacitor floor floor_diode slew_up bypass
                   hysteresis cascode inverter_n inverter_p switch_n switch_p logic_n logic_p clamp_n clamp_p
                   powerdown_n powerdown_p} {
        set $group [list [dict get $sizes or_branch.$group.w] [dict get $sizes or_branch.$group.l]]
        lassign [set $group] $group.w $group.l
    }
    set mirror_fingers [dict get $sizes or_branch.mirror.fingers]
    set mirror_series [dict get $sizes or_branch.mirror.series]
    set output_series [dict get $sizes or_branch.output_copy.series]
    set copy_fingers [dict get $sizes or_branch.copies.fingers]
    set copy_series [dict get $sizes or_branch.copies.series]
    set bank_copy_series [dict get $sizes or_branch.bank_copy.series]
    set floor_copy_series [dict get $sizes or_branch.floor_copy.series]
    set reference_series [dict get $sizes or_branch.references.series]
    set degeneration_series [dict get $sizes or_branch.degeneration.series]
    set hysteresis_series [dict get $sizes or_branch.hysteresis.series]
    set zero_fingers [dict get $sizes or_branch.zero.fingers]
    set capacitor_fingers [dict get $sizes or_branch.gate_capacitor.fingers]
    if {$mirror_fingers % 2} {
        error "or_branch: mirror.fingers $mirror_fingers is odd"
    }

    # MATCHED NMOS ARRAY
    # The lower row is a dummy with half of M, then C, then half of O with a dummy, each on a
    # diffusion of its own. The upper row is the same turned end for end with S for C, so that M and
    # O have half their fingers in either row at mirrored places and C and S share the middle column.
    # Stacked fingers keep their segments side by side on the diffusion; the rows' inner strips carry
    # the row's tag so that no two share a net.
    set half [expr {$mirror_fingers / 2}]
    foreach tag {a b} copy {cd sd} {
        set mirror_row($tag) [list \
            [run nfet ${mirror.w} ${mirror.l} vss [list {vss vss 1} [list md fast $half $mirror_series]] $tag] \
            [run nfet ${copies.w} ${copies.l} vss [list [list $copy gate $copy_fingers $copy_series]] $tag] \
            [run nfet ${output_copy.w} ${output_copy.l} vss [list [list od gate $half $output_series] {vss vss 1}] $tag]]
    }
    set matched_n [rows::matched ptap vss $mirror_row(a) [turned $mirror_row(b)]]

    # MATCHED PMOS ARRAY
    # The chains' odd elements fill the lower row and their even elements the upper row, each
    # element a diffusion of its own. PC comes first in the lower row and PS in the upper, and each
    # row is symmetric about the middle, so that both chains have the array's centroid in x and
    # the same one in y. A dummy ends each row.
    set dummy [single pfet ${references.w} ${references.l} vdd vdd vdd]
    foreach row {1 2} {
        set first [expr {$row == 1 ? "pc" : "ps"}]
        set second [expr {$row == 1 ? "ps" : "pc"}]
        set left {}
        set right {}
        for {set k $row} {$k <= $reference_series} {incr k 2} {
            lappend left [link pfet ${references.w} ${references.l} vdd $first bank $k $reference_series]
            set right [linsert $right 0 [rows::reversed \
                [link pfet ${references.w} ${references.l} vdd $second bank $k $reference_series]]]
        }
        set reference_row($row) [concat [list $dummy] $left $right [list $dummy]]
    }
    set matched_p [rows::matched ntap vdd $reference_row(1) $reference_row(2)]

    # REGULATION, NMOS
    # bias diode, OTA tails and the two replica sinks, two fingers each on one diffusion
    set tail_strips {vss}
    foreach net {nb ta tb fast pz} {
        lappend tail_strips $net vss
    }
    set zero_strips {vz fast}
    for {set k 1} {$k <= $zero_fingers} {incr k} {
        lappend zero_strips [expr {$k % 2 ? "gate" : "fast"}]
    }
    set degeneration_strips {ta}
    for {set k 1} {$k < $degeneration_series} {incr k} {
        lappend degeneration_strips tb_$k
    }
    lappend degeneration_strips tb
    set cascodes [rows::segment ptap vss [list \
        [single nfet ${cascode_n.w} ${cascode_n.l} md vcasn sum] \
        [single nfet ${copy_cascode.w} ${copy_cascode.l} cd vcasn ca] \
        [single nfet ${copy_cascode.w} ${copy_cascode.l} sd vcasn ns] \
        [single nfet ${cascode_n.w} ${cascode_n.l} od vcasn no]]]
    set zero_n [rows::segment ptap vss [list \
        [single nfet ${slew_up.w} ${slew_up.l} fast sum vdd] \
        [single nfet ${bypass.w} ${bypass.l} gate sum fast] \
        [rows::group nfet ${zero.w} ${zero.l} $zero_strips [lrepeat [expr {$zero_fingers + 1}] vz]] \
        [single nfet ${floor.w} ${floor.l} fast vfl vdd] \
        [single nfet ${floor.w} ${floor.l} fl vfl vfl] \
        [single nfet ${floor_diode.w} ${floor_diode.l} vss fl fl] \
        [rows::group nfet ${powerdown_n.w} ${powerdown_n.l} {gate vss vfl} {en_b en_b}] \
        [rows::group nfet ${powerdown_n.w} ${powerdown_n.l} {sum vss fast} {en_b en_b}] \
        [single nfet ${powerdown_n.w} ${powerdown_n.l} vss en_b nb]]]
    set ota_n [rows::segment ptap vss [list \
        [rows::group nfet ${ota_tail.w} ${ota_tail.l} $tail_strips [lrepeat 10 nb]] \
        [single nfet ${ota_pair.w} ${ota_pair.l} ta sense load] \
        [single nfet ${ota_pair.w} ${ota_pair.l} tb vrn fast]]]
    set degeneration [rows::segment ptap vss [list [rows::group nfet ${degeneration.w} ${degeneration.l} \
        $degeneration_strips [lrepeat $degeneration_series vdd]]]]

    # COMPARATOR HYSTERESIS
    # The chain is turned end for end, so that hy starts at the left under the comparator's switches
    # and its capacitance, which it shares with ca at each switch, stays small.
    set hysteresis_chain [rows::segment ptap vss [list [rows::reversed \
        [chain nfet ${hysteresis.w} ${hysteresis.l} vss nb hy $hysteresis_series]]]]

    # REGULATION, PMOS
    set ota_p [rows::segment ntap vdd [list \
        [rows::group pfet ${ota_load.w} ${ota_load.l} {load vdd fast} {load load}] \
        [rows::group pfet ${zero_mirror.w} ${zero_mirror.l} {pz vdd vz} {pz pz}]]]
    set bank_p [rows::segment ntap vdd [list \
        [chain pfet ${bank_copy.w} ${bank_copy.l} vdd bank nb $bank_copy_series] \
        [chain pfet ${floor_copy.w} ${floor_copy.l} vdd bank vfl $floor_copy_series]]]
    # Each gate capacitor is drawn as split fingers of 1/split its width, in parallel, half of them
    # in either row of a band of their own.
    set split 2
    set total [expr {$capacitor_fingers * $split}]
    set lower_count [expr {($total + 1) / 2}]
    foreach side {lower upper} count [list $lower_count [expr {$total - $lower_count}]] {
        set capacitor($side) {}
        if {$count > 0} {
            set capacitor($side) [list [rows::segment ntap vdd [list \
                [rows::group pfet [expr {${gate_capacitor.w} / $split}] ${gate_capacitor.l} \
                    [lrepeat [expr {$count + 1}] vdd] [lrepeat $count gate]]]]]
        }
    }

    # COMPARATOR, CLAMPS AND POWER-DOWN
    # The hysteresis switches share their strip on hy.
    set n_list [list [single nfet ${clamp_n.w} ${clamp_n.l} ca clamp_low vdd] \
        [rows::group nfet ${switch_n.w} ${switch_n.l} {ca hy vdd} {s_a s_ab}]]
    set p_list [list [single pfet ${cascode.w} ${cascode.l} pc vcasp ca] \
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
    # Bands from the bottom. Rows of short devices, whose stubs are dense, face rows of long ones.
    # The hysteresis chain is nearly as wide as the cell, so it has a band of its own. It sits above
    # the comparator, where only the spine of nb grows and those of the regulation's nets do not.
    set ports {sum sense y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp clamp_low clamp_high
               en en_b vdd vss}
    set bands [list \
        [rows::band [list $matched_n] [list $cascodes] {}] \
        [rows::band [list $matched_p] [list $ota_n $zero_n] [list $ota_p $bank_p]] \
        [rows::band {} [concat $comparator $sum_steering $out_steering] [list $degeneration]] \
        [rows::band {} [list $hysteresis_chain] {}] \
        [rows::band {} $capacitor(lower) $capacitor(upper)]]
    return [rows::stack or_branch $bands $ports \
        {vss md od cd sd fast gate vz vfl fl nb ta tb load sum vcasn ca hy ns no en_b s_a s_ab co co_dump
         y y_dump g clamp_low clamp_high vdd bank pc ps vcasp ref en}]
}
