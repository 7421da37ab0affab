* osc_cmos: start-up, steady figures and pushing of the complementary core in one run, at VTUNE = {vtune}
* The supply is up from the start and IREF steps from 0 to 100 uA at 1 ns, with
* a fixed-seed random current of 2 uA rms into OUTP for the whole run, as in the
* startup bench of slant_vco_core. The steady figures are read over the 20 ns
* before 400 ns. VDD then steps up by 50 mV at 400 ns and down to 50 mV under
* its corner's value at 550 ns, and each frequency is read over 40 periods
* after 100 ns of settling. slant/measure/osc_cmos.py reads the start-up from
* the differential output up to 400 ns, the device voltages from every node
* up to the same time, the pushing from the two frequencies, and the current
* source's headroom at the lower supply from vsd_v and the show table at the
* run's last step.
* The coil's centre tap is left open. The parameter code selects the
* switched bank's setting, and changes nothing until the bank is placed.

.param vtune=0.9
.param code=0
.param iref=100u
.param lscale=1
.param push=0.05
.param bank_code={code}
xdut vdd vss vtune iref outp outn slant_vco_cmos_core
xcoil outp outn ct_open vss slant_vco_coil lscale={lscale}
vdd vdd 0 pwl(0 {vdd} 400n {vdd} 401n {vdd + push} 550n {vdd + push} 551n {vdd - push})
vss vss 0 0
vt vtune 0 {vtune}
iref iref 0 pwl(0 0 1n 0 1.01n {iref})
cp outp vss 20f
cn outn vss 20f
inoise vss outp dc 0 trrandom(2 50p 0 2u 0)

.control
tran 5p 700n 0 5p

* every node, for the device voltages that the post script reads
set filetype=binary
write osc.raw

let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vd

meas tran vd_max max vd from=380n to=400n
meas tran vd_min min vd from=380n to=400n
meas tran p_max max v(outp) from=380n to=400n
meas tran p_min min v(outp) from=380n to=400n
meas tran n_max max v(outn) from=380n to=400n
meas tran n_min min v(outn) from=380n to=400n
meas tran supply avg i(vdd) from=380n to=400n
meas tran pin avg v(iref) from=380n to=400n
meas tran first when vd=0 rise=1 td=380n
meas tran last when vd=0 rise=41 td=380n
meas tran high_first when vd=0 rise=1 td=500n
meas tran high_last when vd=0 rise=41 td=500n
meas tran low_first when vd=0 rise=1 td=650n
meas tran low_last when vd=0 rise=41 td=650n

* the current source's least source-drain voltage at the lower supply
let vsd = v(vdd) - v(xdut.top)
meas tran vsd_least min vsd from=650n to=700n

* magnitudes, since i(vdd) is negative and either side may swing more
let core_ma = abs(supply) * 1000
let swing_vpp = vd_max - vd_min
let imbalance_pct = 100 * abs((p_max - p_min) - (n_max - n_min)) / (0.5 * ((p_max - p_min) + (n_max - n_min)))
let f_ghz = 40 / (last - first) / 1e9
let f_high_ghz = 40 / (high_last - high_first) / 1e9
let f_low_ghz = 40 / (low_last - low_first) / 1e9
let iref_v = pin
let vsd_v = vsd_least
print core_ma swing_vpp imbalance_pct f_ghz f_high_ghz f_low_ghz iref_v vsd_v
show m : vdsat vgs vth vds id
.endc
.end
