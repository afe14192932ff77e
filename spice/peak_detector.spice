* peak_detector
* Repeated unit devices that share all four nodes are one kit instance with m=N and mult=N: the
* kit divides its mismatch term by sqrt(mult), so the group draws the mismatch of N units' sum,
* and its corner terms stay those of one unit's width. On the chip the units stay N devices.
.subckt peak_detector vdd vss vi vq vcm vamp vpre ibp en run vpk

* enable and run complements
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xrunbn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xrunbp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* terminate ibp
xmref ibp ibp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight units, pin near 0.6 V
xmoff ibp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* comparator of vq against vcm, 250 nA tail
xmt ct ibp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units
xmc1 cd vq ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the tail 0.3 V at slow
xmc2 o1 vcm ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmc1
xml1 cd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short, the first pole sets the delay
xml2 o1 cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xml1

* second stage, 250 nA
xms1 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the load, so it balances the sink
xms2 o2 ibp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units
xmo2on o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only, c low while disabled

* c is high while vq is above vcm
xi1n c o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xi1p c o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* hold timer: x falls about 0.4 us after c rises
* A 125 nA unit discharges x, and a 62 nA source recharges it after c falls. The slow recharge
* keeps a chatter of c as vq falls through vcm (at vi's negative peak) from opening a hold window
* there, which would take vi's negative peak as the sample.
xrn pr ibp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 125 nA
xrd pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ two units
xrs xr pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 62 nA
xtp x c xr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch of the source
xtn x c tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch of the sink
xts tn ibp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 125 nA
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 55 fF, 0.4 us to mid-rail
* x is held low while run is low, so no window opens until c has been low for about 0.8 us after
* run rises. In the preset vq sits on vcm and c can glitch high as run rises, which opened a window
* of the negative-peak copy at vi's positive peak.
xxoff x runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* hold window w = c and x, which opens at vi's peak and lasts until x falls
xwn1 wb c wn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xwn2 wn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, x ramps slowly
xwp1 wb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xwp2 wb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, x ramps slowly
xi2n w wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xi2p w wb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* track phase p1 = run and not w, hold phase p2 = run and w, never both
xn1a p1 w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xn1b p1 p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xn1c p1 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xp1a n1a w vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xp1b n1b p2d n1a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xp1c p1 runb n1b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xn2a p2 wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xn2b p2 p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xn2c p2 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xp2a n2a wb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xp2b n2b p1d n2a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xp2c p2 runb n2b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series

* switch drives: b drives the switch, d its dummy just after
xb1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xb1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xd1n p1d p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xd1p p1d p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xb2n p2b p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xb2p p2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xd2n p2d p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xd2p p2d p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* stage 1 tracks vi except in the short hold after its peak, so vi has barely moved when
* the switch closes again and sees no step of stored charge
* The track switches are p-type alone, because both stages sit near vamp when they open.
xs1 vi p1b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt conducts near vamp at slow
xs1d h1 p1d h1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy
xch1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 fF, 1.5% of the core
cwh1 h1 vss 3f

* stage 2, vpk, takes the sample during p2
xs2 h1 p2b vpk vdd sky130_fd_pr__pfet_01v8_lvt w=0.88 l=0.35 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ a little over twice the dummy, as vpk takes less than half its charge
xs2d vpk p2d vpk vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy
* a dummy on the stage 1 side too, else closing the switch pulls both stages down
xs2e h1 p2d h1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.46 l=0.35 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5 $ with xs2d, the width of xs2
xch2 vpk vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF plus 100 fF of agc_ota gates, so a sample moves vpk two thirds of the way
cwvpk vpk vss 3f

* hold stage 1 where the preset holds vi, and vpk at its reference, while run is low
* Stage 1 at vi's preset level keeps vi from sharing charge with it when run rises.
xr1 vpre run h1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the track switches
xr2 vamp run vpk vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the track switches

* wire estimates
cwct ct vss 2f
cwcd cd vss 2f
cwo1 o1 vss 2f
cwo2 o2 vss 2f
cwwb wb vss 1f
cwpr pr vss 2f
.ends peak_detector
