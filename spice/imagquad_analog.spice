* imagquad analog top

.subckt imagquad_analog vdd vss iref en run code0 code1 code2 code3 code4 code5 vi vq sq

* bias and references
xbias vdd vss iref en idac ibx ibl ibp ibn iba ibc bias_gen
xdac vdd vss idac code0 code1 code2 code3 code4 code5 en ibf ibs bias_dac
xladder vdd vss en run vcm vamp vaml ref_ladder

* quadrature core
xcore vdd vss vi vq vif vcm ibf ibs en vdta_core

* start-up excess and controlled loss at vi
xexcess vdd vss vi vcm ibx en excess_gm
xloss vdd vss vi vcm vctrl ibl en loss_pair

* amplitude loop
xpeak vdd vss vi vq vcm vamp vamp ibp en run vpk peak_detector
* the negative peak: vq falls through vcm there, so the comparator's inputs swap
xpeakn vdd vss vi vcm vq vaml vamp ibn en run vpn peak_detector
xagc vdd vss vpk vpn vamp vaml vctrl iba en run agc_ota

* preset while run is low
xpreset vdd vss vi vq vif vamp vcm run preset

* squarer for the trim count
xcomp vdd vss vi vcm ibc en sq comparator

* wire estimates on the long top-level routes
cw_vi vi vss 20f
cw_vq vq vss 20f
cw_vcm vcm vss 15f
cw_vamp vamp vss 10f
cw_vaml vaml vss 10f
cw_vctrl vctrl vss 5f
cw_vpk vpk vss 5f
cw_vpn vpn vss 5f

.ends imagquad_analog
