# Reference bank of the OR neuron, drawn from sizes.toml.

namespace eval or_refbank {}
source [file join [file dirname [info script]] or_branch.tcl]

proc or_refbank::draw {sizes} {
    foreach group {unit cascode ota_tail ota_pair degeneration input_capacitor ota_load bias_copy
                   bias_sink casn_replica casn_low vrn_low casp_diode vrp_diode zero_feed zero_mirror zero
                   startup_pull detector threshold logic_n logic_p powerdown_n powerdown_p} {
        set $group [list [dict get $sizes or_refbank.$group.w] [dict get $sizes or_refbank.$group.l]]
        lassign [set $group] $group.w $group.l
    }
    foreach {group key} {unit series bias_copy series zero_feed fingers zero fingers startup_pull fingers detector fingers
                         casp_diode series casn_low series threshold series
                         degeneration series} {
        set $group.$key [dict get $sizes or_refbank.$group.$key]
    }
    if {${zero.fingers} != 1 || ${degeneration.series} != 1} {
        error "or_refbank: the layout draws one zero finger and one degeneration element"
    }
    if {${zero_feed.w} != ${bias_sink.w} || ${zero_feed.l} != ${bias_sink.l}} {
        error "or_refbank: the layout draws the zero's feed on the bias sinks' diffusion, so they must match"
    }

    # MATCHED PMOS ARRAY
    # Four rows in two bands. Each unit has one finger in a lower-half row and one in an upper-half
    # row, at places mirrored about the centre of the four rows, so every unit has the array's
    # centroid: rows from the bottom are I R1 R2, R3 R4 T, then those two turned end for end in the
    # reverse order. Pairs of units share their source strip, and a dummy ends each row. A finger of
    # a stacked unit is its segments side by side, inner strips tagged by row.
    set dummy [or_branch::single pfet ${unit.w} ${unit.l} vdd vdd vdd]
    foreach tag {a b c d} units {{di fast d1 bank d2 bank} {d3 bank d4 bank dt bank}
                                 {d3 bank d4 bank dt bank} {di fast d1 bank d2 bank}} {
        lassign $units left left_gate right right_gate single single_gate
        set strips [list $left]
        set gates {}
        for {set j 1} {$j < ${unit.series}} {incr j} {
            lappend strips "${left}_${tag}_$j"
            lappend gates $left_gate
        }
        lappend strips vdd
        lappend gates $left_gate
        for {set j [expr {${unit.series} - 1}]} {$j >= 1} {incr j -1} {
            lappend strips "${right}_${tag}_$j"
            lappend gates $right_gate
        }
        lappend strips $right
        lappend gates $right_gate
        set pair [rows::group pfet ${unit.w} ${unit.l} $strips $gates]
        set strips [list vdd]
        for {set j 1} {$j < ${unit.series}} {incr j} {
            lappend strips "${single}_${tag}_$j"
        }
        lappend strips $single
        set lone [rows::group pfet ${unit.w} ${unit.l} $strips [lrepeat ${unit.series} $single_gate]]
        set row($tag) [list $dummy $pair $lone $dummy]
    }
    set matched_low [rows::matched ntap vdd $row(a) $row(b)]
    set matched_high [rows::matched ntap vdd [or_branch::turned $row(c)] [or_branch::turned $row(d)]]

    # CASCODES
    set cascodes [rows::segment ntap vdd [lmap {source drain} {di iref d1 r1 d2 r2 d3 r3 d4 r4 dt t} {
        or_branch::single pfet ${cascode.w} ${cascode.l} $source vcasp $drain
    }]]

    # OTA AND BIAS COPIES, PMOS
    set casp_strips [list vdd]
    for {set k 1} {$k < ${casp_diode.series}} {incr k} {
        lappend casp_strips vcasp_$k
    }
    lappend casp_strips vcasp
    set casn_strips [list vss]
    for {set k 1} {$k < ${casn_low.series}} {incr k} {
        lappend casn_strips casn_mid_$k
    }
    lappend casn_strips casn_mid
    set threshold_strips [list vss]
    for {set k 1} {$k < ${threshold.series}} {incr k} {
        lappend threshold_strips sink_$k
    }
    lappend threshold_strips sink
    set detector_strips [list flag]
    for {set k 1} {$k <= ${detector.fingers}} {incr k} {
        lappend detector_strips [expr {$k % 2 ? "vdd" : "flag"}]
    }
    set ota_p [rows::segment ntap vdd [list \
        [rows::group pfet ${ota_tail.w} ${ota_tail.l} {ta vdd tb} {bank bank}] \
        [or_branch::single pfet ${ota_pair.w} ${ota_pair.l} ta sense load] \
        [or_branch::single pfet ${degeneration.w} ${degeneration.l} ta vss tb] \
        [or_branch::single pfet ${ota_pair.w} ${ota_pair.l} tb vrp fast] \
        [or_branch::single pfet ${input_capacitor.w} ${input_capacitor.l} vdd iref vdd]]]
    set bias_p [rows::segment ntap vdd [list \
        [or_branch::chain pfet ${bias_copy.w} ${bias_copy.l} vdd bank nb ${bias_copy.series}] \
        [or_branch::chain pfet ${bias_copy.w} ${bias_copy.l} vdd bank vcasn ${bias_copy.series}] \
        [or_branch::chain pfet ${bias_copy.w} ${bias_copy.l} vdd bank vrn ${bias_copy.series}] \
        [rows::group pfet ${casp_diode.w} ${casp_diode.l} $casp_strips \
            [lrepeat ${casp_diode.series} vcasp]] \
        [or_branch::single pfet ${vrp_diode.w} ${vrp_diode.l} vdd vrp vrp] \
        [rows::group pfet ${zero_mirror.w} ${zero_mirror.l} {pz vdd vz} {pz pz}] \
        [rows::group pfet ${detector.w} ${detector.l} $detector_strips \
            [lrepeat ${detector.fingers} bank]]]]

    # OTA, BIAS AND ZERO, NMOS
    set feed_strips [list vrp vss]
    for {set k 1} {$k <= ${zero_feed.fingers}} {incr k} {
        lappend feed_strips [expr {$k % 2 ? "pz" : "vss"}]
    }
    set return_strips [list fast]
    for {set k 1} {$k <= ${zero_feed.fingers}} {incr k} {
        lappend return_strips [expr {$k % 2 ? "vss" : "fast"}]
    }
    set bias_n [rows::segment ptap vss [list \
        [rows::group nfet ${ota_load.w} ${ota_load.l} {load vss fast} {load load}] \
        [rows::group nfet ${bias_sink.w} ${bias_sink.l} {nb vss vcasp} {nb nb}] \
        [rows::group nfet ${bias_sink.w} ${bias_sink.l} $feed_strips \
            [lrepeat [expr {${zero_feed.fingers} + 1}] nb]] \
        [rows::group nfet ${zero_feed.w} ${zero_feed.l} $return_strips \
            [lrepeat ${zero_feed.fingers} nb]] \
        [rows::group nfet ${zero.w} ${zero.l} {vz fast bank} {vz vz}] \
        [or_branch::single nfet ${casn_replica.w} ${casn_replica.l} casn_mid vcasn vcasn] \
        [rows::group nfet ${casn_low.w} ${casn_low.l} $casn_strips [lrepeat ${casn_low.series} vcasn]] \
        [or_branch::single nfet ${casn_replica.w} ${casn_replica.l} vrn_mid vrn vrn] \
        [or_branch::single nfet ${vrn_low.w} ${vrn_low.l} vss vrn vrn_mid]]]

    # START-UP AND POWER-DOWN
    set n_list [list \
        [rows::group nfet ${startup_pull.w} ${startup_pull.l} {bank vss bank} {arm arm}] \
        [or_branch::single nfet ${startup_pull.w} ${startup_pull.l} vss arm vcasp] \
        [or_branch::single nfet ${powerdown_n.w} ${powerdown_n.l} sink arm flag] \
        [rows::group nfet ${threshold.w} ${threshold.l} $threshold_strips \
            [lrepeat ${threshold.series} vdd]]]
    set p_list {}
    or_branch::inverter n_list p_list en en_b $logic_n $logic_p
    or_branch::nor n_list p_list en_b held released $logic_n $logic_p
    or_branch::nor n_list p_list flag released held $logic_n $logic_p
    or_branch::nor n_list p_list en_b released arm $logic_n $logic_p
    lappend n_list \
        [rows::group nfet ${powerdown_n.w} ${powerdown_n.l} {nb vss vcasn} {en_b en_b}] \
        [rows::group nfet ${powerdown_n.w} ${powerdown_n.l} {vrn vss vz} {en_b en_b}] \
        [or_branch::single nfet ${powerdown_n.w} ${powerdown_n.l} vss en_b flag]
    lappend p_list \
        [rows::group pfet ${powerdown_p.w} ${powerdown_p.l} {bank vdd fast} {en en}] \
        [rows::group pfet ${powerdown_p.w} ${powerdown_p.l} {iref vdd vcasp} {en en}] \
        [or_branch::single pfet ${powerdown_p.w} ${powerdown_p.l} vdd en vrp]
    set startup_n [rows::segment ptap vss $n_list]
    set startup_p [rows::segment ntap vdd $p_list]

    # FLOOR PLAN
    set ports {iref sense bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss}
    set bands [list \
        [rows::band [list $matched_low] [list $cascodes] {}] \
        [rows::band [list $matched_high] {} {}] \
        [rows::band {} [list $bias_n] [list $ota_p $bias_p]] \
        [rows::band {} [list $startup_n] [list $startup_p]]]
    return [rows::stack or_refbank $bands $ports \
        {vss vdd di d1 d2 d3 d4 dt fast bank vcasp iref r1 r2 r3 r4 t nb vcasn vrn vrp load ta tb sense
         vz pz casn_mid vrn_mid en en_b arm flag released held sink}]
}
