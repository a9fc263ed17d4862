* Global parameters of the test library
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 2.0e-03 ; matching constant
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 4.0e-03
+ sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0}
