* peak_detector
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/peak_detector.spice
.include ../spice/agc_ota.spice

.param vdd=1.8
.param amp=0.1
.param f0=100k
.param rsrc=10k
.param ccore=20p

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* ladder stand-in, decoupled
rl1 vdd vamp 160k
rl2 vamp vcm 20k
rl3 vcm 0 180k
cl1 vamp 0 10p
cl2 vcm 0 10p

* bias from a bias_gen stand-in
ibp vdd ibp 1u
iba vdd iba 1u

* en and run through kit buffers
ven_in en_in 0 pwl(0 0 0.5u 0 0.6u {vdd})
vrun_in run_in 0 pwl(0 0 3u 0 3.1u {vdd})
xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbrun run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* vi = vcm + amp cos, vq = vcm + amp sin, each into the core's capacitance
vsi vis 0 sin({vdd/2} {amp} {f0} 0 0 90)
vsq vqs 0 sin({vdd/2} {amp} {f0} 0 0 0)
rsi vis vi {rsrc}
rsq vqs vq {rsrc}
ci vi 0 {ccore}
cq vq 0 {ccore}

xdut vddd 0 vi vq vcm vamp ibp en run vpk peak_detector

* vpk loaded by the agc_ota gates, its output parked on a capacitor
xload vdd 0 vpk vamp vctrl iba en run agc_ota
cvc vctrl 0 1p

.control
set num_threads=1
save v(vi) v(vq) v(vcm) v(vpk) i(vddd)
tran 2n 100u 0 2n
echo "step: transient done"

* the vpk held over 96 to 99 us is the peak near 90 us
meas tran vcm_avg avg v(vcm) from=86u to=99u
meas tran vi_max max v(vi) from=86u to=94u
meas tran vpk_avg avg v(vpk) from=96u to=99u
meas tran idd_avg avg i(vddd) from=90u to=100u
let peak_mv = (vi_max - vcm_avg) * 1000
let vpk_mv = (vpk_avg - vcm_avg) * 1000
let err_mv = vpk_mv - peak_mv
let idd_ua = -idd_avg * 1e6
print vpk_mv peak_mv err_mv idd_ua
.endc
.end
