imagquad start-up bench: enable and preset at code 32, then run, read against the loop's target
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

* Keep ngspice's default reltol of 1e-3. At 3e-3 the detector's held sample jumped by up to 40 mV
* as its switch opened on fast sample 7, and the loop rang on that false reading (see the
* design notes).

* supplies ramp from zero, so the run starts with no initial conditions
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})

* reference current from the chip's bias, with its output resistance
iref vdd iref_n 1u
rref iref_n 0 200meg
vref iref_n iref 0

* bench drivers with their own source resistance and edges
* run rises 32 clock cycles after en, as the trim logic raises it, and the code holds 32 as the
* logic's reset code does
vclk clk_s 0 0
rclk clk_s clk_p 1k
vrst rst_s 0 pwl(0 0 5u 0 5.01u {vdd})
rrst rst_s rst_p 1k
ven en_s 0 pwl(0 0 20u 0 20.02u {vdd})
ren en_s en_p 1k
vkeep keep_s 0 0
rkeep keep_s keep_p 1k
vc5 c5_s 0 pwl(0 0 20u 0 20.02u {vdd})
rc5 c5_s c5_p 1k
vrun run_s 0 pwl(0 0 53u 0 53.02u {vdd})
rrun run_s run_p 1k

* Keep the system bench's kit buffers, in its order, before the IP. Each kit device draws its
* mismatch in netlist order, so a mismatch sample here is the same chip as there.
xbclk clk_p 0 0 vddd vddd clk_b sky130_fd_sc_hd__buf_2
xbrst rst_p 0 0 vddd vddd rst_b sky130_fd_sc_hd__buf_2
xben en_p 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbkeep keep_p 0 0 vddd vddd keep_b sky130_fd_sc_hd__buf_2
xbsq sq 0 0 vddd vddd sq_b sky130_fd_sc_hd__buf_2
xbc0 0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbc1 0 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbc2 0 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbc3 0 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbc4 0 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbc5 c5_p 0 0 vddd vddd code5 sky130_fd_sc_hd__buf_2
xbrun run_p 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
xbdone 0 0 0 vddd vddd done sky130_fd_sc_hd__buf_2
xbfail 0 0 0 vddd vddd fail sky130_fd_sc_hd__buf_2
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
save v(vi) v(xdut.vcm) v(xdut.vamp) v(xdut.vaml) v(run)
tran 50n 260u 0 100n
linearize v(vi) v(xdut.vcm) v(xdut.vamp) v(xdut.vaml) v(run)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup.dat v(vi) v(xdut.vcm) v(xdut.vamp) v(xdut.vaml) v(run)
.endc
.end
