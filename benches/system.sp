imagquad system bench: power-up, trim search, steady state, disable, re-enable with keep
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

* Run at reltol 3e-3 to halve the CPU time. A short copy of this deck agreed with a run at the
* default tolerance within 0.7 mV (see the design notes).
.options reltol=3e-3

* supplies ramp from zero, so the run starts with no initial conditions
vdd vdd_src 0 pwl(0 0 10u {vdd})
vidd vdd_src vdd 0
vddd vddd 0 pwl(0 0 10u {vdd})

* reference current from the chip's bias, with its output resistance
iref vdd iref_n 1u
rref iref_n 0 200meg
vref iref_n iref 0

* bench drivers with their own source resistance and edges
* Only the logic reads the 1 MHz clock, so it comes from a digital oscillator below. An analog
* clock's edges would force short time steps twice a microsecond. The clock's kit buffer stays,
* on a static input, so that every kit device keeps its mismatch draw.
vclk clk_s 0 0
rclk clk_s clk_p 1k
vrst rst_s 0 pwl(0 0 5u 0 5.01u {vdd})
rrst rst_s rst_p 1k
ven en_s 0 pwl(0 0 20u 0 20.02u {vdd} 1.35m {vdd} 1.35002m 0 1.40m 0 1.40002m {vdd})
ren en_s en_p 1k
vkeep keep_s 0 pwl(0 0 1.30m 0 1.30002m {vdd})
rkeep keep_s keep_p 1k

* input buffers of the logic
xbclk clk_p 0 0 vddd vddd clk_b sky130_fd_sc_hd__buf_2
xbrst rst_p 0 0 vddd vddd rst_b sky130_fd_sc_hd__buf_2
xben en_p 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbkeep keep_p 0 0 vddd vddd keep_b sky130_fd_sc_hd__buf_2
xbsq sq 0 0 vddd vddd sq_b sky130_fd_sc_hd__buf_2

* trim logic in Icarus
abridge_in [rst_b en keep_b sq_b] [d_rst_n d_en d_keep d_sq] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
vclock clock_control 0 0
aclock clock_control d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=90 rise_delay=1n fall_delay=1n
atrim [d_clk d_rst_n d_en d_keep d_sq] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_fail d_run] trim
.model trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/imagquad_trim.vvp"]
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_done d_fail d_run] [l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_done l_fail l_run] to_cells
.model to_cells dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Every clock, reset and enable event of the logic gets its own analog time point from this
* bridge's breakpoints. Without it a clock edge can fall inside a step, d_cosim cuts that step back
* when the logic answers, and ngspice may reject the shorter step and retry before the edge that
* Icarus has already taken, which d_cosim cannot undo. The 0.5 ns ramps keep the next time point
* inside the logic's 1 ns output delay. The outputs drive nothing.
abridge_step [d_clk d_rst_n d_en] [step_clk step_rst step_en] to_step
.model to_step dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n

* output buffers of the logic
xbc0 l_c0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbc1 l_c1 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbc2 l_c2 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbc3 l_c3 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbc4 l_c4 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbc5 l_c5 0 0 vddd vddd code5 sky130_fd_sc_hd__buf_2
xbrun l_run 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xbdone l_done 0 0 vddd vddd done sky130_fd_sc_hd__buf_2
xbfail l_fail 0 0 vddd vddd fail sky130_fd_sc_hd__buf_2
xldone done 0 0 vddd vddd done_x sky130_fd_sc_hd__buf_2
xlfail fail 0 0 vddd vddd fail_x sky130_fd_sc_hd__buf_2

* the IP
xdut vdd 0 iref en run code0 code1 code2 code3 code4 code5 vi vq sq imagquad_analog

* next stages: 2 pF of gate at vi, 1 pF at vq
xload_vi1 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vi2 0 vi 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xload_vq1 0 vq 0 0 sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58

.control
set num_threads=1
* Keep ngspice's own trtol of 7. Any XSPICE device would cut it to 1 for the whole circuit, which
* nearly doubles the Newton iterations of this deck and moves none of its figures by more than a
* tenth of its margin (see the design notes).
set xtrtol=7
save v(vi) v(vq) v(xdut.vcm) v(en) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vidd)
* Keep the step at 100 ns or less. At 200 ns the envelope jumps at the fast corner (see the
* design notes).
tran 50n 1.75m 0 100n
let idd = i(vidd)
linearize v(vi) v(vq) v(xdut.vcm) v(en) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) idd
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata system.dat v(vi) v(vq) v(xdut.vcm) v(en) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) idd
.endc
.end
