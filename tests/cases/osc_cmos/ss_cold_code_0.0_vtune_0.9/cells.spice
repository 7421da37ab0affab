* The cells of bench osc
* slant_vco_cmos_core, extracted by the project
* slant_vco_cmos_core
.subckt slant_vco_cmos_core VDD VSS VTUNE IREF OUTP OUTN
X0 OUTP VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=40
X1 OUTN VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=40
X3 top OUTP OUTN VDD sky130_fd_pr__pfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.35 m=24 mult=24
X4 VDD IREF top VDD sky130_fd_pr__pfet_01v8_lvt ad=2.25 pd=15.3 as=2.25 ps=15.3 w=15 l=1 m=80 mult=80
X17 OUTP OUTN top VDD sky130_fd_pr__pfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.35 m=24 mult=24
X22 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=3.3375 pd=22.945 as=31.425 ps=214.19 w=15 l=1 m=8 mult=8
X48 VSS OUTN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15 m=12 mult=12
X49 OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=23 w=23
X59 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.25 pd=15.3 as=2.25 ps=15.3 w=15 l=1 m=8 mult=8
X71 VSS OUTP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15 m=12 mult=12
X115 top top top VDD sky130_fd_pr__pfet_01v8_lvt ad=1.1125 pd=7.945 as=110.225 ps=755.09 w=5 l=0.35 m=2 mult=2
X158 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.1125 pd=7.945 as=11.225 ps=79.49 w=5 l=0.15 m=2 mult=2
X185 top VSS sky130_fd_pr__cap_mim_m3_1 l=40 w=40
X234 OUTN VSS sky130_fd_pr__cap_mim_m3_1 l=23 w=23
Cw0 IREF OUTN 2.459e-17
Cw1 IREF OUTP 2.459e-17
Cw2 IREF VDD 1.6053e-13
Cw3 IREF VSS 5.5427e-16
Cw4 IREF top 1.068e-13
Cw5 OUTN OUTP 1.63904e-14
Cw6 OUTN VDD 9.52275e-15
Cw7 OUTN VSS 1.0252e-13
Cw8 OUTN VTUNE 2.14172e-14
Cw9 OUTN top 2.87598e-14
Cw10 OUTP VDD 9.36882e-15
Cw11 OUTP VSS 1.0332e-13
Cw12 OUTP VTUNE 2.17545e-14
Cw13 OUTP top 2.86863e-14
Cw14 VDD VSS 3.4535e-13
Cw15 VDD VTUNE 2.5272e-16
Cw16 VDD top 1.3859e-13
Cw17 VSS VTUNE 4.0633e-14
Cw18 VSS top 1.4539e-13
.ends slant_vco_cmos_core
