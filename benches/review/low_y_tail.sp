* Second review, case 2: the output node at low y, discharged only by its load
* The load is one reference unit, a pfet_01v8 diode of 8/20 um to VDD, read through a 0 V source
* at its source. The node carries the diode's own capacitance only, so the run is optimistic.
* y steps from I_ref/8 to 0; the figure is the time until the load carries less than 1 % of I_ref.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
VDD vdd 0 1.8
VREAD vdd source 0
XLOAD y y source vdd sky130_fd_pr__pfet_01v8 W=8 L=20
IY y 0 PWL(0 125n 1u 125n 1.001u 0)
.control
option method=gear
tran 1n 6u
let load = i(vread)
meas tran below_ns when load=10n fall=1 from=1.001u
let tail = (below_ns - 1.001u) * 1e9
echo "tail_ns = $&tail"
.endc
.end
