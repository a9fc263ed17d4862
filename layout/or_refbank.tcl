# Reference bank of the OR neuron, drawn from sizes.toml.

namespace eval or_refbank {}
source [file join [file dirname [info script]] or_branch.tcl]

proc or_refbank::draw {sizes} {
    set groups {unit cascode follower sink casp_diode damping_resistor damping_capacitor bias_copy casn_replica
                vrn_low kick kick_inverter_n kick_inverter_p logic_n logic_p powerdown_n powerdown_p}
    foreach group $groups {
        set $group [list [dict get $sizes or_refbank.$group.w] [dict get $sizes or_refbank.$group.l]]
        lassign [set $group] $group.w $group.l
        foreach key {fingers series} {
            set $group.$key [expr {[dict exists $sizes or_refbank.$group.$key] ?
                [dict get $sizes or_refbank.$group.$key] : 1}]
        }
    }
    set resistor_device [dict get $sizes or_refbank.damping_resistor.device]
    if {${unit.fingers} != 2 || ${unit.series} != 1} {
        error "or_refbank: the array draws units of two single fingers"
    }
    set cascode_sinks [expr {${sink.fingers} / ${follower.fingers}}]
    if {${sink.fingers} % 2} {
        error "or_refbank: the cascode gate's sinks share a strip with the line's, so the line's count must be even"
    }

    # MATCHED PMOS ARRAY
    # Each row is a dummy, the six units and a dummy, in pairs on a shared source. The upper row is
    # the lower one turned end for end, so every unit's two fingers lie mirrored about the array's
    # centre. The input device and T take the middle.
    set lower [list \
        [rows::group pfet ${unit.w} ${unit.l} {vdd vdd d1} {vdd bank}] \
        [rows::group pfet ${unit.w} ${unit.l} {d2 vdd di} {bank bank}] \
        [rows::group pfet ${unit.w} ${unit.l} {dt vdd d3} {bank bank}] \
        [rows::group pfet ${unit.w} ${unit.l} {d4 vdd vdd} {bank vdd}]]
    set matched [rows::matched ntap vdd $lower [or_branch::turned $lower]]

    # CASCODES
    # Each keeps its output off the ends of its diffusion. Fingers of 2.5 um keep the row low, since
    # the array sets the cell's width.
    set cascodes [rows::segment ntap vdd [lmap {source drain} {d1 r1 d2 r2 di iref dt t d3 r3 d4 r4} {
        or_branch::folded pfet ${cascode.w} ${cascode.l} $source vcasr $drain 2.5
    }]]

    # FOLLOWERS
    # The line's follower and the units' cascode gate follower have their bodies on their sources, so
    # each has a p-well of its own in a deep n-well.
    set line_follower [rows::isolated bank vdd [list [or_branch::folded nfet \
        [expr {${follower.w} * ${follower.fingers}}] ${follower.l} bank iref vdd ${follower.w}]]]
    set cascode_follower [rows::isolated vcasr vdd [list \
        [or_branch::single nfet ${follower.w} ${follower.l} vcasr iref vdd]]]

    # SINKS AND BIAS DIODE
    # One diffusion from the diode through the line's sinks to the cascode gate's. The comparator
    # cascode gate's sink is a finger of its own beside them.
    set strips {nb vss}
    for {set k 1} {$k <= ${sink.fingers}} {incr k} {
        lappend strips [expr {$k % 2 ? "bank" : "vss"}]
    }
    for {set k 1} {$k <= $cascode_sinks} {incr k} {
        lappend strips [expr {$k % 2 ? "vcasr" : "vss"}]
    }
    set sinks [rows::segment ptap vss [list \
        [rows::group nfet ${sink.w} ${sink.l} $strips [lrepeat [expr {[llength $strips] - 1}] nb]] \
        [or_branch::single nfet ${sink.w} ${sink.l} vss nb vcasp]]]

    # V_R,N STACK AND BIAS COPIES
    set stack [rows::segment ptap vss [list \
        [or_branch::single nfet ${vrn_low.w} ${vrn_low.l} vss vrn vrn_mid] \
        [or_branch::single nfet ${casn_replica.w} ${casn_replica.l} vrn_mid vrn vrn]]]
    set bias_copies [rows::group pfet ${bias_copy.w} ${bias_copy.l} {nb vdd vrn} {bank bank}]
    set comparator_diode [or_branch::chain pfet ${casp_diode.w} ${casp_diode.l} vdd vcasp vcasp \
        ${casp_diode.series}]

    # DAMPING
    set resistors {}
    set nodes [list iref]
    for {set k 1} {$k < ${damping_resistor.series}} {incr k} {
        lappend nodes damp_$k
    }
    lappend nodes damp
    foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
        lappend resistors [rows::resistor $resistor_device ${damping_resistor.w} ${damping_resistor.l} \
            [list $from $to]]
    }
    set damping [rows::segment ptap vss $resistors]
    set capacitor [rows::segment ptap vss [list \
        [or_branch::single nfet ${damping_capacitor.w} ${damping_capacitor.l} vss damp vss]]]

    # KICK AND LOGIC
    set n_list [list \
        [or_branch::single nfet ${kick.w} ${kick.l} kick_mid en bank] \
        [rows::group nfet ${kick.w} ${kick.l} {kick_mid vss cascode_kick} {kick kick}] \
        [or_branch::single nfet ${kick.w} ${kick.l} cascode_kick en vcasr]]
    set p_list {}
    or_branch::inverter n_list p_list iref low $kick_inverter_n $kick_inverter_p
    or_branch::inverter n_list p_list low high $kick_inverter_n $kick_inverter_p
    or_branch::nor n_list p_list en_b kick released $logic_n $logic_p
    or_branch::nor n_list p_list high released kick $logic_n $logic_p
    or_branch::inverter n_list p_list en en_b $logic_n $logic_p

    # POWER-DOWN
    lappend n_list \
        [rows::group nfet ${powerdown_n.w} ${powerdown_n.l} {iref vss nb} {en_b en_b}] \
        [or_branch::single nfet ${powerdown_n.w} ${powerdown_n.l} vss en_b vrn]
    lappend p_list [rows::group pfet ${powerdown_p.w} ${powerdown_p.l} {bank vdd vcasp} {en en}] \
        [or_branch::single pfet ${powerdown_p.w} ${powerdown_p.l} vdd en vcasr]
    set logic_n [rows::segment ptap vss $n_list]
    set logic_p [rows::segment ntap vdd [concat [list $bias_copies $comparator_diode] $p_list]]

    # FLOOR PLAN
    # Bands from the bottom. The array sets the cell's width, and the rest takes two bands, which keeps
    # the cell within 3:1. The cascodes sit over the array, and the followers take the top row between
    # NMOS segments, since a deep n-well keeps 4.5 um from every other n-well.
    set ports {iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss}
    set bands [list \
        [rows::band [list $matched] {} {}] \
        [rows::band {} [list $cascodes] [list $logic_p]] \
        [rows::band {} [list $stack $damping] \
            [list $logic_n $line_follower $sinks $cascode_follower $capacitor]]]
    return [rows::stack or_refbank $bands $ports \
        {vss bank vdd d1 d2 di dt d3 d4 vcasr vcasp iref r1 r2 r3 r4 t damp damp_1 damp_2 nb vcasp_1 vrn
         vrn_mid kick_mid cascode_kick en en_b low high released kick released_stack kick_stack}]
}
