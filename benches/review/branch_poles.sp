* Third review, R1: small-signal figures of the regulated branch's loop
* At x + w = 1.125 I_ref, from one operating point: the input device's transconductance, gate
* capacitance and transit frequency, R_z as the summed drain conductance of its fingers, the gate
* line as the summed gate capacitance of the copies and capacitors, and from these the loop's zero
* (R_z with the gate line) and its pole (R_z with the input device's gate). The loop is closed.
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

* CLOSED LOOP
IIN bench sum {1.125*iref}
CPIN sum 0 50f
XBRANCH sum sum y y_dump co co_dump ref g s_a s_ab bank vrn vcasn vcasp clamp_low clamp_high en en_b vdd vss or_branch
IREFPIN bench ref {iref}
VY y 0 0.8
VYD y_dump 0 0.8
VCO co 0 0.9
VCOD co_dump 0 0.9

.control
op
let transconductance = @m.xbranch.xm_1.msky130_fd_pr__nfet_01v8[gm] + @m.xbranch.xm_2.msky130_fd_pr__nfet_01v8[gm] + @m.xbranch.xm_3.msky130_fd_pr__nfet_01v8[gm] + @m.xbranch.xm_4.msky130_fd_pr__nfet_01v8[gm]
let input_gate = @m.xbranch.xm_1.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xm_2.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xm_3.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xm_4.msky130_fd_pr__nfet_01v8[cgg]
let gate_line = @m.xbranch.xo_1.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xo_2.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xo_3.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xo_4.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xcg_1.msky130_fd_pr__pfet_01v8[cgg] + @m.xbranch.xcg_2.msky130_fd_pr__pfet_01v8[cgg] + @m.xbranch.xcg_3.msky130_fd_pr__pfet_01v8[cgg] + @m.xbranch.xcg_4.msky130_fd_pr__pfet_01v8[cgg] + @m.xbranch.xc_1.msky130_fd_pr__nfet_01v8[cgg] + @m.xbranch.xs_1.msky130_fd_pr__nfet_01v8[cgg]
let conductance = @m.xbranch.xz_1.msky130_fd_pr__nfet_01v8[gds] + @m.xbranch.xz_2.msky130_fd_pr__nfet_01v8[gds] + @m.xbranch.xz_3.msky130_fd_pr__nfet_01v8[gds] + @m.xbranch.xz_4.msky130_fd_pr__nfet_01v8[gds]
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
