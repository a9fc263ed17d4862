* or_branch steps of x + w, settling of the output copy, its ratio to x + w, and its wake from vss
* x + w comes from bench PMOS units of I_ref/8 on their own supply, each group steered between the
* pin and a dump held at V_R,n, so the edge is the branch's and not a bench mirror's turn-on. The
* delivered current is read through VIN and the output copy through VY, with an ideal I_ref on the
* branch's reference pin. The bank gives the branch its bias, and the comparator clamps sit on V_R,n
* and the PMOS cascode gate as the neuron ties them. The bank is awake throughout, and the branch
* alone is held in power-down until 1 us with 9 units at its pin, so that its wake starts with every
* gate at vss (design review, R12).
* Then segments of 2 us from 4 us hold 7, 9, 16, 9, 0 and 9 units. The steps timed are 9 to 7, 7 to
* 9, 9 to 16, 16 to 9 and 0 to 9 (after 2 us at zero), each settled when the output copy stays within
* 1 % of I_ref of its value in a separate operating point at the final input, and 9 to 0 until the
* comparator's output falls, since the copy leaves y then. The wake is printed on its own, as it is
* budgeted beside the bank's and not in the branch's 350 ns. The ratio figure is the worst
* |output copy - x + w| at 1, 8 and 16 units, in % of I_ref.

.param vb = 1.8
.param edge = 2n
VDD vdd 0 {vdd}
VSS vss 0 0
VBENCH bench 0 {vb}
VEN en 0 {vdd}
VBRANCH_EN branch_en 0 dc {vdd} PWL(0 0 1u 0 {1u+edge} {vdd})
VBRANCH_ENB branch_en_b 0 dc 0 PWL(0 {vdd} 1u {vdd} {1u+edge} 0)
VG g 0 {vdd}
* I_ref as a voltage, for the control script
VIREF iref_value 0 {iref}

* BANK, ITS REFERENCES INTO A HELD NODE
IBANK iref 0 {iref}
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank
VR1 r1 rest 0
VR2 r2 rest 0
VR3 r3 rest 0
VR4 r4 rest 0
VRT t rest 0
VREST rest 0 0.8
* V_R,n for the held nodes
EHOLD held 0 vrn 0 1

* BRANCH
* 50 fF stands for the x and w pins of the neuron and the upstream outputs on them
VIN pin sum 0
CPIN sum 0 50f
XBRANCH sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp vrn vcasp branch_en branch_en_b vdd vss or_branch
IREFPIN bench ref {iref}
VY y held 0
VYD y_dump held 0
VCO co 0 0.9
VCOD co_dump 0 0.9

* X + W IN UNITS OF I_REF/8, GROUPS OF 1, 1, 2, 4 AND 8
IUNIT bd 0 {iref/8}
XUNIT bd bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
VDUMP dump held 0
XU1_1 s1 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XON1 pin c1 s1 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XOFF1 dump d1 s1 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XU1b_1 s1b bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XON1b pin c1b s1b bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XOFF1b dump d1b s1b bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XU2_1 s2 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU2_2 s2 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XON2 pin c2 s2 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XOFF2 dump d2 s2 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XU4_1 s4 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU4_2 s4 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU4_3 s4 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU4_4 s4 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XON4 pin c4 s4 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XOFF4 dump d4 s4 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XU8_1 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU8_2 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU8_3 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU8_4 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU8_5 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU8_6 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU8_7 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XU8_8 s8 bd bench bench sky130_fd_pr__pfet_01v8 W=2 L=2
XON8 pin c8 s8 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
XOFF8 dump d8 s8 bench sky130_fd_pr__pfet_01v8 W=1 L=0.5
* 9, 7, 9, 16, 9, 0 and 9 units from 0, 4, 6, 8, 10, 12 and 14 us; 0 V on a c node turns its group on
VC1 c1 0 dc 0 PWL(0 0 {12u} 0 {12u+edge} {vb} {14u} {vb} {14u+edge} 0)
VD1 d1 0 dc {vb} PWL(0 {vb} {12u} {vb} {12u+edge} 0 {14u} 0 {14u+edge} {vb})
VC1b c1b 0 dc {vb} PWL(0 {vb} {8u} {vb} {8u+edge} 0 {10u} 0 {10u+edge} {vb})
VD1b d1b 0 dc 0 PWL(0 0 {8u} 0 {8u+edge} {vb} {10u} {vb} {10u+edge} 0)
VC2 c2 0 dc {vb} PWL(0 {vb} {4u} {vb} {4u+edge} 0 {6u} 0 {6u+edge} {vb} {8u} {vb} {8u+edge} 0 {10u} 0 {10u+edge} {vb})
VD2 d2 0 dc 0 PWL(0 0 {4u} 0 {4u+edge} {vb} {6u} {vb} {6u+edge} 0 {8u} 0 {8u+edge} {vb} {10u} {vb} {10u+edge} 0)
VC4 c4 0 dc {vb} PWL(0 {vb} {4u} {vb} {4u+edge} 0 {6u} 0 {6u+edge} {vb} {8u} {vb} {8u+edge} 0 {10u} 0 {10u+edge} {vb})
VD4 d4 0 dc 0 PWL(0 0 {4u} 0 {4u+edge} {vb} {6u} {vb} {6u+edge} 0 {8u} 0 {8u+edge} {vb} {10u} {vb} {10u+edge} 0)
VC8 c8 0 dc 0 PWL(0 0 {4u} 0 {4u+edge} {vb} {6u} {vb} {6u+edge} 0 {12u} 0 {12u+edge} {vb} {14u} {vb} {14u+edge} 0)
VD8 d8 0 dc {vb} PWL(0 {vb} {4u} {vb} {4u+edge} 0 {6u} 0 {6u+edge} {vb} {12u} {vb} {12u+edge} 0 {14u} 0 {14u+edge} {vb})

