* Regulated reference bank: phase margin of its loop at the 10 nA stretch point (design review, N14)
* The loop is broken at the OTA's sense pin. An inductor carries the operating point from iref to
* sense, and a large capacitor injects the test signal, so the loop gain is -v(iref) / v(sense).
* The inductor is 1 TH because the iref node's impedance is in the gigaohms, which a smaller one
* would shunt below 100 kHz. The margin is 180 degrees plus the continuous phase where the gain
* first falls through 0 dB, at I_ref = 10 nA, with the gate load of four branches on the bank line.
* The operating point also gives the bias voltages and the bank's supply current, five references
* of I_ref included.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_refbank.spice
VDD vdd 0 1.8
VBENCH bench 0 1.8
VSS vss 0 0
VEN en 0 1.8

* BROKEN LOOP
IREF iref 0 10n
CPIN iref 0 50f
LBREAK iref sense 1e12
CINJECT sense inject 1
VINJECT inject 0 dc 0 ac 1
XBANK iref sense bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss or_refbank
VY y 0 0.8
V1 r1 y 0
V2 r2 y 0
V3 r3 y 0
V4 r4 y 0
VT t y 0

* GATE LOAD OF FOUR BRANCHES
VHOLD hold 0 0.9
XLOAD1 bank bench hold branch_load
XLOAD2 bank bench hold branch_load
XLOAD3 bank bench hold branch_load
XLOAD4 bank bench hold branch_load
.subckt branch_load bank bench hold
XC1 c bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XC2 hold bank c bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS1 s bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS2 hold bank s bench sky130_fd_pr__pfet_01v8 W=4 L=20
XN hold bank bench bench sky130_fd_pr__pfet_01v8 W=2 L=20
XF hold bank bench bench sky130_fd_pr__pfet_01v8 W=1 L=20
.ends

* The start-up's latch and a bank with no current hold either state; these steer to the working one.
.nodeset v(xbank.released)=1.8 v(xbank.held)=0 v(xbank.arm)=0 v(xbank.flag)=1.8 v(bank)=0.5 v(xbank.fast)=0.5 v(iref)=0.4

.control
op
let reference = i(v1) * 1e6
echo "reference_ua = $&reference"
* BIASES HANDED TO THE BRANCHES
let level = v(vrn)
echo "vrn_v = $&level"
let level = v(vcasn)
echo "vcasn_v = $&level"
let level = v(vcasp)
echo "vcasp_v = $&level"
let level = v(xbank.vrp)
echo "vrp_v = $&level"
let supply = -i(vdd) * 1e6
echo "supply_ua = $&supply"
ac dec 50 1k 1g
let loop = -v(iref) / v(sense)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac crossing when gain=0 fall=1
meas ac phase_at find phase at=crossing
let margin = 180 + phase_at
let megahertz = crossing / 1e6
echo "margin_deg = $&margin"
echo "crossing_mhz = $&megahertz"
.endc
.end
