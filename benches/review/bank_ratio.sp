* Reference bank ratio: the plan's diode of two units in series by two in parallel against a copy of
* one unit, and a diode of the copy's own structure (two in series against two in series), both in
* fingers of 4/20 um with copy drains at 0.5 V. Each figure is the copy current at I_ref = 1 uA.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
VDD vdd 0 1.8

* PLAN: DIODE 2 SERIES BY 2 PARALLEL, COPY 1 UNIT
IPLAN plan 0 1u
XA1 plan_m plan vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XA2 plan_m plan vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XA3 plan_m plan vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XA4 plan_m plan vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XB1 plan plan plan_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XB2 plan plan plan_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XB3 plan plan plan_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XB4 plan plan plan_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XPLANCOPY1 plan_out plan vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XPLANCOPY2 plan_out plan vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
VPLAN plan_out 0 0.5

* SAME STRUCTURE: DIODE AND COPY EACH 2 SERIES BY 2 PARALLEL
ISAME same 0 1u
XC1 same_m same vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XC2 same_m same vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XD1 same same same_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XD2 same same same_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XE1 copy_m same vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XE2 copy_m same vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XF1 same_out same copy_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
XF2 same_out same copy_m vdd sky130_fd_pr__pfet_01v8 W=4 L=20
VSAME same_out 0 0.5

.control
op
let plan_pct = 100 * (i(vplan) / 1e-6 - 1)
let same_pct = 100 * (i(vsame) / 1e-6 - 1)
echo "plan_copy_error_pct = $&plan_pct"
echo "same_structure_copy_error_pct = $&same_pct"
.endc
.end
