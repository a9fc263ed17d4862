* Third review, R7: the regulated branch at I_ref = 10 nA, x + w stepping from 5 to 15 nA
* The output pair is steered to y, held at V_R,n, with an ideal I_ref on the reference pin. The
* settling time is the last time the output copy stands more than 1 % of I_ref from its operating
* point at 15 nA. The ripple is the copy's peak-to-peak swing over the last fifth of the run, which
* a limit cycle would keep large.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_branch.spice
.param iref = 10n
VDD vdd 0 1.8
VSS vss 0 0
VBENCH bench 0 1.8
VEN en 0 1.8
VENB en_b 0 0
VG g 0 1.8
VRN vrn 0 0.8
VCASN vcasn 0 1.15
VCASP vcasp 0 0.4
VLOW clamp_low 0 1.3
VHIGH clamp_high 0 0.25
VIREF iref_value 0 {iref}
IBANK bank 0 {iref}
XBANK1 bank bank vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XBANK2 bank bank vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20

* BRANCH
IIN bench sum dc {1.5*iref} PWL(0 {0.5*iref} 100u {0.5*iref} 100.1u {1.5*iref})
CPIN sum 0 50f
XBRANCH sum sum y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp clamp_low clamp_high en en_b vdd vss or_branch
IREFPIN bench ref {iref}
VY y 0 0.8
VYD y_dump 0 0.8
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
