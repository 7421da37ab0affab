* spur: the first sidebands of a tone on the varactor well node, at VTUNE = {vtune}
* The spur row is defined at VTUNE = 0.3 V, in the steep part of the tuning
* curve, so this deck's default VTUNE is 0.3 V. A tone of {tone} at {tone_f}
* rides on VTUNE, which is the well of both varactor banks, from 0 ns on.
* The core starts from its bias point and the kick at 1 ns, as in the osc
* bench, and has settled by 100 ns. The differential output is resampled on
* a uniform 5 ps grid and written from 0 ns to 900 ns, and
* slant/measure/spur.py takes the FFT of the 800 ns from 100 ns to 900 ns:
* eight tone periods, 1.25 MHz bins, so the first sidebands fall eight bins
* either side of the carrier. The window is a four-term Blackman-Harris
* window, whose main lobe spans four bins either side and whose side lobes
* lie 92 dB down. Each line's power is the sum of the seven bins around its
* centre, which does not depend on where the carrier falls between bins, and
* the carrier leaks up to -89.3 dBc into a sideband's line, the worst of the
* fractions 0 to 0.9 of a bin that tests/test_spur.py tries.

.param vtune=0.3
.param tone=1m
.param tone_f=10meg
.param iref=100u
.param lscale=1
xdut vdd vss vtune iref outp outn ct slant_vco_core
xcoil outp outn ct vss slant_vco_coil lscale={lscale}
vdd vdd 0 {vdd}
vss vss 0 0
vt vtune 0 dc {vtune} sin({vtune} {tone} {tone_f} 0 0 0)
iref iref 0 dc {iref}
cp outp vss 20f
cn outn vss 20f
ikick vss outp pwl(0 0 1n 0 1.1n 50u 1.2n 0)

.control
tran 5p 900n 0 5p
meas tran vt_max max v(vtune) from=100n to=900n
meas tran vt_min min v(vtune) from=100n to=900n
* the tone as the deck applied it, read from the well node's own waveform
let vt_mid = (vt_max + vt_min) / 2
meas tran tone_first when v(vtune)=$&vt_mid rise=1 td=100n
meas tran tone_last when v(vtune)=$&vt_mid rise=7 td=100n
let tone_mv = (vt_max - vt_min) / 2 * 1000
let tone_mhz = 6 / (tone_last - tone_first) / 1e6
let window_from_ns = 100
let window_to_ns = 900
print tone_mv tone_mhz window_from_ns window_to_ns
let vd = v(outp) - v(outn)
linearize vd
settype voltage vd
set filetype=binary
write spur.raw vd
.endc
.end