* The latch of the bank's kick holds either state with en high, and so does a bank with no
* current. These guesses steer the operating point to the released, working state.
.nodeset v(xbank.released)=1.8 v(xbank.kick)=0 v(bank)=0.35 v(xbank.vcasr)=0.35 v(iref)=0.9
* On the extracted cells at fs_m40 the operating point at 7 units otherwise lands on a false solution
* with the branch's damping node at -8e14 V, a node that only the resistor and a gate reach. A shunt of
* 1 Tohm from every node to ground moves no current by more than 2 pA.
.option rshunt=1e12

.control
set noaskquit

* FINAL VALUES FROM OPERATING POINTS, BRANCH AWAKE
alter vbranch_en dc = 1.8
alter vbranch_enb dc = 0
* Units on: groups 8, 4, 2 and 1 by binary digits, and the second 1 for the sixteenth.
foreach units 0 1 7 8 9 16
  let n = $units
  let extra = floor(n / 16)
  let m = n - extra
  let on1 = m - 2 * floor(m / 2)
  let on2 = floor(m / 2) - 2 * floor(m / 4)
  let on4 = floor(m / 4) - 2 * floor(m / 8)
  let on8 = floor(m / 8)
  let level = 1.8 * (1 - on1)
  alter vc1 dc = $&level
  let level = 1.8 * on1
  alter vd1 dc = $&level
  let level = 1.8 * (1 - extra)
  alter vc1b dc = $&level
  let level = 1.8 * extra
  alter vd1b dc = $&level
  let level = 1.8 * (1 - on2)
  alter vc2 dc = $&level
  let level = 1.8 * on2
  alter vd2 dc = $&level
  let level = 1.8 * (1 - on4)
  alter vc4 dc = $&level
  let level = 1.8 * on4
  alter vd4 dc = $&level
  let level = 1.8 * (1 - on8)
  alter vc8 dc = $&level
  let level = 1.8 * on8
  alter vd8 dc = $&level
  op
  let copy = v(iref_value) - i(vy)
  let input = i(vin)
  set copy_$units = "$&copy"
  set input_$units = "$&input"
  let pin_level = v(sum)
  set pin_$units = "$&pin_level"
  let reference = v(iref_value)
  set reference = "$&reference"
end

* RATIO AND PIN
let error1 = abs($copy_1 - $input_1)
let error8 = abs($copy_8 - $input_8)
let error16 = abs($copy_16 - $input_16)
let ratio = 100 * max(error1, max(error8, error16)) / $reference
echo "ratio_pct = $&ratio"
echo "pin_16_v = $pin_16"

* STEPS, FROM POWER-DOWN
* The operating point of the transient is the power-down state that the sources give at t = 0.
alter vbranch_en dc = 0
alter vbranch_enb dc = 1.8
alter vc1 dc = 0
alter vd1 dc = 1.8
alter vc1b dc = 1.8
alter vd1b dc = 0
alter vc2 dc = 1.8
alter vd2 dc = 0
alter vc4 dc = 1.8
alter vd4 dc = 0
alter vc8 dc = 0
alter vd8 dc = 1.8
* gear, since trapezoidal steps ring in the current of a source on a capacitive node
option method=gear maxord=2
tran 2n 16u
let copy = v(iref_value) - i(vy)
let band = 0.01 * $reference
* Each edge is settled at the last time point of its window where the output copy is outside the
* band around its operating point. A copy that never enters the band takes the whole window, and
* an edge that never leaves it gives a negative figure, which fails.
let outside = (time gt 1u) * (time lt 4u) * (abs(copy - $copy_9) gt band)
let stamp = outside * time
let wake = (vecmax(stamp) - 1u) * 1e9
echo "wake_ns = $&wake"
let outside = (time gt 4u) * (time lt 6u) * (abs(copy - $copy_7) gt band)
let stamp = outside * time
let settle_1 = (vecmax(stamp) - 4u) * 1e9
echo "settle_9_to_7_ns = $&settle_1"
let outside = (time gt 6u) * (time lt 8u) * (abs(copy - $copy_9) gt band)
let stamp = outside * time
let settle_2 = (vecmax(stamp) - 6u) * 1e9
echo "settle_7_to_9_ns = $&settle_2"
let outside = (time gt 8u) * (time lt 10u) * (abs(copy - $copy_16) gt band)
let stamp = outside * time
let settle_3 = (vecmax(stamp) - 8u) * 1e9
echo "settle_9_to_16_ns = $&settle_3"
let outside = (time gt 10u) * (time lt 12u) * (abs(copy - $copy_9) gt band)
let stamp = outside * time
let settle_4 = (vecmax(stamp) - 10u) * 1e9
echo "settle_16_to_9_ns = $&settle_4"
* to 0, until s_a falls through half the supply
meas tran comparator_falls when v(s_a)=0.9 fall=1 td=12u
let settle_5 = (comparator_falls - 12u) * 1e9
echo "settle_9_to_0_ns = $&settle_5"
let outside = (time gt 14u) * (time lt 16u) * (abs(copy - $copy_9) gt band)
let stamp = outside * time
let settle_6 = (vecmax(stamp) - 14u) * 1e9
echo "settle_0_to_9_ns = $&settle_6"
let settle = max(max(max(settle_1, settle_2), max(settle_3, settle_4)), max(settle_5, settle_6))
echo "settle_ns = $&settle"
.endc
.end
