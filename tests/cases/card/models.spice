* Subcircuits of the test library: a linear mismatch term with a geometry factor, an undefined
* parameter, and a draw used through exp, which is not linear.
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mn d g s b nmodel l = {l} w = {w}
+ delvto = {swx_vth*(2/w+1)}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1
Mp d g s b pmodel l = {l} w = {w}
+ delvto = {sw_undefined_here*AGAUSS(0,1.0,1)}
+ delk1 = {sw_mm_vth0_sky130_fd_pr__pfet_01v8*exp(AGAUSS(0,1.0,1))}
.ends sky130_fd_pr__pfet_01v8
