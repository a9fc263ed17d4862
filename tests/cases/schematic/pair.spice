* pair, a two-finger NMOS mirror for the schematic tests

.subckt pair in out vss
* MIRROR
XIN_1 in in vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=1.0
XOUT_1 out in vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=1.0
XOUT_2 out in vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=1.0
.ends
