* imagquad noise estimate at vi and vq
.param vdd=1.8
.param ib=1.355u

* supplies
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
vddl vddl 0 {vdd}
vdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
ven ena 0 {vdd}
ren ena en 1k
vrun runa 0 {vdd}
rrun runa run 1k
vpre prea 0 0
rpre prea pre 1k

* references and the loss preset as in the oscillator
xladder vdd 0 en run vcm vamp vaml ref_ladder
xota vdda 0 vamp vaml vamp vaml vctrl iba en pre agc_ota
cvc vctrl 0 1p

* DAC outputs at code 32 and the other biases, each with its output resistance
ibf vdd ibf {ib}
rbf vdd ibf 1g
ibs vdd ibs {ib}
rbs vdd ibs 1g
ibx vdd ibx 1u
rbx vdd ibx 1g
ibl vdd ibl 1u
rbl vdd ibl 1g
iba vdd iba 1u
rba vdd iba 1g

* vi and vq held at mid-rail through noiseless 1 Ohm senses, so the sense voltage reads the
* noise current that the blocks inject into each node
vsi mid si dc 0 ac 1
rsi si vi 1 noisy=0
vsq mid sq dc 0 ac 0
rsq sq vq 1 noisy=0
rgate vi vif 5k

* core, start-up excess and loss at vi
xcore vdd 0 vi vq vif vcm ibf ibs en vdta_core
xexcess vddx 0 vi vcm ibx en excess_gm
xloss vddl 0 vi vcm vctrl ibl en loss_pair

* next stages: 2 pF of gate at vi, 1 pF at vq
xload_vi1 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vi2 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vq1 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58

.control
set num_threads=1
op
let vcm_offset_mv = 1000 * (v(vcm) - v(mid))
print vcm_offset_mv

* capacitance at vi from its admittance at 100 kHz
ac lin 1 100k 100k
let c_vi_pf = -imag(i(vsi)) / (2 * pi * 100e3) * 1e12
print c_vi_pf
set cvi = $&c_vi_pf

* noise currents at 100 kHz
noise v(vi, si) vsi lin 1 100k 100k
let in_vi_pa = onoise_spectrum * 1e12
print in_vi_pa
set ivi = $&in_vi_pa
noise v(vq, sq) vsi lin 1 100k 100k
let in_vq_pa = onoise_spectrum * 1e12
print in_vq_pa
set ivq = $&in_vq_pa

* Phase noise of a linear oscillator at 100 mV peak: L(df) = (in_vi^2 + in_vq^2) / (4 C^2 (2 pi df)^2 A^2).
* It reads the noise at the carrier's offset only, so the upconverted flicker noise is left out.
let in_sq = ($ivi * 1e-12)^2 + ($ivq * 1e-12)^2
let c_vi = $cvi * 1e-12
let pn_1k_dbc = 10 * log10(in_sq / (4 * c_vi^2 * (2 * pi * 1e3)^2 * 0.1^2))
let pn_10k_dbc = 10 * log10(in_sq / (4 * c_vi^2 * (2 * pi * 1e4)^2 * 0.1^2))
let vn_vi_1k_nv = sqrt(in_sq / (4 * c_vi^2 * (2 * pi * 1e3)^2)) * 1e9
print pn_1k_dbc pn_10k_dbc vn_vi_1k_nv
.endc
.end
