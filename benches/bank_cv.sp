* bank_cv: capacitance and Q of the varactor bank at 2.45 GHz
* The gates (C0) sit at the output common mode and the well (C1) at the
* ends of the tuning range. VTUNE = 0 V puts the fingers in accumulation
* (largest C), VTUNE = 1.2 V in depletion (smallest C).

.param vcm=0.75
.param freq=2.45e9
xdut c0 c1 vss slant_varbank_tk
vss vss 0 0
vg c0 0 dc {vcm} ac 1
vw c1 0 dc 0

.control
alter vw dc = 0
ac lin 1 2.45e9 2.45e9
let y = -i(vg)
let c_acc = imag(y) / (2 * pi * 2.45e9)
let q_acc = imag(y) / real(y)
alter vw dc = 1.2
ac lin 1 2.45e9 2.45e9
let y = -i(vg)
let c_dep = imag(y) / (2 * pi * 2.45e9)
let q_dep = imag(y) / real(y)
let cmax_pf = ac1.c_acc * 1e12
let cmin_pf = c_dep * 1e12
let delta_pf = cmax_pf - cmin_pf
let q_accumulation = ac1.q_acc
let q_depletion = q_dep
print cmax_pf cmin_pf delta_pf q_accumulation q_depletion
.endc
.end
