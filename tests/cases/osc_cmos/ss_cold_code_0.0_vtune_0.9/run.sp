* run at ss, 1.71 V, -40 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp -40
.param vdd=1.71
.param code=0.0
.param vtune=0.9
.include "../../../../cells/slant_spiral.spice"
.include cells.spice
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
let vsd = v(vdd) - v(xdut.top)
meas tran vsd_least min vsd from=650n to=700n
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
.param vdd=1.71
.param code=0.0
.param vtune=0.9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
