* comparator trip points, hysteresis and delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comparator.spice
.param vdd=1.8

* supplies
vsup vdd 0 {vdd}
vlogic vddl 0 {vdd}
vbias vddb 0 {vdd}

* bias current with its source resistance
iibc vddb ibc 1u
ribc vddb ibc 100meg

* enable through a kit buffer
ven enraw 0 pwl(0 0 2u 0 2.002u {vdd})
rensrc enraw ena 1k
xbufen ena 0 0 vddl vddl en sky130_fd_sc_hd__buf_2

* common mode through the ladder's tap resistance
vcmsrc vcmraw 0 {vdd/2}
rcm vcmraw vcm 220k
ccm vcm 0 4p

* triangle of 60 mV peak to peak, then a 100 kHz sine of 100 mV peak
vtri vi1 vcmraw pwl(0 -30m 5u -30m 105u 30m 205u -30m 207u 0)
vsine vi2 vi1 sin(0 0.1 100k 210u)
rvi vi2 vi 10k
cvi vi 0 2p

xdut vdd 0 vi vcm ibc en sq comparator
xbufsq sq 0 0 vddl vddl sqbuf sky130_fd_sc_hd__buf_2
csq sqbuf 0 5f

.control
set num_threads=1
save v(vi) v(vcm) v(sq) i(vsup)
echo "triangle and sine on vi"
tran 20n 250u
echo "measuring trip points and delays"
let vhalf = @vsup[dc]/2
meas tran vcm_at_v avg v(vcm) from=5u to=205u
meas tran vi_rise_v find v(vi) when v(sq)=vhalf rise=1 td=10u
meas tran vi_fall_v find v(vi) when v(sq)=vhalf fall=1 td=110u
meas tran t_rise_s trig v(vi) val=vcm_at_v rise=1 td=215u targ v(sq) val=vhalf rise=1 td=215u
meas tran t_fall_s trig v(vi) val=vcm_at_v fall=1 td=215u targ v(sq) val=vhalf fall=1 td=215u
meas tran idd_a avg i(vsup) from=220u to=250u
meas tran idd_off_a avg i(vsup) from=0.5u to=1.5u
meas tran sq_off_v avg v(sq) from=0.5u to=1.5u
let trip_rise_mv = (vi_rise_v - vcm_at_v)*1000
let trip_fall_mv = (vi_fall_v - vcm_at_v)*1000
let hyst_mv = trip_rise_mv - trip_fall_mv
let delay_rise_ns = t_rise_s*1e9
let delay_fall_ns = t_fall_s*1e9
let idd_ua = -idd_a*1e6
let idd_off_na = -idd_off_a*1e9
print trip_rise_mv trip_fall_mv hyst_mv delay_rise_ns delay_fall_ns idd_ua idd_off_na
.endc
.end
