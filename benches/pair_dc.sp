* pair_dc: transconductance of one pair device at 1 mA
* Device A drains to OUTP and takes its gate from OUTN. With OUTP held at
* the output common mode, the gate is swept and gm is read where the drain
* current reaches 1 mA.

.param vcm=0.75
xdut outp outn vss slant_pair_tk
vss vss 0 0
vp outp 0 {vcm}
vn outn 0 0

.control
dc vn 0.3 1.0 0.002
let id = -i(vp)
let gm = deriv(id)
meas dc vgs_1ma when id=1m
meas dc gm_s find gm when id=1m
let gm_ms = gm_s * 1000
let vgs_v = vgs_1ma
print gm_ms
print vgs_v
.endc
.end
