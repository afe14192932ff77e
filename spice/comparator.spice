* comparator
* Repeated unit devices that share all four nodes are one kit instance with m=N and mult=N: the
* kit divides its mismatch term by sqrt(mult), so the group draws the mismatch of N units' sum,
* and its corner terms stay those of one unit's width. On the chip the units stay N devices.
.subckt comparator vdd vss vi vcm ibc en sq

* Enable inverter
* long logic devices for low leakage
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for an even edge
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Bias and tail
* long diode keeps ibc near 0.6 V and matches the tail
xbias ibc ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 with the diode, 1 uA tail
xtail tail ibc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
* lvt in weak inversion leaves the tail 0.3 V at vcm = 0.81 V, and sets the hysteresis by n UT
xinm a vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as the reference side
xinp b vi tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Loads with positive feedback
* diode loads of five unit devices
xlda a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
* same as xlda
xldb b b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
* six units against the diodes' five put the trip near n UT ln(6/5), about 5 mV
xfba a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
* same as xfba
xfbb b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6

* Output stage
* one unit against the diodes' five, so 0.2 uA flows in one state and none in the other
xouta c a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xouta
xoutb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror diode
xmira c c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xmira
xmirb out c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverters
* long first inverter limits the crossover current
xi1n outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xi1p outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long logic devices for low leakage drive the buffer input
xi2n sq outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width
xi2p sq outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Disable clamps
* narrow and long for low leakage
xoffib ibc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow and long for low leakage
xoffa a en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow and long for low leakage
xoffb b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow and long for low leakage
xoffc c enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds sq low while disabled
xoffout out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
cwa a vss 2f
cwb b vss 2f
cwc c vss 1f
cwout out vss 1f
cwoutb outb vss 1f
cwtail tail vss 2f
.ends comparator
