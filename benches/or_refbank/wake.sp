* or_refbank wake from power-down, reference ratio and power-down current
* en rises at t = 0 with every node parked at a rail, and I_ref ramps from 0 to its value in 100 ns.
* I_ref is sunk by a bench NMOS mirror on its own supply and read through VIN. The bank gate carries
* the gate load of four or_branch cells (their reference chains and bias copies), and each output
* reference is read through a 0 V source into a node held at V_Y. The bank's supply feeds the bank
* alone. The wake figure is the last time at which any output reference stands outside 0.25 % of
* its value in a separate operating point with en high; an operating point that is not the working
* one, or a run still below I_ref/10 at 1.5 us, gives the whole window, which fails. The ratio
* figure is the worst |reference - I_ref| in that operating point, in % of I_ref, and the power-down
* figure the bank's supply current with en low and I_ref off, and the supply figure the same with en
* high, which holds the five references' 5 I_ref. The start-up figure is the time at which the
* start-up lets go of the gate line. The window is 40 us.

.param vb = 1.8
VDD vdd 0 {vdd}
VSS vss 0 0
VBENCH bench 0 {vb}
VEN en 0 dc {vdd} PWL(0 0 1n {vdd})
* I_ref as a voltage, for the control script
VIREF iref_value 0 {iref}

* I_REF SINK
IRAMP bench ramp dc {iref} PWL(0 0 100n {iref})
XRAMP ramp ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4
XSINK sink ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4
VIN iref sink 0
* 50 fF stands for the iref pin's wiring and the reference source's output
CPIN iref 0 50f

* BANK
XBANK iref iref bank r1 r2 r3 r4 t vrn vcasn vcasp en vdd vss or_refbank

* GATE LOAD OF FOUR BRANCHES
VHOLD hold 0 0.9
XC1_1 c1 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XC1_2 hold bank c1 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS1_1 s1 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS1_2 hold bank s1 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XN1 hold bank bench bench sky130_fd_pr__pfet_01v8 W=2 L=20
XF1 hold bank bench bench sky130_fd_pr__pfet_01v8 W=1 L=20
XC2_1 c2 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XC2_2 hold bank c2 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS2_1 s2 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS2_2 hold bank s2 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XN2 hold bank bench bench sky130_fd_pr__pfet_01v8 W=2 L=20
XF2 hold bank bench bench sky130_fd_pr__pfet_01v8 W=1 L=20
XC3_1 c3 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XC3_2 hold bank c3 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS3_1 s3 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS3_2 hold bank s3 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XN3 hold bank bench bench sky130_fd_pr__pfet_01v8 W=2 L=20
XF3 hold bank bench bench sky130_fd_pr__pfet_01v8 W=1 L=20
XC4_1 c4 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XC4_2 hold bank c4 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS4_1 s4 bank bench bench sky130_fd_pr__pfet_01v8 W=4 L=20
XS4_2 hold bank s4 bench sky130_fd_pr__pfet_01v8 W=4 L=20
XN4 hold bank bench bench sky130_fd_pr__pfet_01v8 W=2 L=20
XF4 hold bank bench bench sky130_fd_pr__pfet_01v8 W=1 L=20
* gates of four branches on the bias lines
CVRN vrn 0 100f
CVCASN vcasn 0 100f
CVCASP vcasp 0 100f

* OUTPUT REFERENCES INTO V_Y
VY y 0 0.8
V1 r1 y 0
V2 r2 y 0
V3 r3 y 0
V4 r4 y 0
VT t y 0

* The latch of the start-up holds either state with en high, and so does a bank with no current.
* These guesses steer the operating point to the released, working state.
.nodeset v(xbank.released)=1.8 v(xbank.held)=0 v(xbank.arm)=0 v(xbank.flag)=1.8 v(bank)=0.5 v(xbank.fast)=0.5 v(iref)=0.4

.control
set noaskquit

* POWER-DOWN
alter ven dc = 0
alter iramp dc = 0
op
let idd = -i(vdd) * 1e9
echo "powerdown_na = $&idd"
let level = 1.8
alter ven dc = $&level
let level = v(iref_value)
alter iramp dc = $&level

* FINAL VALUES
op
let reference = i(vin)
let final1 = i(v1)
let final2 = i(v2)
let final3 = i(v3)
let final4 = i(v4)
let finalt = i(vt)
let error = max(max(abs(final1 - reference), abs(final2 - reference)), max(max(abs(final3 - reference), abs(final4 - reference)), abs(finalt - reference)))
let ratio = 100 * error / reference
echo "ratio_pct = $&ratio"
let supply = -i(vdd) * 1e6
echo "supply_ua = $&supply"
let working = ratio lt 1
* the next plot sees these as variables
set reference = "$&reference"
set final1 = "$&final1"
set final2 = "$&final2"
set final3 = "$&final3"
set final4 = "$&final4"
set finalt = "$&finalt"
set working = "$&working"

* WAKE
* gear, since trapezoidal steps ring in the current of a source on a capacitive node
option method=gear maxord=2
tran 2n 40u
let band = 0.0025 * $reference
let outside = (abs(i(v1) - $final1) gt band) + (abs(i(v2) - $final2) gt band) + (abs(i(v3) - $final3) gt band) + (abs(i(v4) - $final4) gt band) + (abs(i(vt) - $finalt) gt band)
let stamp = (outside gt 0) * time
let wake = vecmax(stamp) * 1e9
meas tran early find i(v1) at=1.5u
let awake = early gt ($reference / 10)
let whole = 40000
let wake = $working * awake * wake + (1 - $working * awake) * whole
echo "wake_ns = $&wake"
let early_pct = 100 * early / $reference
echo "early_pct = $&early_pct"
* START-UP RELEASE
* after the judged figures, so that a start-up that never lets go cannot hide them
meas tran release when v(xbank.arm)=0.9 fall=1
let startup = release * 1e9
echo "startup_ns = $&startup"
.endc
.end
