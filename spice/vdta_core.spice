* vdta_core
.subckt vdta_core vdd vss vi vq vif vcm ibf ibs en

* enable inverter
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* gmF bias
xf_pina ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xf_pinb ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xf_pinc ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xf_pind ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xf_pine ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xf_pinf ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xf_ping ibf ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xf_prefa f_pgate ibf f_prefm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xf_prefb f_pgate ibf f_prefm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xf_prefc f_prefm ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xf_prefd f_prefm ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xf_pdioa f_pgate f_pgate f_pdiom vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area
xf_pdiob f_pgate f_pgate f_pdiom vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area
xf_pdioc f_pdiom f_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area
xf_pdiod f_pdiom f_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area

* gmF level shifters
xf_spua f_pos_up f_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xf_spub f_pos_up f_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xf_fpua vss vif f_pos_up f_pos_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xf_fpub vss vif f_pos_up f_pos_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xf_snua f_neg_up f_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xf_snub f_neg_up f_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xf_fnua vss vcm f_neg_up f_neg_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xf_fnub vss vcm f_neg_up f_neg_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xf_fpda vdd vif f_pos_down f_pos_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xf_fpdb vdd vif f_pos_down f_pos_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xf_spda f_pos_down ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xf_spdb f_pos_down ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xf_fnda vdd vcm f_neg_down f_neg_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xf_fndb vdd vcm f_neg_down f_neg_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xf_snda f_neg_down ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xf_sndb f_neg_down ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit

* gmF series pair 1
xf_dt1a f_top1 f_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, large for matching
xf_dt1b f_top1 f_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, large for matching
xf_n1a f_top1 f_pos_up f_mid1 f_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_n1b f_top1 f_pos_up f_mid1 f_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_n1c f_top1 f_pos_up f_mid1 f_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_n1d f_top1 f_pos_up f_mid1 f_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_r1 f_mid1 f_deg1 vss sky130_fd_pr__res_high_po_0p35 l=30 $ degeneration, holds n near 0.75 and the third harmonic under 1%
xf_p1a f_bot1 f_neg_down f_deg1 f_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_p1b f_bot1 f_neg_down f_deg1 f_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_p1c f_bot1 f_neg_down f_deg1 f_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_p1d f_bot1 f_neg_down f_deg1 f_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_db1a f_bot1 f_bot1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of the bottom diode of pair 2
xf_db1b f_bot1 f_bot1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of the bottom diode of pair 2

* gmF series pair 2
xf_dt2a f_top2 f_top2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ dummy of the top diode of pair 1
xf_dt2b f_top2 f_top2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ dummy of the top diode of pair 1
xf_n2a f_top2 f_neg_up f_mid2 f_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_n2b f_top2 f_neg_up f_mid2 f_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_n2c f_top2 f_neg_up f_mid2 f_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_n2d f_top2 f_neg_up f_mid2 f_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xf_r2 f_mid2 f_deg2 vss sky130_fd_pr__res_high_po_0p35 l=30 $ degeneration, holds n near 0.75 and the third harmonic under 1%
xf_p2a f_bot2 f_pos_down f_deg2 f_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_p2b f_bot2 f_pos_down f_deg2 f_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_p2c f_bot2 f_pos_down f_deg2 f_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_p2d f_bot2 f_pos_down f_deg2 f_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xf_db2a f_bot2 f_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, large for matching
xf_db2b f_bot2 f_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, large for matching

* gmF output
xf_osa f_src f_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xf_osb f_src f_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xf_osc f_src f_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xf_osd f_src f_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xf_oc vq vcp f_src f_src sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xf_nc vq vcn f_sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
xf_nsa f_sink f_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two
xf_nsb f_sink f_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two
xf_nsc f_sink f_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two
xf_nsd f_sink f_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two

* gmF off state
xf_off_ibf ibf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_pos_up f_pos_up en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_neg_up f_neg_up en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_bot1 f_bot1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_bot2 f_bot2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_pgate f_pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_pos_down f_pos_down en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_neg_down f_neg_down en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_top1 f_top1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xf_off_top2 f_top2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* gmS bias
xs_pina ibs ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xs_pinb ibs ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xs_pinc ibs ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xs_pind ibs ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xs_pine ibs ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xs_pinf ibs ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xs_ping ibs ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit, large for matching
xs_prefa s_pgate ibs s_prefm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xs_prefb s_pgate ibs s_prefm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xs_prefc s_prefm ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xs_prefd s_prefm ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four bias units, two by two, copy one unit with four times its area
xs_pdioa s_pgate s_pgate s_pdiom vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area
xs_pdiob s_pgate s_pgate s_pdiom vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area
xs_pdioc s_pdiom s_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area
xs_pdiod s_pdiom s_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four source units, two by two, copy one unit with four times its area

