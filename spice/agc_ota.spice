* agc_ota
* Repeated unit devices that share all four nodes are one kit instance with m=N and mult=N: the
* kit divides its mismatch term by sqrt(mult), so the group draws the mismatch of N units' sum,
* and its corner terms stay those of one unit's width. On the chip the units stay N devices.
.subckt agc_ota vdd vss vpk vpn vamp vaml vctrl iba en run

* enable and run complements
xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xrunbn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xrunbp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* terminate iba
xmref iba iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight units, pin near 0.6 V
xmoff iba enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* PMOS bias rail, 12.5 nA a unit
xmcopy pbias iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 125 nA
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10 $ ten units of 12.5 nA
xmpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only

* integrating transconductor, gm near 0.6 uS for the amplitude
* It compares vpk - vpn with vamp - vaml, so the offset of vi's mean from vcm cancels. Each
* pair's input offset sets the amplitude error. The pairs are n-type because the lvt p devices
* that fit the headroom at slow mismatch twice as much.
xmnbp nb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ four units, 50 nA: tails of 18.75 nA for a loop four times as fast
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ eight units

* pair A, vpk against vamp
* Each tail is half of the single pair's, because vpk and vpn both move with the amplitude.
xmit sia nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3 $ three units, 18.75 nA
xmi1 ia vpk sia vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2, about 1 mV of offset against 90 fF on vpk
xmi2 vctrl vamp sia vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmi1

* pair B, vaml against vpn
xmjt sib nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3 $ three units, 18.75 nA
xmj1 ia vaml sib vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as pair A
xmj2 vctrl vpn sib vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmj1
xml1 ia ia sl vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ large and long, its mismatch and output conductance add to the offset
xml2 vctrl ia sl vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xml1
xmlen sl enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 40 nA
* ia sits low while disabled. The mirror's 1 pF of gate then charges within a microsecond of
* enable and settles in the preset; left floating high, it slewed down at 5 nA for over 100 us
* and the integrator pulled vctrl down by 30 mV when run rose.
xmiaoff ia enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only
xmnboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* proportional transconductor into a resistor, gain near 5.5 over +-0.5 V at vb
* A diode load gave a gain of 2.5 and only 60 mV of rise, so a preset that left vctrl 0.09 V
* short at fast was made up by the integrator at its slew limit while the envelope grew by 50%.
* A linear load holds the step that the preset leaves with an amplitude error of that step over
* the gain; the gain is the load's range over 2 n UT, so range and gain grow together.
* local rail of 125 nA units: every ratio below is set by repeated devices of one shape
xmcp pp iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ two units of iba, 250 nA
xmpp pp pp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ two units of 125 nA
xmppoff pp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only
xmpt sp pp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ two units, 250 nA
xmp1 pa vpk sp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W/L of 16 keeps 125 nA in weak inversion (16 by 1 at 0.5 uA read a gm/I of 18 /V); about 30 fF on vpk, its offset is integrated away
xmp2 vb vamp sp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xmp1
xmq1 pa pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
xmq2 vb pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmq1
xmdb vb pp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ two units, 250 nA, so vb rests at half its range
* load of ten 200 um segments, about 2 MOhm: 250 nA swings vb over 0 to 1 V
xrb1 vb rb1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb10 rb9 vss vss sky130_fd_pr__res_high_po_0p35 l=200

* integrating capacitor, about 19 pF, bottom plate on the proportional path's load
xci vctrl vb sky130_fd_pr__cap_mim_m3_1 w=97 l=97 $ zero near 0.7 kHz, a tenth of the 7.8 kHz crossover (agc_ota_ac, tt)

* vctrl0 replica, four copies of the loss tail at 500 nA each: twice the tail at which gl
* equals gx. The VDTA's excess phase adds a negative conductance at vi that grows with the
* untrimmed frequency at code 32 and varies with mismatch, so the loop settles at 1.2 to over 2
* times that tail. The preset starts from the side of too much loss at every corner and
* sample, so the envelope dips and recovers rather than overshooting.
xmrs rs iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 $ sixteen units, 2 uA
xmrsw rd runbd rs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica runs only while run is low

* the replica turns off about 1 us after run rises, so vc0 holds until the preset switches are open
xmdp runbd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast turn-on when run falls
xmdn runbd run dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch of the slow pull-down
xmds dn iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 125 nA into 100 fF
xcd runbd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
xmrd rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA
xmro vc0 rd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmrd
xmc vc0 vc0 rr0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ four copies of the loss tail device
* one segment is a quarter of the loss tail resistor
xrr rr0 rr1 vss sky130_fd_pr__res_high_po_0p35 l=170
xme rr1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ four copies of the loss tail switch

* vb replica: two segments of the load on five times its current sit where vb rests, with a
* fifth of the resistance. Holding vb there during the preset settles xci's bottom plate
* within about 8 us; the load alone would take about 40 us, and would finish after run rises.
* The replica has its own rail: on a shared rail, its drains rising to vdd when it turns off
* at run coupled into the bias of vb and stepped vb down by 75 mV.
xmcr pr iba vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of iba, 125 nA
xmpr pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of 125 nA
xmproff pr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up only
xmvr vbr pr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10 mult=10 $ ten units, 1.25 uA
xrvr1 vbr rvr1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrvr2 rvr1 rvr2 vss sky130_fd_pr__res_high_po_0p35 l=200
xmvrs rvr2 runb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the replica draws its 1.25 uA only while run is low
xmvbs vb runb vbr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ vb rests near 0.5 V, an n switch suffices

* preset vctrl to vctrl0 while run is low
xmsn vctrl runb vc0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of kOhm is enough against the replica
xmsp vctrl run vc0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n width

* hold vctrl low while disabled
xmvoff vctrl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only
xmcoff vc0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down only

* wire estimates, plus the bottom plate of xci at vb
cwvb vb vss 100f
cwvc vctrl vss 5f
cwsia sia vss 2f
cwsib sib vss 2f
cwsp sp vss 2f
cwia ia vss 2f
cwnb nb vss 2f
cwsl sl vss 2f
cwpa pa vss 2f
cwc0 vc0 vss 5f
cwpp pp vss 3f
cwvbr vbr vss 3f
cwpr pr vss 3f
cwpb pbias vss 3f
.ends agc_ota
