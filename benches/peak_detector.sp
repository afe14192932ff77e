* peak_detector
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/peak_detector.spice
.include ../spice/agc_ota.spice

.param vdd=1.8
.param amp=0.1
.param f0=100k
.param ccore=20p
.csparam vdd_v={vdd}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddn vddn 0 {vdd}

* ladder stand-in, decoupled
rl1 vdd vamp 160k
rl2 vamp vcm 20k
rl3 vcm vaml 20k
rl4 vaml 0 160k
cl1 vamp 0 10p
cl2 vcm 0 10p
cl3 vaml 0 10p

* bias from a bias_gen stand-in
ibp vdd ibp 1u
ibn vdd ibn 1u
iba vdd iba 1u

* en and run through kit buffers
ven_in en_in 0 pwl(0 0 0.5u 0 0.6u {vdd})
vrun_in run_in 0 pwl(0 0 3u 0 3.1u {vdd})
xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbrun run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* vi = vcm + amp cos and vq = vcm + amp sin as the oscillator makes them: a current C dv/dt
* into the core's capacitance, with 1 MOhm to mid-rail for DC and its share of the current.
* vir is the same drive as vi with nothing on it.
.param iac={ccore*amp*2*3.14159265*f0}
.param ires={amp/1meg}
vmid mid 0 {vdd/2}
ici 0 vi sin(0 {iac} {f0} 0 0 180)
iri 0 vi sin(0 {ires} {f0} 0 0 90)
rdi vi mid 1meg
ci vi 0 {ccore}
icr 0 vir sin(0 {iac} {f0} 0 0 180)
irr 0 vir sin(0 {ires} {f0} 0 0 90)
rdr vir mid 1meg
cr vir 0 {ccore}
icq 0 vq sin(0 {iac} {f0} 0 0 90)
irq 0 vq sin(0 {ires} {f0} 0 0 0)
rdq vq mid 1meg
cq vq 0 {ccore}
.ic v(vi)={vdd/2+amp} v(vir)={vdd/2+amp} v(vq)={vdd/2}

* vi against its undisturbed copy
edvi dvi 0 vi vir 1

xdut vddd 0 vi vq vcm vamp vamp ibp en run vpk peak_detector

* the negative peak, with the comparator's inputs swapped
xdutn vddn 0 vi vcm vq vaml vamp ibn en run vpn peak_detector

* vpk and vpn loaded by the agc_ota gates, its output parked on a capacitor
xload vdd 0 vpk vpn vamp vaml vctrl iba en run agc_ota
cvc vctrl 0 1p

.control
set num_threads=1
save v(vi) v(vq) v(vcm) v(vpk) v(vpn) v(dvi) v(xdut.p1b) v(xdutn.p1b) i(vddd)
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

* the negative detector holds near 95 us the trough near 85 us
meas tran vi_min min v(vi) from=81u to=89u
meas tran vpn_avg avg v(vpn) from=91u to=94u
let peakn_mv = (vcm_avg - vi_min) * 1000
let vpn_mv = (vcm_avg - vpn_avg) * 1000
let errn_mv = vpn_mv - peakn_mv
print vpn_mv peakn_mv errn_mv

* step of vi as the track switch closes, against the undisturbed copy
let half = vdd_v / 2
meas tran t_close when v(xdut.p1b)=$&half fall=1 td=80u
let t_before = t_close - 30n
let t_after = t_close + 60n
meas tran d_before find v(dvi) at=$&t_before
meas tran d_after find v(dvi) at=$&t_after
let vi_step_mv = (d_after - d_before) * 1000
meas tran t_closen when v(xdutn.p1b)=$&half fall=1 td=80u
let t_beforen = t_closen - 30n
let t_aftern = t_closen + 60n
meas tran dn_before find v(dvi) at=$&t_beforen
meas tran dn_after find v(dvi) at=$&t_aftern
let vi_stepn_mv = (dn_after - dn_before) * 1000
print vi_step_mv vi_stepn_mv
.endc
.end
