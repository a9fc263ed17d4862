* Second review, case 1: input pin voltage of a buffered-gate branch with an NMOS follower
* The follower drives the mirror gate line from the diode's drain, so the pin sits at the mirror's
* V_GS plus the follower's. First-number devices: mirror 6/20 um, follower 2/1 um at 4 uA.
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
VDD vdd 0 1.8
IIN vdd pin 2u
XMIRROR pin gate 0 0 sky130_fd_pr__nfet_01v8 W=6 L=20
XFOLLOWER vdd pin gate 0 sky130_fd_pr__nfet_01v8 W=2 L=1
IFOLLOWER gate 0 4u
.control
op
echo "pin_v = $&v(pin)"
echo "gate_v = $&v(gate)"
.endc
.end
