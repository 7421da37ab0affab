* startup: growth of the oscillation from the bias step, at VTUNE = {vtune}
* The supply is up from the start and IREF steps from 0 to 100 uA at 1 ns.
* A fixed-seed random current of 2 uA rms into OUTP for the whole run sets
* a known level for the growth to start from. slant/measure/startup.py reads the
* differential output that this deck writes.

.param vtune=0.6
.param iref=100u
.param lscale=1
xdut vdd vss vtune iref outp outn ct slant_vco_core
xcoil outp outn ct vss slant_vco_coil lscale={lscale}
vdd vdd 0 {vdd}
vss vss 0 0
vt vtune 0 {vtune}
iref iref 0 pwl(0 0 1n 0 1.01n {iref})
cp outp vss 20f
cn outn vss 20f
inoise vss outp dc 0 trrandom(2 50p 0 2u 0)

.control
tran 5p 400n 0 5p
let vd = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vd
.endc
.end
