* pushing: frequency change of the core with the supply, at VTUNE = {vtune}
* Two osc runs, at {vdd} + 50 mV and {vdd} - 50 mV, each read over the same
* 40 periods after 80 ns at the same step. The IREF pin is read at the
* lower supply, where it sits lowest, and so is the headroom of the current
* source, which feeds CT from VDD: vsd_v is its least source-drain voltage
* over the same window, and the show table at the run's last step gives
* each transistor's saturation voltage, from which slant/measure/headroom.py prints
* vdsat_v and headroom_v.

.param vtune=0.6
.param iref=100u
.param lscale=1
.param push=0
xdut vdd vss vtune iref outp outn ct slant_vco_core
xcoil outp outn ct vss slant_vco_coil lscale={lscale}
vdd vdd 0 {vdd + push}
vss vss 0 0
vt vtune 0 {vtune}
iref iref 0 dc {iref}
cp outp vss 20f
cn outn vss 20f
ikick vss outp pwl(0 0 1n 0 1.1n 50u 1.2n 0)

.control
set step = 0.05
let f_supply = vector(2) * 0

alterparam push = $step
reset
tran 5p 100n 0 5p
let vd = v(outp) - v(outn)
meas tran first when vd=0 rise=1 td=80n
meas tran last when vd=0 rise=41 td=80n
let f_supply[0] = 40 / (last - first)
destroy

alterparam push = -$step
reset
tran 5p 100n 0 5p
let vd = v(outp) - v(outn)
meas tran first when vd=0 rise=1 td=80n
meas tran last when vd=0 rise=41 td=80n
meas tran pin avg v(iref) from=80n to=100n
let vsd = v(vdd) - v(ct)
meas tran vsd_least min vsd from=80n to=100n
let f_supply[1] = 40 / (last - first)

* magnitude over the supply step
let pushing_mhz_per_v = abs(f_supply[0] - f_supply[1]) / (2 * $step) / 1e6
let f_high_ghz = f_supply[0] / 1e9
let f_low_ghz = f_supply[1] / 1e9
let iref_v = pin
let vsd_v = vsd_least
print pushing_mhz_per_v f_high_ghz f_low_ghz iref_v vsd_v
show m : vdsat vgs vth vds id
.endc
.end
