* bias_dac output current over all 64 codes, fed by bias_gen
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/bias_gen.spice
.include ../spice/bias_dac.spice
.param vdd=1.8

* supplies
vsupg vddg 0 {vdd}
vsupd vddd 0 {vdd}
vlogic vddl 0 {vdd}
vbench vddb 0 {vdd}

* reference current with its source resistance
iiref vddb iref 1u
riref vddb iref 1g

* enable and code bits through kit buffers
ven enraw 0 {vdd}
rensrc enraw ena 1k
xbufen ena 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
vc0 c0raw 0 0
vc1 c1raw 0 0
vc2 c2raw 0 0
vc3 c3raw 0 0
vc4 c4raw 0 0
vc5 c5raw 0 0
rc0 c0raw c0a 1k
rc1 c1raw c1a 1k
rc2 c2raw c2a 1k
rc3 c3raw c3a 1k
rc4 c4raw c4a 1k
rc5 c5raw c5a 1k
xbuf0 c0a 0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2
xbuf1 c1a 0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
xbuf2 c2a 0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
xbuf3 c3a 0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
xbuf4 c4a 0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
xbuf5 c5a 0 0 vddl vddl code5 sky130_fd_sc_hd__buf_2

xgen vddg 0 iref en idac ibx ibl ibp ibn iba ibc bias_gen
xdac vddd 0 idac code0 code1 code2 code3 code4 code5 en ibf ibs bias_dac

* core bias diodes on the DAC outputs
vmf ibf ibfd 0
vms ibs ibsd 0
xdf ibfd ibfd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds ibsd ibsd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias_gen outputs: diode loads, and the two ends of the compliance range
vmx ibx ibxd 0
xdx ibxd ibxd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vml ibl 0 0.3
vmp ibp 0 {vdd-0.4}
vmn ibn 0 0.3
vma iba ibad 0
xda ibad ibad 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmc ibc ibcd 0
xdc ibcd ibcd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
let vhigh = @vlogic[dc]
let ibf_a = vector(64)*0
let ibs_a = vector(64)*0
let code = 0
echo "stepping 64 codes"
while code < 64
  let b0 = floor(code/1) - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  alter vc0 dc = b0*vhigh
  alter vc1 dc = b1*vhigh
  alter vc2 dc = b2*vhigh
  alter vc3 dc = b3*vhigh
  alter vc4 dc = b4*vhigh
  alter vc5 dc = b5*vhigh
  op
  let op_f = i(vmf)
  let op_s = i(vms)
  if code = 26
    let op_idd_dac = -i(vsupd)
    let op_idd_gen = -i(vsupg)
    let op_ibx = i(vmx)
    let op_ibl = i(vml)
    let op_ibp = i(vmp)
    let op_iba = i(vma)
    let op_ibc = i(vmc)
    let op_vibf = v(ibf)
    let op_viref = v(idac)
    let op_vgen = v(iref)
    setplot const
    let idd_dac_ua = op1.op_idd_dac*1e6
    let idd_gen_ua = op1.op_idd_gen*1e6
    let ibx_ua = op1.op_ibx*1e6
    let ibl_at_0v3_ua = op1.op_ibl*1e6
    let ibp_at_vdd_minus_0v4_ua = op1.op_ibp*1e6
    let iba_ua = op1.op_iba*1e6
    let ibc_ua = op1.op_ibc*1e6
    let v_ibf_code26_v = op1.op_vibf
    let v_dac_iref_v = op1.op_viref
    let v_gen_iref_v = op1.op_vgen
  end
  if code = 0
    let op_vibf = v(ibf)
    setplot const
    let v_ibf_code0_v = op1.op_vibf
  end
  if code = 63
    let op_vibf = v(ibf)
    setplot const
    let v_ibf_code63_v = op1.op_vibf
  end
  setplot const
  let ibf_a[code] = op1.op_f
  let ibs_a[code] = op1.op_s
  destroy op1
  let code = code + 1
end
echo "codes done"

let steps = (ibf_a[1,63] - ibf_a[0,62])/ibf_a[0,62]*100
let mismatch = abs(ibf_a - ibs_a)/((ibf_a + ibs_a)/2)*100
let i_code0_ua = ibf_a[0]*1e6
let i_code26_ua = ibf_a[26]*1e6
let i_code63_ua = ibf_a[63]*1e6
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let mismatch_pct = vecmax(mismatch)
print i_code0_ua i_code26_ua i_code63_ua step_max_pct step_min_pct mismatch_pct
print idd_dac_ua idd_gen_ua ibx_ua ibl_at_0v3_ua ibp_at_vdd_minus_0v4_ua iba_ua ibc_ua
print v_ibf_code0_v v_ibf_code26_v v_ibf_code63_v v_dac_iref_v v_gen_iref_v

echo "disabled"
alter ven dc = 0
op
let op_off_f = i(vmf)
let op_off_x = i(vmx)
let op_off_d = -i(vsupd)
let op_off_g = -i(vsupg)
setplot const
let ibf_off_na = op1.op_off_f*1e9
let ibx_off_na = op1.op_off_x*1e9
let idd_dac_off_na = op1.op_off_d*1e9
let idd_gen_off_na = op1.op_off_g*1e9
print ibf_off_na ibx_off_na idd_dac_off_na idd_gen_off_na
.endc
.end
