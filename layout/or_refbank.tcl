# Reference bank of the OR neuron, drawn from sizes.toml.

namespace eval or_refbank {}

# One row in common centroid: every copy is two single-finger halves at mirrored places, and the
# diode's eight fingers sit in the middle, two in series by four in parallel around the node m.
proc or_refbank::draw {sizes} {
    set w [dict get $sizes or_refbank.unit.w]
    set l [dict get $sizes or_refbank.unit.l]
    set groups [list \
        [rows::group pfet $w $l {vdd vdd r1} {vdd bank}] \
        [rows::group pfet $w $l {r2 vdd r3} {bank bank}] \
        [rows::group pfet $w $l {r4 vdd t} {bank bank}] \
        [rows::group pfet $w $l {vdd m bank m vdd m bank m vdd} {bank bank bank bank bank bank bank bank}] \
        [rows::group pfet $w $l {t vdd r4} {bank bank}] \
        [rows::group pfet $w $l {r3 vdd r2} {bank bank}] \
        [rows::group pfet $w $l {r1 vdd vdd} {bank vdd}]]
    set bank [rows::segment ntap vdd $groups]
    set pullup [rows::segment ntap vdd [list [rows::group pfet \
        [dict get $sizes or_refbank.pullup.w] [dict get $sizes or_refbank.pullup.l] {vdd bank} {en}]]]
    set ports {bank r1 r2 r3 r4 t en vdd}
    return [rows::build or_refbank {} [list $bank $pullup] $ports {vdd bank m r1 r2 r3 r4 t en}]
}
