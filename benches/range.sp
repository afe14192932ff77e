imagquad range bench: frequency at codes 0, 32 and 63, forced through the kit buffers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/imagquad_analog.spice
.include ../spice/bias_gen.spice
.include ../spice/bias_dac.spice
.include ../spice/ref_ladder.spice
.include ../spice/vdta_core.spice
.include ../spice/excess_gm.spice
.include ../spice/loss_pair.spice
.include ../spice/peak_detector.spice
.include ../spice/agc_ota.spice
.include ../spice/preset.spice
.include ../spice/comparator.spice

.param vdd=1.8
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

* supplies ramp from zero, so each run starts with no initial conditions
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})

* reference current from the chip's bias, with its output resistance
iref vdd iref_n 1u
rref iref_n 0 200meg
vref iref_n iref 0

* enable, run and code, each through a source resistance and a kit buffer
ven en_s 0 pwl(0 0 20u 0 20.02u {vdd})
ren en_s en_p 1k
vrun run_s 0 pwl(0 0 60u 0 60.02u {vdd})
rrun run_s run_p 1k
vcb0 cb0 0 {vdd*bit0}
vcb1 cb1 0 {vdd*bit1}
vcb2 cb2 0 {vdd*bit2}
vcb3 cb3 0 {vdd*bit3}
vcb4 cb4 0 {vdd*bit4}
vcb5 cb5 0 {vdd*bit5}
rcb0 cb0 cp0 1k
rcb1 cb1 cp1 1k
rcb2 cb2 cp2 1k
rcb3 cb3 cp3 1k
rcb4 cb4 cp4 1k
rcb5 cb5 cp5 1k
xben en_p 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbrun run_p 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xbc0 cp0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbc1 cp1 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbc2 cp2 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbc3 cp3 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbc4 cp4 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbc5 cp5 0 0 vddd vddd code5 sky130_fd_sc_hd__buf_2
xbsq sq 0 0 vddd vddd sq_b sky130_fd_sc_hd__buf_2

* the IP
xdut vdd 0 iref en run code0 code1 code2 code3 code4 code5 vi vq sq imagquad_analog

* next stages: 2 pF of gate at vi, 1 pF at vq
xload_vi1 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vi2 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vq1 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58

.control
set num_threads=1
save v(vi) v(xdut.vcm)

* code 0
tran 50n 360u 0 100n
let vd = v(vi) - v(xdut.vcm)
meas tran t0a when vd=0 rise=1 td=180u
meas tran t0b when vd=0 rise=9 td=180u
let f_code0_khz = 8 / (t0b - t0a) / 1e3
print f_code0_khz

* code 32
alterparam bit5=1
reset
tran 50n 360u 0 100n
let vd = v(vi) - v(xdut.vcm)
meas tran t32a when vd=0 rise=1 td=180u
meas tran t32b when vd=0 rise=9 td=180u
let f_code32_khz = 8 / (t32b - t32a) / 1e3
print f_code32_khz

* code 63
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
reset
tran 50n 360u 0 100n
let vd = v(vi) - v(xdut.vcm)
meas tran t63a when vd=0 rise=1 td=180u
meas tran t63b when vd=0 rise=9 td=180u
let f_code63_khz = 8 / (t63b - t63a) / 1e3
print f_code63_khz
.endc
.end
