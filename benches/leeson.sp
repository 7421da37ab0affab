* leeson: the loaded tank's Q and the Leeson estimate of the phase noise at 1 MHz offset, at VTUNE = {vtune}
* At the bias point, an AC current of 1 A between the pair's drain nodes
* gives the differential impedance of the tank as the core loads it: the coil
* with its leads, both banks at the bias point's VTUNE, the pair's capacitance
* and output conductance, the straps and the bench's 20 fF per side. The
* pair's drain nodes are the pieces of OUTP and OUTN that the merged netlist
* names outp__pair and outn__pair. The impedance also holds the pair's
* transconductance, which slant/measure/leeson.py takes out with each pair
* transistor's gm from the show table at the bias point. An osc run, read as
* the osc bench reads it, then gives the swing, the frequency and the supply
* power, and the script prints the Q, the parallel resistance, the signal
* power, the phase noise and the figure of merit.
*
* The noise factor is F = 1 + gamma with gamma = 2/3. In the linear picture
* of the Leeson model (thesis, section 4.2.3) the pair's average negative
* conductance equals the tank's loss 1/Rp once the swing has settled, so the
* channel noise of the two transistors, 4 k T gamma gm / 2 across the tank,
* adds gamma times the tank's own 4 k T / Rp. gamma = 2/3 is the channel-noise
* factor of a long-channel transistor in saturation. The pair's 0.15 um
* devices have more, and the current source's noise and the 1/f^3 region are
* not in the estimate, so the figure is a lower bound of the phase noise.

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
* 1 A into outp__pair and out of outn__pair, in the AC run only
itank xdut.outn__pair xdut.outp__pair dc 0 ac 1

.control
* first the bias point, since an op after the transient run may start from its last step and settle
* elsewhere, and then the tank's differential impedance at the pair, 1 MHz apart from 1.8 to 3.2 GHz
op
show m : gm gds id
ac lin 1401 1.8g 3.2g
let ztank = v(xdut.outp__pair) - v(xdut.outn__pair)
let zr = real(ztank)
let zi = imag(ztank)
wrdata leeson_ac.txt zr zi

tran 5p 100n 0 5p
let vd = v(outp) - v(outn)
meas tran vd_max max vd from=80n to=100n
meas tran vd_min min vd from=80n to=100n
meas tran supply avg i(vdd) from=80n to=100n
meas tran supply_v avg v(vdd) from=80n to=100n
meas tran first when vd=0 rise=1 td=80n
meas tran last when vd=0 rise=41 td=80n
let swing_vpp = vd_max - vd_min
let f_ghz = 40 / (last - first) / 1e9
let dc_mw = abs(supply) * supply_v * 1000
let gamma_channel = 2 / 3
let noise_factor = 1 + gamma_channel
print swing_vpp f_ghz dc_mw noise_factor
.endc
.end
