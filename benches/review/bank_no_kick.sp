* Follower bank: the wake with the kick taken out
* The run script writes a copy of the built bank without the kick's pull-down devices (XKK and XKCK),
* so that nothing pulls the line from vdd after en rises. As in the bank_wake bench, en rises at t = 0
* with every node at a rail and I_ref ramps from 0 in 100 ns, with the four branches and the neuron's
* own devices on the lines. The figures are the first reference at 5 us in % of I_ref, the line's
* voltage then, and wake_ns, the last time that reference stands outside 0.25 % of I_ref, which is the
* whole 10 us window where the bank never leaves its zero state.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.include FOLDER/or_refbank_without_kick.spice
.include REPO/build/netlist/or_branch.spice
VDD vdd 0 1.8
VBENCH bench 0 1.8
VSS vss 0 0
VEN en 0 dc 1.8 PWL(0 0 1n 1.8)

* I_REF
VIN iref sink 0
IREF sink 0 PWL(0 0 100n 1u)
CPIN iref 0 50f
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank_without_kick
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
VENB en_b 0 dc 0 PWL(0 1.8 1n 0)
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

.control
set noaskquit
option method=gear maxord=2
tran 2n 10u
meas tran late find i(v1) at=5u
meas tran line find v(bank) at=5u
let reference_pct = 100 * late / 1u
let line_v = line
let outside = abs(i(v1) - 1u) gt 2.5n
let stamp = outside * time
let wake_ns = vecmax(stamp) * 1e9
echo "reference_pct = $&reference_pct"
echo "line_v = $&line_v"
echo "wake_ns = $&wake_ns"
.endc
.end
