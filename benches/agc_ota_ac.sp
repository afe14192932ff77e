* agc_ota_ac
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/agc_ota.spice
.include ../spice/loss_pair.spice

.param vdd=1.8
.param vstep=0.01
.param c1=22p
.param tdelay=10u
.csparam vdd_v={vdd}
.csparam vstep={vstep}
.csparam c1={c1}
.csparam tdelay={tdelay}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 {vdd}
vrun run 0 0

* ladder stand-in, decoupled
rl1 vdd vamp 160k
rl2 vamp vcm 20k
rl3 vcm vaml 20k
rl4 vaml 0 160k
cl1 vamp 0 10p
cl2 vcm 0 10p
cl3 vaml 0 10p

* bias currents from a bias_gen stand-in
iba vdd iba 1u
ibl vdd ibl 1u
ibk1 vdd ibk1 1u
ibk2 vdd ibk2 1u

* vpk = vamp + ac + a slow servo that parks vctrl at vset
vac acn 0 dc 0 ac 1
vset vset 0 0.7
ebuf lpi 0 vctrl 0 1
rlp lpi lpn 1g
clp lpn 0 1
eserv sv acn vset lpn 10
epk vpks sv vamp 0 1
rpk vpks vpk 10k
cpk vpk 0 50f

* vpn mirrors vpk about the taps, as the negative peak does
bpn vpns 0 v = v(vaml) + v(vamp) - v(vpks)
rpn vpns vpn 10k
cpn vpn 0 50f

* device under test, loaded by the loss pair it drives
xota vdda 0 vpk vpn vamp vaml vctrl iba en run agc_ota
xload vdd 0 vcm vcm vctrl ibl en loss_pair

* loss pair pair at vcm +- vstep for kL
ep vp 0 vcm 0 1
vp vsp vp {vstep}
vm vsm vp {-vstep}
vkp vsp vkp_s 0
vkm vsm vkm_s 0
rkp vkp_s vkp 1k
rkm vkm_s vkm 1k
vk vk 0 0.7
xkp vdd 0 vkp vcm vk ibk1 en loss_pair
xkm vdd 0 vkm vcm vk ibk2 en loss_pair

.control
set num_threads=1

* vctrl0 from the preset
op
let vctrl0_v = v(vctrl)
print vctrl0_v
set vc0 = $&vctrl0_v
echo "step: preset operating point done"

* kL of the loss pair at vctrl0
dc vk 0.3 1.3 0.005
let gl = (i(vkp) - i(vkm)) / (2 * vstep)
let kl = deriv(gl)
meas dc kl_at find kl at=$vc0
let kl_us_per_v = kl_at * 1e6
print kl_us_per_v
set klv = $&kl_at
echo "step: kL done"

* response of vctrl to vpk with run high, parked at vctrl0
alter vset dc = $vc0
alter vrun dc = $&vdd_v
op
let vctrl_run_v = v(vctrl)
print vctrl_run_v
ac dec 50 1 1meg
let h = v(vctrl) / v(vpk)
let hdb = db(h)
let hph = cph(h) * 180 / pi
meas ac gain_db_3k find hdb at=3k
meas ac phase_deg_3k find hph at=3k
meas ac fz when hph=-45 rise=1
let fz_khz = fz / 1k
print fz_khz
echo "step: ac done"

* close the loop on paper
* The envelope obeys dA/dt = A (gx - gl) / (2 C1), so with A = vamp - vcm and gl = kL vctrl it adds
* A kL / (2 C1 s) to the measured H, and the detector adds up to one sample period of delay.
let amp = vdd_v / 18
let kenv = amp * $klv / (2 * c1)
let w = 2 * pi * real(frequency)
let lmag = mag(h) * kenv / w
let lph = hph - 90 - w * tdelay * 180 / pi
meas ac fc when lmag=1 fall=1
set fcv = $&fc
meas ac lph_c find lph at=$fcv
let fc_khz = fc / 1k
let pm_deg = 180 + lph_c
print fc_khz pm_deg
echo "step: loop figures done"
.endc
.end
