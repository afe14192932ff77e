* vdta_core quadrature lag at 100 kHz
.param vdd=1.8
.param ib=1.265u

* supply and decoupled common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 220k
cvcm vcm 0 4p

* DAC outputs at code 26, with the DAC's output resistance
ibf vdd ibf {ib}
rbf vdd ibf 1g
ibs vdd ibs {ib}
rbs vdd ibs 1g

ven ena 0 {vdd}
ren ena en 1k

* Hold vq at vcm with a servo on the drive's DC level, because vq has no DC path of its own.
* The servo moves vi and vif together, so the ratio vq/vi it leaves untouched; its gain at
* 100 kHz is 1000 * 0.16 mHz / 100 kHz = 1.6e-6 of vq, under 1e-4 degree.
eservo err 0 vcm vq 1000
rservo err vsf 1g
cservo vsf 0 1u
edrive drv mid vsf 0 1

* 100 kHz drive through 1 kOhm to vi, and on to vif through the preset's gate resistance
vsine sine drv dc 0 ac 1
rsrc sine vi 1k
rgate vi vif 5k

xdut vdd 0 vi vq vif vcm ibf ibs en vdta_core

* next stage: 1 pF of gate at vq
xload_vq 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58

.control
set num_threads=1
save v(vi) v(vq) v(vif) v(vcm)
op
let vq_offset_mv = 1000 * (v(vq) - v(vcm))
let vi_dc_mv = 1000 * (v(vi) - v(vcm))
print vq_offset_mv vi_dc_mv
ac lin 1 100k 100k
let ratio = v(vq) / v(vi)
let lag_deg = -180 / pi * cph(ratio)
let gain = mag(ratio)
print lag_deg gain
.endc
.end
