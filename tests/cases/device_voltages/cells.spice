* two nfets, a pfet and a varactor, with a resistor and a MIM capacitor that are no device of the figures
.subckt dvcell VDD VSS A B C W
XN1 A G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XN2 B G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XP1 C G1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XV1 A W VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R1 G1 G2 1k
.ends dvcell
