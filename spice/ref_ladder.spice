* ref_ladder
.subckt ref_ladder vdd vss en run vcm vamp vaml

* Enable inverter
* long logic devices for low leakage
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for an even edge
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Supply switches
* about 2 mV at 2 uA, the same drop as the n switch so that vcm stays at vdd/2
xtop top enb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* about 2 mV at 2 uA
xbot bot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Boost enable
* long logic devices for low leakage
xrunbn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for an even edge
xrunbp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND of en and runb: two in series
xnan1 boostb en nan vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two in series
xnan2 nan runb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up
xnap1 boostb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up
xnap2 boostb runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long logic devices for low leakage
xbstn boost boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the n width for an even edge
xbstp boost boostb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Resistor string
* 18 equal units of 50 kOhm give 2 uA at 1.8 V
xr1 top t17 vss sky130_fd_pr__res_high_po_0p35 l=50
xr2 t17 t16 vss sky130_fd_pr__res_high_po_0p35 l=50
xr3 t16 t15 vss sky130_fd_pr__res_high_po_0p35 l=50
xr4 t15 t14 vss sky130_fd_pr__res_high_po_0p35 l=50
xr5 t14 t13 vss sky130_fd_pr__res_high_po_0p35 l=50
xr6 t13 t12 vss sky130_fd_pr__res_high_po_0p35 l=50
xr7 t12 t11 vss sky130_fd_pr__res_high_po_0p35 l=50
xr8 t11 vamp vss sky130_fd_pr__res_high_po_0p35 l=50
xr9 vamp vcm vss sky130_fd_pr__res_high_po_0p35 l=50
xr10 vcm vaml vss sky130_fd_pr__res_high_po_0p35 l=50
xr11 vaml t7 vss sky130_fd_pr__res_high_po_0p35 l=50
xr12 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=50
xr13 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=50
xr14 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=50
xr15 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=50
xr16 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=50
xr17 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=50
xr18 t1 bot vss sky130_fd_pr__res_high_po_0p35 l=50

* Boost string
* The preset hangs the timing capacitors on the taps, which the main string alone charges in about
* 70 us. A string of a quarter of its resistance is switched in while run is low.
* about 2 mV at 8.6 uA, the same drop as the n switch
xbtop btop boostb vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=40.32 ps=56.78
* about 2 mV at 8.6 uA
xbbot bbot boost vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 18 equal units of 12.5 um, a quarter of the main unit, so the taps keep their ratio
xb1 btop b17 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb2 b17 b16 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb3 b16 b15 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb4 b15 b14 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb5 b14 b13 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb6 b13 b12 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb7 b12 b11 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb8 b11 bamp vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb9 bamp bcm vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb10 bcm baml vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb11 baml b7 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb12 b7 b6 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb13 b6 b5 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb14 b5 b4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb15 b4 b3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb16 b3 b2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb17 b2 b1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xb18 b1 bbot vss sky130_fd_pr__res_high_po_0p35 l=12.5

* Boost tap switches
* The string is cut from the taps when off, or its middle unit would stay across vamp and vcm.
* lvt, so both halves conduct at mid-rail at 1.62 V, as in the preset switches
xtan vamp boost bamp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice n width
xtap vamp boostb bamp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xtan
xtcn vcm boost bcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xtap
xtcp vcm boostb bcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xtan
xtln vaml boost baml vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xtap
xtlp vaml boostb baml vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decoupling
* 4 pF against the 220 kOhm tap resistance settles to 1 mV in about 14 us
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* same as vcm so that both taps settle together
xcvamp vamp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* same as vcm
xcvaml vaml vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Discharge while disabled
* narrow and long for low leakage
xclrcm vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow and long for low leakage
xclramp vamp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow and long for low leakage
xclraml vaml enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
cwtop top vss 2f
cwbot bot vss 2f
cwenb enb vss 1f
cwbtop btop vss 2f
cwbbot bbot vss 2f
cwbst boostb vss 1f
.ends ref_ladder
