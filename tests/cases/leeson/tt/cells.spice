* The cells of bench leeson
* slant_vco_core, extracted by the project
* slant_vco_core
.subckt slant_vco_core VDD VSS VTUNE IREF OUTP OUTN CT
X0_1 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X0_2 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X0_3 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X0_4 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X0_5 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=38
X0_6 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=38
X0_7 OUTN__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=38
X1_1 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X1_2 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X1_3 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X1_4 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=39
X1_5 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=38
X1_6 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=38
X1_7 OUTP__bank VTUNE VSS sky130_fd_pr__cap_var_lvt w=2 l=0.25 m=38
X10 CT IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.25 pd=15.3 as=2.25 ps=15.3 w=15 l=1 m=192 mult=192
X85 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=3.3375 pd=22.945 as=62.925 ps=428.39 w=15 l=1 m=8 mult=8
X116 IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.25 pd=15.3 as=2.25 ps=15.3 w=15 l=1 m=8 mult=8
X124 VSS OUTN__pair OUTP__pair VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15 m=12 mult=12
X183 VSS OUTP__pair OUTN__pair VSS sky130_fd_pr__nfet_01v8_lvt ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.15 m=12 mult=12
X444 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.1125 pd=7.945 as=11.225 ps=79.49 w=5 l=0.15 m=2 mult=2
X665 OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=14.4 w=14.4
X690 OUTN VSS sky130_fd_pr__cap_mim_m3_1 l=14.4 w=14.4
X772 CT VSS sky130_fd_pr__cap_mim_m3_1 l=40 w=40
Rwoutp_strap1 OUTP OUTP__strap1 0.00327507 tc1=0.003424 tc2=-7.739e-07
Rwoutp_strap2 OUTP__strap1 OUTP__strap2 0.0911587 tc1=0.003424 tc2=-7.739e-07
Rwoutp_strap3 OUTP__strap2 OUTP__strap 0.725685 tc1=0.003424 tc2=-7.739e-07
Rwoutp_bank1 OUTP__strap OUTP__bank1 0.0510904 tc1=0.003424 tc2=-7.739e-07
Rwoutp_bank2 OUTP__bank1 OUTP__bank2 0.0988507 tc1=0.002366 tc2=-1.025e-05
Rwoutp_bank3 OUTP__bank2 OUTP__bank3 0.0988507 tc1=0.002366 tc2=-1.025e-05
Rwoutp_bank4 OUTP__bank3 OUTP__bank4 0.141071 tc1=0.001081 tc2=-1.903e-07
Rwoutp_bank5 OUTP__bank4 OUTP__bank 0.417099 tc1=0.003424 tc2=-7.739e-07
Rwoutp_pair1 OUTP__strap OUTP__pair1 0.132332 tc1=0.003424 tc2=-7.739e-07
Rwoutp_pair2 OUTP__pair1 OUTP__pair2 0.00627178 tc1=0.002366 tc2=-1.025e-05
Rwoutp_pair3 OUTP__pair2 OUTP__pair3 0.00620131 tc1=0.002366 tc2=-1.025e-05
Rwoutp_pair4 OUTP__pair3 OUTP__pair4 0.134531 tc1=0.003424 tc2=-7.739e-07
Rwoutp_pair5 OUTP__pair4 OUTP__pair 0.102568 tc1=0.003424 tc2=-7.739e-07
Rwoutn_strap1 OUTN OUTN__strap1 0.00327507 tc1=0.003424 tc2=-7.739e-07
Rwoutn_strap2 OUTN__strap1 OUTN__strap2 0.0911587 tc1=0.003424 tc2=-7.739e-07
Rwoutn_strap3 OUTN__strap2 OUTN__strap 0.725685 tc1=0.003424 tc2=-7.739e-07
Rwoutn_bank1 OUTN__strap OUTN__bank1 0.0510904 tc1=0.003424 tc2=-7.739e-07
Rwoutn_bank2 OUTN__bank1 OUTN__bank2 0.0988507 tc1=0.002366 tc2=-1.025e-05
Rwoutn_bank3 OUTN__bank2 OUTN__bank3 0.0988507 tc1=0.002366 tc2=-1.025e-05
Rwoutn_bank4 OUTN__bank3 OUTN__bank4 0.141071 tc1=0.001081 tc2=-1.903e-07
Rwoutn_bank5 OUTN__bank4 OUTN__bank 0.417099 tc1=0.003424 tc2=-7.739e-07
Rwoutn_pair1 OUTN__strap OUTN__pair1 0.109082 tc1=0.003424 tc2=-7.739e-07
Rwoutn_pair2 OUTN__pair1 OUTN__pair2 0.00627178 tc1=0.002366 tc2=-1.025e-05
Rwoutn_pair3 OUTN__pair2 OUTN__pair3 0.00620131 tc1=0.002366 tc2=-1.025e-05
Rwoutn_pair4 OUTN__pair3 OUTN__pair4 0.134531 tc1=0.003424 tc2=-7.739e-07
Rwoutn_pair5 OUTN__pair4 OUTN__pair 0.116502 tc1=0.003424 tc2=-7.739e-07
Cw0 CT IREF 2.3143e-13
Cw1 CT OUTN 1.6373e-16
Cw2 CT OUTP 1.6373e-16
Cw3 CT VDD 3.0137e-13
Cw4 CT VSS 1.4153e-13
Cw5 IREF OUTN 2.9815e-16
Cw6 IREF OUTP 2.9815e-16
Cw7 IREF VDD 3.3928e-13
Cw8 IREF VSS 4.50772e-15
Cw9 OUTN OUTP 3.74217e-15
Cw10 OUTN VDD 2.40444e-15
Cw11 OUTN VSS 7.82527e-14
Cw12 OUTN VTUNE 1.3226e-13
Cw13 OUTP VDD 2.38948e-15
Cw14 OUTP VSS 7.88733e-14
Cw15 OUTP VTUNE 1.3277e-13
Cw16 VDD VSS 5.4669e-13
Cw17 VDD VTUNE 2.5272e-16
Cw18 VSS VTUNE 1.5105e-13
.ends slant_vco_core
