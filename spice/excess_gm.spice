* excess_gm
* Repeated unit devices that share all four nodes are one kit instance with m=N and mult=N: the
* kit divides its mismatch term by sqrt(mult), so the group draws the mismatch of N units' sum,
* and its corner terms stay those of one unit's width. On the chip the units stay N devices.
.subckt excess_gm vdd vss vi vcm ibx en

* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* terminate ibx and copy it down by eight
xmref ibx ibx vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight units of the tail mirror unit, pin near 0.6 V
xmcopy pbias ibx vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 125 nA
xmoff ibx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* tail sources, 125 nA each
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low density for 0.2 V of tail headroom at slow
xmta sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode
xmtb sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode
xmpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only

* degenerated input pair
xm1a da vi sa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the sources below vdd at slow, long for output resistance
xm1b vi vcm sb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xm1a
* Rd of five 170 um segments (0.85 MOhm) sets gx near 2/(Rd + 2/gm)
xrd1 sa rd1 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd5 rd4 sb vss sky130_fd_pr__res_high_po_0p35 l=170

* mirror the vi side back onto vi for positive feedback
xmna da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance at vi
xmnb vi da vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmna
xmnoff da enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* wire estimates
cwsa sa vss 3f
cwsb sb vss 3f
cwda da vss 2f
cwpb pbias vss 2f
.ends excess_gm
