* loss_pair
* Repeated unit devices that share all four nodes are one kit instance with m=N and mult=N: the
* kit divides its mismatch term by sqrt(mult), so the group draws the mismatch of N units' sum,
* and its corner terms stay those of one unit's width. On the chip the units stay N devices.
.subckt loss_pair vdd vss vi vcm vctrl ibl en

* enable complement
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* terminate ibl and copy it down by eight
xmref ibl ibl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight units of the tail mirror unit, pin near 0.6 V
xmcopy pbias ibl vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 125 nA
xmoff ibl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* input stage tails, 125 nA each
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as excess_gm
xmta sa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode
xmtb sb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode
xmpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only

* input stage, a copy of the excess_gm pair
xm1a da vi sa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as excess_gm, so gl tracks gx
xm1b db vcm sb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as excess_gm
xrd1 sa rd1 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po_0p35 l=170
xrd5 rd4 sb vss sky130_fd_pr__res_high_po_0p35 l=170

* log loads on a level shift
xmda da da ls vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ deep weak inversion for the translinear gain
xmdb db db ls vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xmda
xmls ls ls vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the gain pair tail about 0.45 V

* gain pair, gl = gx times its tail over the input tail
xm2a oa da ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the log loads
xm2b vi db ts vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the log loads
xmo1 oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves xm2a its drain headroom at slow
xmo2 vi oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmo1, long for output resistance
xmooff oa en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only

* tail linear in vctrl, Rt of four 170 um segments (0.68 MOhm)
xmctl tp vctrl rt0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ agc_ota holds four copies as the vctrl0 replica
xrt1 rt0 rt1 vss sky130_fd_pr__res_high_po_0p35 l=170
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=170
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=170
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=170
xmen rt4 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm in series with Rt

* turn the tail current around twice
xmtpd tp tp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps xmctl out of triode at slow
xmtpo tn tp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmtpd
xmtpoff tp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only
xmtnd tn tn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.1 V saturation at 500 nA
xmtno ts tn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmtnd
xmtnoff tn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* wire estimates
cwsa sa vss 3f
cwsb sb vss 3f
cwda da vss 2f
cwdb db vss 2f
cwls ls vss 2f
cwts ts vss 2f
cwoa oa vss 2f
cwtp tp vss 2f
cwtn tn vss 2f
cwpb pbias vss 2f
.ends loss_pair
