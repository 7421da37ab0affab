* a ps2nw diode model that keeps its current parameters but has lost its junction capacitance lines
.model sky130_fd_pr__model__parasitic__diode_ps2nw d
+ level = 3.0
+ area = 1.0e+12
+ js = 4.21e-018
+ n = 1.0791
+ bv = 16.848
