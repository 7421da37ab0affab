* corner parameters that name the deep n-well diodes but not ps2nw
.param
+ sky130_fd_pr__model__parasitic__diode_ps2dn__ajunction_mult = 9.8580e-01
+ sky130_fd_pr__model__parasitic__diode_ps2dn__pjunction_mult = 1.0116e+0
