* Third review, R7: the regulated branch at I_ref = 10 nA, x + w stepping from 5 to 15 nA
* The output pair is steered to y, held at V_R,n, with an ideal I_ref on the reference pin. The
* settling time is the last time the output copy stands more than 1 % of I_ref from its operating
* point at 15 nA. The ripple is the copy's peak-to-peak swing over the last fifth of the run, which
* a limit cycle would keep large.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_branch.spice
.include REPO/build/netlist/or_refbank.spice
.param iref = 10n
VDD vdd 0 1.8
VSS vss 0 0
VBENCH bench 0 1.8
VEN en 0 1.8
VENB en_b 0 0
VG g 0 1.8
VIREF iref_value 0 {iref}
* BANK, ITS BIASES AND ITS REFERENCES INTO A HELD NODE
IBANK iref 0 {iref}
XREFBANK iref iref bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss or_refbank
VR1 r1 rest 0
VR2 r2 rest 0
VR3 r3 rest 0
VR4 r4 rest 0
VRT t rest 0
VREST rest 0 0.8
* V_R,n for the held nodes
EHOLD held 0 vrn 0 1
* The latch of the bank's start-up holds either state with en high, and so does a bank with no
* current. These guesses steer the operating point to the released, working state.
.nodeset v(xrefbank.released)=1.8 v(xrefbank.held)=0 v(xrefbank.arm)=0 v(xrefbank.flag)=1.8 v(bank)=0.5 v(xrefbank.fast)=0.5 v(iref)=0.4

* BRANCH
IIN bench sum dc {1.5*iref} PWL(0 {0.5*iref} 100u {0.5*iref} 100.1u {1.5*iref})
CPIN sum 0 50f
XBRANCH sum sum y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp vrn vcasp en en_b vdd vss or_branch
IREFPIN bench ref {iref}
VY y held 0
VYD y_dump held 0
VCO co 0 0.9
VCOD co_dump 0 0.9

.control
op
let final = v(iref_value) - i(vy)
set final = "$&final"
let reference = v(iref_value)
set reference = "$&reference"
option method=gear maxord=2
tran 100n 600u 0 100n
let copy = v(iref_value) - i(vy)
let outside = (time gt 100u) * (abs(copy - $final) gt 0.01 * $reference)
let stamp = outside * time
let settle = (vecmax(stamp) - 100u) * 1e6
echo "settle_us = $&settle"
meas tran high max copy from=500u to=600u
meas tran low min copy from=500u to=600u
let ripple = (high - low) * 1e12
echo "ripple_pa = $&ripple"
.endc
.end
