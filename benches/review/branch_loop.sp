* Third review, R1 and R7: phase margin of the regulated branch's loop
* The loop is broken at the OTA's sense pin. An inductor carries the operating point from sum to
* sense, and a large capacitor injects the test signal, so the loop gain is -v(sum) / v(sense).
* Each margin is 180 degrees plus the continuous phase where the gain first falls through 0 dB, with
* x + w at 0.125, 1.125 and 2 I_ref, I_ref = 1 uA, the output pair steered to y held at V_R,n.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_branch.spice
.param iref = 1u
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
IBANK bank 0 {iref}
XBANK1 bank bank vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XBANK2 bank bank vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20

* BROKEN LOOP
IIN bench sum {iref}
CPIN sum 0 50f
LBREAK sum sense 1e6
CINJECT sense inject 1
VINJECT inject 0 dc 0 ac 1
XBRANCH sum sense y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp clamp_low clamp_high en en_b vdd vss or_branch
IREFPIN bench ref {iref}
VY y 0 0.8
VYD y_dump 0 0.8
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
