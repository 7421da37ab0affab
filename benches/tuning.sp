* tuning: oscillation frequency of the core at five VTUNE points
* Each point is an osc run of its own, read over the same 40 periods
* after 80 ns at the same step.

.param vtune=0.6
.param iref=100u
.param lscale=1
xdut vdd vss vtune iref outp outn ct slant_vco_core
xcoil outp outn ct vss slant_vco_coil lscale={lscale}
vdd vdd 0 {vdd}
vss vss 0 0
vt vtune 0 {vtune}
iref iref 0 dc {iref}
cp outp vss 20f
cn outn vss 20f
ikick vss outp pwl(0 0 1n 0 1.1n 50u 1.2n 0)

.control
let f_points = vector(5) * 0
let point = 0
foreach tune 0 0.3 0.6 0.9 1.2
  alterparam vtune = $tune
  reset
  tran 5p 100n 0 5p
  let vd = v(outp) - v(outn)
  meas tran first when vd=0 rise=1 td=80n
  meas tran last when vd=0 rise=41 td=80n
  let f_points[point] = 40 / (last - first) / 1e9
  let point = point + 1
  destroy
end
print f_points
let f_min_ghz = vecmin(f_points)
let f_max_ghz = vecmax(f_points)
print f_min_ghz f_max_ghz
.endc
.end
