* ref_ladder enable and settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/ref_ladder.spice
.param vdd=1.8

* supplies
vsup vdd 0 {vdd}
vsuppre vddpre 0 {vdd}
vlogic vddl 0 {vdd}

* enable through a kit buffer
ven enraw 0 pwl(0 0 5u 0 5.002u {vdd})
rsrc enraw ena 1k
xbuf ena 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* run rises 32 us after en, as the trim logic raises it
vrun runraw 0 pwl(0 0 37u 0 37.002u {vdd})
rrun runraw runa 1k
xbufr runa 0 0 vddl vddl run sky130_fd_sc_hd__buf_2

* ladder with the input gates that tap it
xdut vdd 0 en run vcm vamp vaml ref_ladder
cgcm vcm 0 1p
cgamp vamp 0 0.3p
cgaml vaml 0 0.3p

* ladder while the preset ties C2 to vcm and C1 to vamp, released when run rises
xpre vddpre 0 en run vcmpre vamppre vamlpre ref_ladder
rtgcm vcmpre vqpre 5k
c2 vqpre 0 20p
rtgamp vamppre vipre 5k
c1 vipre 0 20p

.control
set num_threads=1
save v(en) v(run) v(vcm) v(vamp) v(vaml) v(vcmpre) v(vqpre) v(vipre) i(vsup)
echo "enable at 5 us"
tran 20n 120u
echo "measuring settling"
let vhalf = @vsup[dc]/2
meas tran t_en_s when v(en)=vhalf rise=1
meas tran idd_off_a avg i(vsup) from=1u to=4u
meas tran vcm_avg_v avg v(vcm) from=110u to=120u
meas tran vamp_avg_v avg v(vamp) from=110u to=120u
meas tran vaml_avg_v avg v(vaml) from=110u to=120u
meas tran idd_avg_a avg i(vsup) from=110u to=120u
meas tran vcmpre_v avg v(vcmpre) from=118u to=120u
meas tran vipre_v avg v(vipre) from=118u to=120u
let band = vcm_avg_v - 1m
meas tran t_set_s when v(vcm)=band cross=last
meas tran t_run_s when v(run)=vhalf rise=1
meas tran vqpre_run_v find v(vqpre) at=t_run_s
meas tran vipre_run_v find v(vipre) at=t_run_s
let vq_err_at_run_mv = (vqpre_run_v - vcmpre_v)*1000
let vi_err_at_run_mv = (vipre_run_v - vipre_v)*1000
let bandpre = vcmpre_v - 1m
meas tran t_set_vq_s when v(vcmpre)=bandpre cross=last
let bandvi = vipre_v - 1m
meas tran t_set_vi_s when v(vipre)=bandvi cross=last
let vamp_minus_vcm_mv = (vamp_avg_v - vcm_avg_v)*1000
let vcm_minus_vaml_mv = (vcm_avg_v - vaml_avg_v)*1000
let settle_us = (t_set_s - t_en_s)*1e6
let settle_preset_vq_us = (t_set_vq_s - t_en_s)*1e6
let settle_preset_vi_us = (t_set_vi_s - t_en_s)*1e6
let idd_ua = -idd_avg_a*1e6
let idd_off_na = -idd_off_a*1e9
let vcm_v = vcm_avg_v
let vamp_v = vamp_avg_v
print vcm_v vamp_v vamp_minus_vcm_mv vcm_minus_vaml_mv settle_us idd_ua
print settle_preset_vq_us settle_preset_vi_us idd_off_na
print vq_err_at_run_mv vi_err_at_run_mv
.endc
.end
