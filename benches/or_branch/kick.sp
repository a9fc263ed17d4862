* or_branch comparator kick on the reference bank (second review of the plan, case 3)
* One branch on the bank, its output steered to y. x + w steps from 0 to 1.125 I_ref and back, so the
* comparator node swings between its clamps. The figure is the largest move of another reference
* copy's current after either step, in % of I_ref, seen through a 20 ns low-pass, which is much
* faster than the output node. The bank gives the branch its biases, and the comparator clamps sit
* on V_R,n and the PMOS cascode gate as the neuron ties them.

VDD vdd 0 {vdd}
VSS vss 0 0
VBENCH bench 0 1.8
VEN en 0 {vdd}
VENB en_b 0 0
VG g 0 {vdd}
* I_ref as a voltage, for the control script
VIREF iref_value 0 {iref}

* BANK
IREF iref 0 {iref}
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank
VR2 r2 rest 0
VREST rest 0 0.5
VR3 r3 rest 0
VR4 r4 rest 0
VT t rest 0
* reference current in V per uA, low-passed
BSENSE sense 0 V = -i(VR2) * 1e6
RFILTER sense filtered 1k
CFILTER filtered 0 20p

* BRANCH
IIN bench sum PWL(0 0 2u 0 2.01u {1.125*iref} 8u {1.125*iref} 8.01u 0)
XBRANCH sum y y_dump co co_dump r1 g s_a s_ab bank vcas vcasp vrn vcasp en en_b vdd vss or_branch
VY y 0 0.8
VYD y_dump 0 0.8
VCO co 0 0.9
VCOD co_dump 0 0.9

* The latch of the bank's kick holds either state with en high, and so does a bank with no
* current. These guesses steer the operating point to the released, working state.
.nodeset v(xbank.released)=1.8 v(xbank.kick)=0 v(bank)=0.35 v(xbank.vcasr)=0.35 v(iref)=0.9

.control
set noaskquit
* gear, since trapezoidal steps ring in the current of a source on a capacitive node
option method=gear
tran 5n 14u
let ir2 = v(filtered) * 1e-6
meas tran before_rise find ir2 at=1.99u
meas tran before_fall find ir2 at=7.99u
meas tran rise_max max ir2 from=2u to=8u
meas tran rise_min min ir2 from=2u to=8u
meas tran fall_max max ir2 from=8u to=14u
meas tran fall_min min ir2 from=8u to=14u
let rise = max(abs(rise_max - before_rise), abs(rise_min - before_rise))
let fall = max(abs(fall_max - before_fall), abs(fall_min - before_fall))
let worst = 100 * max(rise, fall) / v(iref_value)[0]
echo "reference_error_pct = $&worst"
meas tran ca_low min v(xbranch.ca) from=2u to=8u
meas tran ca_high max v(xbranch.ca) from=8u to=14u
.endc
.end
