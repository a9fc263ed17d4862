* Third review, R1: small-signal figures of the regulated branch's loop
* At x + w = 1.125 I_ref, from one operating point: the input device's transconductance, gate
* capacitance and transit frequency, R_z as the summed drain conductance of its fingers, the gate
* line as the summed gate capacitance of the copies and capacitors, and from these the loop's zero
* (R_z with the gate line) and its pole (R_z with the input device's gate). The loop is closed.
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

* CLOSED LOOP
IIN bench sum {1.125*iref}
CPIN sum 0 50f
XBRANCH sum sum y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp vrn vcasp en en_b vdd vss or_branch
IREFPIN bench ref {iref}
VY y held 0
VYD y_dump held 0
VCO co 0 0.9
VCOD co_dump 0 0.9

.control
op
* Instance numbers of each group in the committed sizes; tests/test_review.py holds them to sizes.toml.
set inputs = ( 1 2 3 4 )
set outputs = ( 1 2 3 4 )
set comparators = ( 1 )
set capacitors = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 )
set zeros = ( 1 2 3 4 5 6 7 8 )
let transconductance = 0
let input_gate = 0
foreach k $inputs
  let transconductance = transconductance + @m.xbranch.xm_{$k}.msky130_fd_pr__nfet_01v8[gm]
  let input_gate = input_gate + @m.xbranch.xm_{$k}.msky130_fd_pr__nfet_01v8[cgg]
end
let gate_line = 0
foreach k $outputs
  let gate_line = gate_line + @m.xbranch.xo_{$k}.msky130_fd_pr__nfet_01v8[cgg]
end
foreach k $comparators
  let gate_line = gate_line + @m.xbranch.xc_{$k}.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xs_{$k}.msky130_fd_pr__nfet_01v8[cgg]
end
foreach k $capacitors
  let gate_line = gate_line + @m.xbranch.xcg_{$k}.msky130_fd_pr__pfet_01v8[cgg]
end
let conductance = 0
foreach k $zeros
  let conductance = conductance + @m.xbranch.xz_{$k}.msky130_fd_pr__nfet_01v8[gds]
end
let gm_us = transconductance * 1e6
let input_gate_pf = input_gate * 1e12
let transit_mhz = transconductance / input_gate / (2 * pi) / 1e6
let gate_line_pf = gate_line * 1e12
let rz_kohm = 1 / conductance / 1e3
let zero_mhz = conductance / gate_line / (2 * pi) / 1e6
let pole_mhz = conductance / input_gate / (2 * pi) / 1e6
let vgs_rz = v(xbranch.vz) - v(xbranch.fast)
echo "gm_us = $&gm_us"
echo "input_gate_pf = $&input_gate_pf"
echo "transit_mhz = $&transit_mhz"
echo "gate_line_pf = $&gate_line_pf"
echo "rz_kohm = $&rz_kohm"
echo "zero_mhz = $&zero_mhz"
echo "pole_mhz = $&pole_mhz"
echo "rz_gate_v = $&vgs_rz"
echo "fast_v = $&v(xbranch.fast)"
echo "input_drain_v = $&v(xbranch.md)"
.endc
.end