* gmS level shifters
xs_spua s_pos_up s_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xs_spub s_pos_up s_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xs_fpua vss vcm s_pos_up s_pos_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xs_fpub vss vcm s_pos_up s_pos_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xs_snua s_neg_up s_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xs_snub s_neg_up s_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit, long for matching
xs_fnua vss vq s_neg_up s_neg_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xs_fnub vss vq s_neg_up s_neg_up sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide and long, deep weak inversion keeps the shift under vdd at slow
xs_fpda vdd vcm s_pos_down s_pos_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xs_fpdb vdd vcm s_pos_down s_pos_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xs_spda s_pos_down ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xs_spdb s_pos_down ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xs_fnda vdd vq s_neg_down s_neg_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xs_fndb vdd vq s_neg_down s_neg_down sky130_fd_pr__nfet_01v8_lvt w=3 l=18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ narrow and long, lowers the p gates so the n pair device keeps its headroom
xs_snda s_neg_down ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xs_sndb s_neg_down ibs vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit

* gmS series pair 1
xs_dt1a s_top1 s_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, large for matching
xs_dt1b s_top1 s_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, large for matching
xs_n1a s_top1 s_pos_up s_mid1 s_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_n1b s_top1 s_pos_up s_mid1 s_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_n1c s_top1 s_pos_up s_mid1 s_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_n1d s_top1 s_pos_up s_mid1 s_mid1 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_r1 s_mid1 s_deg1 vss sky130_fd_pr__res_high_po_0p35 l=30 $ degeneration, holds n near 0.75 and the third harmonic under 1%
xs_p1a s_bot1 s_neg_down s_deg1 s_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_p1b s_bot1 s_neg_down s_deg1 s_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_p1c s_bot1 s_neg_down s_deg1 s_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_p1d s_bot1 s_neg_down s_deg1 s_deg1 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_db1a s_bot1 s_bot1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of the bottom diode of pair 2
xs_db1b s_bot1 s_bot1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of the bottom diode of pair 2

* gmS series pair 2
xs_dt2a s_top2 s_top2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ dummy of the top diode of pair 1
xs_dt2b s_top2 s_top2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ dummy of the top diode of pair 1
xs_n2a s_top2 s_neg_up s_mid2 s_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_n2b s_top2 s_neg_up s_mid2 s_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_n2c s_top2 s_neg_up s_mid2 s_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_n2d s_top2 s_neg_up s_mid2 s_mid2 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair unit, large for matching
xs_r2 s_mid2 s_deg2 vss sky130_fd_pr__res_high_po_0p35 l=30 $ degeneration, holds n near 0.75 and the third harmonic under 1%
xs_p2a s_bot2 s_pos_down s_deg2 s_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_p2b s_bot2 s_pos_down s_deg2 s_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_p2c s_bot2 s_pos_down s_deg2 s_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_p2d s_bot2 s_pos_down s_deg2 s_deg2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair unit, large for matching
xs_db2a s_bot2 s_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, large for matching
xs_db2b s_bot2 s_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, large for matching

* gmS output
xs_osa s_src s_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xs_osb s_src s_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xs_osc s_src s_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xs_osd s_src s_top1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit, output gain two
xs_oc vi vcp s_src s_src sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xs_nc vi vcn s_sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
xs_nsa s_sink s_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two
xs_nsb s_sink s_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two
xs_nsc s_sink s_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two
xs_nsd s_sink s_bot2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit, output gain two

* gmS off state
xs_off_ibs ibs en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_pos_up s_pos_up en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_neg_up s_neg_up en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_bot1 s_bot1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_bot2 s_bot2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_pgate s_pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_pos_down s_pos_down en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_neg_down s_neg_down en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_top1 s_top1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xs_off_top2 s_top2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* cascode bias
xbcp_src vcp ibf vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias unit
xbcp_bot bcp_mid bcp_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.6 l=2 nf=1 ad=6.554 as=6.554 pd=45.78 ps=45.78 $ mirror unit
xbcp_top vcp vcp bcp_mid bcp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the cascode's length, so the top output mirrors keep 0.22 V at ff and 70 C
xbcn_src vcn f_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ source unit
xbcn_top vcn vcn bcn_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of the cascode
xbcn_bot bcn_mid bcn_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror unit
xbcp_off vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbcn_off vcn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* phase leads
* The larger mirrors and pair units add about 3 degrees of lag to each transconductor.
* xcc moves gmF's lag onto gmS, so that vq stays in quadrature, and xcs takes back what
* the loop gained, so that the loop's excess phase stays at about 2.2 degrees at tt, as
* in the smaller first cut, because the amplitude loop's preset assumes that excess phase.
xcca vi vq sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ cancels the lag of gmF's mirror and follower poles
xccb vi vq sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ cancels the lag of gmF's mirror and follower poles
xcsa s_top1 vq sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ half of gmS's lead into each output mirror, so no second harmonic; sized on the extracted core
xcsb s_bot2 vq sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ half of gmS's lead into each output mirror, so no second harmonic; sized on the extracted core

* C1 at vi, 16 units in the common-centroid array
xc1_0 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_1 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_2 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_3 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_4 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_5 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_6 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_7 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_8 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_9 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_10 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_11 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_12 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_13 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_14 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc1_15 vi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF

* C2 at vq, 16 units in the common-centroid array
xc2_0 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_1 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_2 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_3 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_4 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_5 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_6 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_7 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_8 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_9 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_10 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_11 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_12 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_13 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_14 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
xc2_15 vq vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF unit, 16 make 20.2 pF
.ends vdta_core
