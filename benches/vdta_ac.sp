* vdta large signal and node capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/vdta_core.spice

.param vdd=1.8
.param ib=1.265u

* supply and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rmid mid vcm 10

* gmF input, 100 mV peak at 100 kHz
vfin fin vcm dc 0 ac 0 sin(0 0.1 100k)
rfin fin vif 1k

* outputs held at vcm, the sources read the output currents. vi follows the gmF input,
* as it does through the preset switch while run is high, because gmF's lead capacitor sits on vi.
vqo vq vcm dc 0 ac 0 sin(0 0 100k)
vio vi vcm dc 0 ac 0 sin(0 0.1 100k)

* bias currents at code 26
ibf vdd ibf {ib}
rbf vdd ibf 1g
ibs vdd ibs {ib}
rbs vdd ibs 1g

ven ena 0 {vdd}
ren ena en 1k

xdut vdd 0 vi vq vif vcm ibf ibs en vdta_core

.control
set num_threads=1
save i(vqo) i(vio) i(vdd) i(vfin)
let w = 2 * pi * 100k
let amp = 0.1

* gmF, one period after one period of settling
echo running gmF transient
tran 5n 20u 10u 5n
let idd_tran_ua = 1e6 * mean(-i(vdd))
print idd_tran_ua
linearize i(vqo)
let x = i(vqo)
let a1 = 2 * mean(x * sin(w * time))
let b1 = 2 * mean(x * cos(w * time))
let a2 = 2 * mean(x * sin(2 * w * time))
let b2 = 2 * mean(x * cos(2 * w * time))
let a3 = 2 * mean(x * sin(3 * w * time))
let b3 = 2 * mean(x * cos(3 * w * time))
let gm_large_us = 1e6 * a1 / amp
let h2_pct = 100 * sqrt(a2^2 + b2^2) / sqrt(a1^2 + b1^2)
let h3_pct = 100 * sqrt(a3^2 + b3^2) / sqrt(a1^2 + b1^2)
let phase_f_deg = 180 / pi * atan(b1 / a1)
print gm_large_us h3_pct h2_pct phase_f_deg

* gmS, driven from vq
alter @vfin[sin] = [ 0 0 100k ]
alter @vio[sin] = [ 0 0 100k ]
alter @vqo[sin] = [ 0 0.1 100k ]
echo running gmS transient
tran 5n 20u 10u 5n
linearize i(vio)
let x = -i(vio)
let a1 = 2 * mean(x * sin(w * time))
let b1 = 2 * mean(x * cos(w * time))
let a2 = 2 * mean(x * sin(2 * w * time))
let b2 = 2 * mean(x * cos(2 * w * time))
let a3 = 2 * mean(x * sin(3 * w * time))
let b3 = 2 * mean(x * cos(3 * w * time))
let gms_large_us = 1e6 * a1 / amp
let h2s_pct = 100 * sqrt(a2^2 + b2^2) / sqrt(a1^2 + b1^2)
let h3s_pct = 100 * sqrt(a3^2 + b3^2) / sqrt(a1^2 + b1^2)
let phase_s_deg = 180 / pi * atan(b1 / a1)
print gms_large_us h3s_pct h2s_pct phase_s_deg

* small-signal phase and node capacitance at 100 kHz
alter @vqo[sin] = [ 0 0 100k ]
alter vfin ac = 1
alter vio ac = 1
echo running gmF ac
ac lin 1 100k 100k
let phase_ac_deg = 180 / pi * cph(i(vqo))
let cin_vif_ff = 1e15 * imag(-i(vfin)) / w
print phase_ac_deg cin_vif_ff
alter vfin ac = 0
alter vio ac = 0
alter vqo ac = 1
echo running vq ac
ac lin 1 100k 100k
let cnode_vq_ff = 1e15 * imag(-i(vqo)) / w
print cnode_vq_ff
alter vqo ac = 0
alter vio ac = 1
echo running vi ac
ac lin 1 100k 100k
let cnode_vi_ff = 1e15 * imag(-i(vio)) / w
print cnode_vi_ff

.endc
.end
