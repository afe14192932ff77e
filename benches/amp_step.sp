imagquad amplitude step bench: the settled oscillator's amplitude is knocked down by about 10%
* and the amplitude loop brings it back. The kick is a charge step into vq at its negative peak:
* a flip-flop clocked by the IP's own sq (which rises as vi crosses vcm upwards, where vq is
* at its negative peak) steps a small capacitor from 0 to vdd there. A charge at vq's peak moves the
* amplitude and not the phase; the same charge into vi at that instant would move only the phase.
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

* supplies ramp from zero, so the run starts with no initial conditions
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})

* reference current from the chip's bias, with its output resistance
iref vdd iref_n 1u
rref iref_n 0 200meg
vref iref_n iref 0

* enable, run, code 32 and the kick's arming, each through a source resistance and a kit buffer
ven en_s 0 pwl(0 0 20u 0 20.02u {vdd})
ren en_s en_p 1k
vrun run_s 0 pwl(0 0 60u 0 60.02u {vdd})
rrun run_s run_p 1k
vc5 c5_s 0 {vdd}
rc5 c5_s c5_p 1k
* arm at 1.3 ms: at slow the envelope dips after run and creeps back for about 1.1 ms before it settles
varm arm_s 0 pwl(0 0 1.3m 0 1.30002m {vdd})
rarm arm_s arm_p 1k
xben en_p 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbrun run_p 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xbc5 c5_p 0 0 vddd vddd code5 sky130_fd_sc_hd__buf_2
xbc0 0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbc1 0 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbc2 0 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbc3 0 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbc4 0 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbarm arm_p 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2
xbsq sq 0 0 vddd vddd sq_b sky130_fd_sc_hd__buf_2

* the kick: a bench flip-flop, clocked by the buffered sq, steps at the first sq rise after arm.
* It drives a kit buffer, whose output steps 0.15 pF into vq. (The kit's dfxtp_1 cell was tried
* first and followed its clock in this deck; see the design notes.)
abridge_kick [sq_b arm] [d_sq d_arm] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
akick d_arm d_sq null null d_kick null kick_ff
.model kick_ff d_dff ic=0
abridge_out [d_kick] [l_kick] to_cells
.model to_cells dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbkick l_kick 0 0 vddd vddd kick sky130_fd_sc_hd__buf_2
ckick kick vq 0.15p

* the IP
xdut vdd 0 iref en run code0 code1 code2 code3 code4 code5 vi vq sq imagquad_analog

* next stages: 2 pF of gate at vi, 1 pF at vq
xload_vi1 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vi2 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vq1 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58

.control
set num_threads=1
save v(vi) v(xdut.vcm) v(kick)
* The same step limit as the system bench. The swing back peaks within 150 us of the kick at
* every corner, and the measurement refuses a record that ends within 100 us of that peak.
tran 50n 1.6m 0 100n
linearize v(vi) v(xdut.vcm) v(kick)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata amp_step.dat v(vi) v(xdut.vcm) v(kick)
.endc
.end
