* loss_excess_dc
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/excess_gm.spice
.include ../spice/loss_pair.spice
.include ../spice/agc_ota.spice

.param vdd=1.8
.param vstep=0.01
.csparam vstep={vstep}
.csparam vdd_v={vdd}

* supplies, one per block so that each draw is seen alone
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
vddl vddl 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 {vdd}
vrun run 0 0

* ladder stand-in
rl1 vdd vamp 160k
rl2 vamp vcm 20k
rl3 vcm vaml 20k
rl4 vaml 0 160k

* bias currents, 1 uA each from a bias_gen stand-in
ibx1 vdd ibx1 1u
ibx2 vdd ibx2 1u
ibl1 vdd ibl1 1u
ibl2 vdd ibl2 1u
iba vdd iba 1u

* vi held 10 mV either side of vcm through 1 kOhm
ep vp 0 vcm 0 1
vp vsp vp {vstep}
vm vsm vp {-vstep}
vixp vsp vixp_s 0
vixm vsm vixm_s 0
rxp vixp_s vixp 1k
rxm vixm_s vixm 1k
vilp vsp vilp_s 0
vilm vsm vilm_s 0
rlp vilp_s vilp 1k
rlm vilm_s vilm 1k

* excess pair at both points
xexp vddx 0 vixp vcm ibx1 en excess_gm
xexm vddx 0 vixm vcm ibx2 en excess_gm

* loss pair at both points on a swept vctrl
vctl vctl 0 0.8
xlpp vddl 0 vilp vcm vctl ibl1 en loss_pair
xlpm vddl 0 vilm vcm vctl ibl2 en loss_pair

* agc_ota in preset gives vctrl0
xota vdda 0 vamp vaml vamp vaml vctrl0 iba en run agc_ota
cvc vctrl0 0 1p

.control
set num_threads=1

* operating point in preset
op
let vctrl0_v = v(vctrl0)
let gx_us = -(i(vixp) - i(vixm)) / (2 * vstep) * 1e6
let ix_ua = -i(vddx) / 2 * 1e6
let ia_preset_ua = -i(vdda) * 1e6
print vctrl0_v gx_us ix_ua ia_preset_ua
set vc0 = $&vctrl0_v
set gxv = $&gx_us
echo "step: operating point done"

* agc_ota current while running
alter vrun dc = $&vdd_v
op
let ia_run_ua = -i(vdda) * 1e6
print ia_run_ua

* gl against vctrl
dc vctl 0.3 1.3 0.005
let gl = (i(vilp) - i(vilm)) / (2 * vstep) * 1e6
let kl = deriv(gl)
let il = -i(vddl) / 2 * 1e6
meas dc gl_min_us find gl at=0.4
meas dc gl_max_us find gl at=1.0
meas dc gl_preset_us find gl at=$vc0
meas dc kl_us_per_v find kl at=$vc0
meas dc il_preset_ua find il at=$vc0
meas dc il_max_ua find il at=1.0
let ratio_max = gl_max_us / $gxv
print ratio_max
echo "step: vctrl sweep done"
.endc
.end
