* Follower bank: a step of I_ref by +10 % and back, and by -10 % and back, at I_ref = 1 uA
* The bank starts from its working operating point with en high and carries its four branches and the
* neuron's own devices on its lines, as the bank_wake bench does. Each step takes 10 ns, and the
* figures are the worst of the four: settle_ns, the time until every reference stays within 0.25 % of
* its value at the end of the step's segment, and overshoot_pct, the largest excursion of a reference
* past that value in % of the step, which is 0 for a step that settles without ringing.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include REPO/build/netlist/or_refbank.spice
.include REPO/build/netlist/or_branch.spice
VDD vdd 0 1.8
VBENCH bench 0 1.8
VSS vss 0 0
VEN en 0 1.8

* I_REF
VIN iref sink 0
IREF sink 0 PWL(0 1u 4u 1u 4.01u 1.1u 8u 1.1u 8.01u 1u 12u 1u 12.01u 0.9u 16u 0.9u 16.01u 1u)
CPIN iref 0 50f
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank
VY y 0 0.9
V1 r1 y 0
V2 r2 y 0
V3 r3 y 0
V4 r4 y 0
VT t y 0

* FOUR BRANCHES ON THE LINES
* Their outputs, dumps and OR-sum nodes are held, their reference pins sit on the held node, and their
* inputs follow I_ref at mid-scale, so that they load the bank's lines as in the neuron.
VHOLD hold 0 0.9
VG g 0 1.8
VENB en_b 0 0
BIN1 bench sum1 I = 1.125 * i(vin)
BIN2 bench sum2 I = 1.125 * i(vin)
BIN3 bench sum3 I = 1.125 * i(vin)
BIN4 bench sum4 I = 1.125 * i(vin)
XB1 sum1 hold hold hold hold hold g s_a1 s_ab1 bank vcas1 vcasp vrn vcasp en en_b bench vss or_branch
XB2 sum2 hold hold hold hold hold g s_a2 s_ab2 bank vcas2 vcasp vrn vcasp en en_b bench vss or_branch
XB3 sum3 hold hold hold hold hold g s_a3 s_ab3 bank vcas3 vcasp vrn vcasp en en_b bench vss or_branch
XB4 sum4 hold hold hold hold hold g s_a4 s_ab4 bank vcas4 vcasp vrn vcasp en en_b bench vss or_branch
* the neuron's two bias copies, its OR comparator's quarter reference and that reference's cascode
XNB hold bank bench bench sky130_fd_pr__pfet_01v8 W=0.6 L=20
XNH hold bank bench bench sky130_fd_pr__pfet_01v8 W=0.6 L=20
XNC_1 nc_1 bank bench bench sky130_fd_pr__pfet_01v8 W=1.54 L=20
XNC_2 nc bank nc_1 bench sky130_fd_pr__pfet_01v8 W=1.54 L=20
XNK hold vcasp nc bench sky130_fd_pr__pfet_01v8 W=1 L=1

.nodeset v(xbank.released)=1.8 v(xbank.kick)=0 v(bank)=0.35 v(xbank.vcasr)=0.35 v(iref)=0.9

.control
set noaskquit
option method=gear maxord=2
tran 2n 20u
let segment = 4u
let settle = 0
let over = 0
foreach k 1 2 3 4
  let begin = $k * segment
  let finish = ($k + 1) * segment - 2n
  let inside = (time gt begin) * (time lt finish)
  let outside = 0 * time
  let worst = 0
  foreach source v1 v2 v3 v4 vt
    meas tran start find i($source) at=$&begin
    meas tran final find i($source) at=$&finish
    let band = 0.0025 * abs(final)
    let outside = outside + inside * (abs(i($source) - final) gt band)
    let sign = (final gt start) * 2 - 1
    let past = vecmax(inside * sign * (i($source) - final)) / abs(final - start)
    let worst = max(worst, past)
  end
  let stamp = (outside gt 0) * (time - begin)
  let settle = max(settle, vecmax(stamp))
  let over = max(over, worst)
end
let settle_ns = settle * 1e9
let overshoot_pct = 100 * over
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
