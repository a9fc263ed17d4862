* Third review, R1 and R7: phase margin of the regulated branch's loop
* The loop is broken at the OTA's sense pin. An inductor carries the operating point from sum to
* sense, and a large capacitor injects the test signal, so the loop gain is -v(sum) / v(sense).
* Each margin is 180 degrees plus the continuous phase where the gain first falls through 0 dB, with
* x + w at 0.125, 1.125 and 2 I_ref, I_ref = 1 uA, the output pair steered to y held at V_R,n.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_branch.spice
.include REPO/build/netlist/or_refbank.spice
.param iref = 1u
VDD vdd 0 1.8
VSS vss 0 0
VBENCH bench 0 1.8
VEN en 0 1.8
VENB en_b 0 0
VG g 0 1.8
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

* BROKEN LOOP
IIN bench sum {iref}
CPIN sum 0 50f
LBREAK sum sense 1e6
CINJECT sense inject 1
VINJECT inject 0 dc 0 ac 1
XBRANCH sum sense y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp vrn vcasp en en_b vdd vss or_branch
IREFPIN bench ref {iref}
VY y held 0
VYD y_dump held 0
VCO co 0 0.9
VCOD co_dump 0 0.9

.control
alter iin dc = 0.125u
ac dec 50 1k 1g
let loop = -v(sum) / v(sense)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing_low when gain=0 fall=1
meas ac phase_low find phase at=crossing_low
let margin = 180 + phase_low
let megahertz = crossing_low / 1e6
echo "margin_low_deg = $&margin"
echo "crossing_low_mhz = $&megahertz"
alter iin dc = 1.125u
ac dec 50 1k 1g
let loop = -v(sum) / v(sense)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing_mid when gain=0 fall=1
meas ac phase_mid find phase at=crossing_mid
let margin = 180 + phase_mid
let megahertz = crossing_mid / 1e6
echo "margin_mid_deg = $&margin"
echo "crossing_mid_mhz = $&megahertz"
alter iin dc = 2u
ac dec 50 1k 1g
let loop = -v(sum) / v(sense)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing_high when gain=0 fall=1
meas ac phase_high find phase at=crossing_high
let margin = 180 + phase_high
let megahertz = crossing_high / 1e6
echo "margin_high_deg = $&margin"
echo "crossing_high_mhz = $&megahertz"
.endc
.end
