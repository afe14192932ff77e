* vdta dc transfer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vdta_core.spice

.param vdd=1.8
.param ib=1.265u

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10

* gmF input, offset from vcm
vfin fin vcm 0
rfin fin vif 1k

* outputs held at vcm, the sources read the output currents
vqo vq vcm 0
vio vi vcm 0

* bias currents as the dac delivers them
ibf vdd ibf {ib}
rbf vdd ibf 1g
ibs vdd ibs {ib}
rbs vdd ibs 1g

ven ena 0 {vdd}
ren ena en 1k

xdut vdd 0 vi vq vif vcm ibf ibs en vdta_core

.control
set num_threads=1
save i(vqo) i(vio) i(vdd)

* code 0
alter ibf dc = 0.843u
alter ibs dc = 0.843u
echo running gmF and gmS at code 0
dc vfin -0.15 0.15 0.001
let gm = (i(vqo)[151] - i(vqo)[149]) / 0.002
dc vqo -0.15 0.15 0.001
let gm = -(i(vio)[151] - i(vio)[149]) / 0.002

* code 26
alter ibf dc = 1.265u
alter ibs dc = 1.265u
echo running gmF and gmS at code 26
dc vfin -0.15 0.15 0.001
let gm = (i(vqo)[151] - i(vqo)[149]) / 0.002
let chord = (i(vqo)[250] - i(vqo)[50]) / 0.2
let offset = i(vqo)[150]
let idd = -i(vdd)[150]
dc vqo -0.15 0.15 0.001
let gm = -(i(vio)[151] - i(vio)[149]) / 0.002
let offset = i(vio)[150]
let rout = -0.02 / (i(vqo)[160] - i(vqo)[140])

* code 63
alter ibf dc = 1.865u
alter ibs dc = 1.865u
echo running gmF and gmS at code 63
dc vfin -0.15 0.15 0.001
let gm = (i(vqo)[151] - i(vqo)[149]) / 0.002
dc vqo -0.15 0.15 0.001
let gm = -(i(vio)[151] - i(vio)[149]) / 0.002

* output resistance at vi, code 26
alter ibf dc = 1.265u
alter ibs dc = 1.265u
echo running vi output resistance
dc vio -0.01 0.01 0.01
let rout = -0.02 / (i(vio)[2] - i(vio)[0])

* off state, the dac gives no current while en is low
alter ibf dc = 0
alter ibs dc = 0
alter ven dc = 0
echo running off state
dc vfin -0.1 0.1 0.1
let idd_off_na = -i(vdd)[1] * 1e9
let iout_off_na = (abs(i(vqo)[1]) + abs(i(vio)[1])) * 1e9

* figures
let gm0_us = dc1.gm * 1e6
let gms0_us = dc2.gm * 1e6
let gm26_us = dc3.gm * 1e6
let gms26_us = dc4.gm * 1e6
let gm63_us = dc5.gm * 1e6
let gms63_us = dc6.gm * 1e6
let n_gm = ln(gm63_us / gm0_us) / ln(1.865 / 0.843)
let n_gms = ln(gms63_us / gms0_us) / ln(1.865 / 0.843)
let expand_pct = 100 * (dc3.chord / dc3.gm - 1)
let offset_f_na = dc3.offset * 1e9
let offset_s_na = dc4.offset * 1e9
let idd_ua = dc3.idd * 1e6
let rout_vq_mohm = dc4.rout / 1e6
let rout_vi_mohm = dc7.rout / 1e6
print gm0_us gm26_us gm63_us n_gm
print gms0_us gms26_us gms63_us n_gms
print expand_pct offset_f_na offset_s_na
print rout_vq_mohm rout_vi_mohm
print idd_ua idd_off_na iout_off_na
.endc
.end
