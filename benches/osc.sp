* osc: steady oscillation of the core on the coil model with its leads
* The core starts from its bias point, and a short current pulse into OUTP
* at 1 ns starts the growth. Everything is read over the last 20 ns of a
* 100 ns run, where the swing has settled at every corner.
* The voltages across the devices are read from 1 ns on, from the waveform
* of every node that the deck writes.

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
tran 5p 100n 0 5p

* every node, for the device voltages that slant/measure/device_voltages.py reads
set filetype=binary
write osc.raw

let vd = v(outp) - v(outn)
meas tran vd_max max vd from=80n to=100n
meas tran vd_min min vd from=80n to=100n
meas tran p_max max v(outp) from=80n to=100n
meas tran p_min min v(outp) from=80n to=100n
meas tran n_max max v(outn) from=80n to=100n
meas tran n_min min v(outn) from=80n to=100n
meas tran supply avg i(vdd) from=80n to=100n
meas tran pin avg v(iref) from=80n to=100n
meas tran first when vd=0 rise=1 td=80n
meas tran last when vd=0 rise=41 td=80n

* magnitudes, since i(vdd) is negative and either side may swing more
let core_ma = abs(supply) * 1000
let swing_vpp = vd_max - vd_min
let imbalance_pct = 100 * abs((p_max - p_min) - (n_max - n_min)) / (0.5 * ((p_max - p_min) + (n_max - n_min)))
let f_ghz = 40 / (last - first) / 1e9
let iref_v = pin
print core_ma swing_vpp imbalance_pct f_ghz iref_v
.endc
.end
