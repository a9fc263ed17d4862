* or_refbank wake from power-down, reference ratio and power-down current
* en rises at t = 0 with every node parked at a rail, and I_ref ramps from 0 to its value in 100 ns.
* I_ref is sunk by a bench NMOS mirror on its own supply and read through VIN. The gate line and the
* cascode gate carry four or_branch cells, whose inputs ramp to mid-scale with I_ref, and the
* neuron's own devices on them (two bias copies, the OR comparator's quarter reference and its
* cascode). Each output reference is read through a 0 V source into a node held at V_Y. The bank's
* supply feeds the bank alone. The wake figure is the last time at which any output reference stands
* outside 0.25 % of its value in a separate operating point with en high; an operating point that is
* not the working one, or a run still below I_ref/10 at 1.5 us, gives the whole window, which fails.
* The ratio figure is the worst |reference - I_ref| in that operating point, in % of I_ref, the
* power-down figure the bank's supply current with en low and I_ref off, and the supply figure the
* same with en high, which holds the five references' 5 I_ref. The start-up figure is the time at
* which the kick lets go of the gate line. The window is 10 us.

.param vb = 1.8
VDD vdd 0 {vdd}
VSS vss 0 0
VBENCH bench 0 {vb}
VEN en 0 dc {vdd} PWL(0 0 1n {vdd})
VENB en_b 0 dc 0 PWL(0 {vdd} 1n 0)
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
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank

* OUTPUT REFERENCES INTO V_Y
VY y 0 0.9
V1 r1 y 0
V2 r2 y 0
V3 r3 y 0
V4 r4 y 0
VT t y 0

* FOUR BRANCHES AT MID-SCALE
* Their outputs, dumps and OR-sum nodes are held, and their reference pins sit on the held node, so
* that they load the bank's lines as in the neuron and draw nothing from its references.
VHOLD hold 0 0.9
VG g 0 {vdd}
IIN1 bench sum1 dc {1.125*iref} PWL(0 0 100n {1.125*iref})
IIN2 bench sum2 dc {1.125*iref} PWL(0 0 100n {1.125*iref})
IIN3 bench sum3 dc {1.125*iref} PWL(0 0 100n {1.125*iref})
IIN4 bench sum4 dc {1.125*iref} PWL(0 0 100n {1.125*iref})
XB1 sum1 hold hold hold hold hold g s_a1 s_ab1 bank vcas1 vcasp vrn vcasp en en_b bench vss or_branch
XB2 sum2 hold hold hold hold hold g s_a2 s_ab2 bank vcas2 vcasp vrn vcasp en en_b bench vss or_branch
XB3 sum3 hold hold hold hold hold g s_a3 s_ab3 bank vcas3 vcasp vrn vcasp en en_b bench vss or_branch
XB4 sum4 hold hold hold hold hold g s_a4 s_ab4 bank vcas4 vcasp vrn vcasp en en_b bench vss or_branch

* THE NEURON'S OWN DEVICES ON THE LINES
* or_neuron.bias_copy twice, or_neuron.references and or_neuron.cascode, as sizes.toml gives them
XNB hold bank bench bench sky130_fd_pr__pfet_01v8 W=0.6 L=20
XNH hold bank bench bench sky130_fd_pr__pfet_01v8 W=0.6 L=20
XNC_1 nc_1 bank bench bench sky130_fd_pr__pfet_01v8 W=1.54 L=20
XNC_2 nc bank nc_1 bench sky130_fd_pr__pfet_01v8 W=1.54 L=20
XNK hold vcasp nc bench sky130_fd_pr__pfet_01v8 W=1 L=1

* The latch of the kick holds either state with en high, and so does a bank with no current.
* These guesses steer the operating point to the released, working state.
.nodeset v(xbank.released)=1.8 v(xbank.kick)=0 v(bank)=0.35 v(xbank.vcasr)=0.35 v(iref)=0.9

.control
set noaskquit

* POWER-DOWN
alter ven dc = 0
alter venb dc = 1.8
alter iramp dc = 0
alter iin1 dc = 0
alter iin2 dc = 0
alter iin3 dc = 0
alter iin4 dc = 0
op
let idd = -i(vdd) * 1e9
echo "powerdown_na = $&idd"
let level = 1.8
alter ven dc = $&level
alter venb dc = 0
let level = v(iref_value)
alter iramp dc = $&level
let level = 1.125 * v(iref_value)
alter iin1 dc = $&level
alter iin2 dc = $&level
alter iin3 dc = $&level
alter iin4 dc = $&level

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
* the working state has the references near I_ref and the kick released
let working = (ratio lt 1) * (v(xbank.kick) lt 0.9)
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
tran 2n 10u
let band = 0.0025 * $reference
let outside = (abs(i(v1) - $final1) gt band) + (abs(i(v2) - $final2) gt band) + (abs(i(v3) - $final3) gt band) + (abs(i(v4) - $final4) gt band) + (abs(i(vt) - $finalt) gt band)
let stamp = (outside gt 0) * time
let wake = vecmax(stamp) * 1e9
meas tran early find i(v1) at=1.5u
let awake = early gt ($reference / 10)
let whole = 10000
let wake = $working * awake * wake + (1 - $working * awake) * whole
echo "wake_ns = $&wake"
let early_pct = 100 * early / $reference
echo "early_pct = $&early_pct"
* START-UP RELEASE
* after the judged figures, so that a kick that never lets go cannot hide them
meas tran release when v(xbank.kick)=0.9 fall=1
let startup = release * 1e9
echo "startup_ns = $&startup"
.endc
.end
