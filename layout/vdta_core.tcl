# vdta_core layout

# Device table, one row per device of spice/vdta_core.spice plus the layout's own dummies.
# Columns: name, kit device, w, l (um), drain, gate, source, body. A resistor's ends and a
# capacitor's top and bottom plates sit in the drain and source columns.
set devices {
    xen_p            pfet_01v8       0.84  0.15  en_b        en          vdd         vdd
    xen_n            nfet_01v8       0.42  0.15  en_b        en          vss         vss
    xf_pina          nfet_01v8_lvt      4    16  ibf         ibf         vss         vss
    xf_pinb          nfet_01v8_lvt      4    16  ibf         ibf         vss         vss
    xf_pinc          nfet_01v8_lvt      4    16  ibf         ibf         vss         vss
    xf_pind          nfet_01v8_lvt      4    16  ibf         ibf         vss         vss
    xf_pine          nfet_01v8_lvt      4    16  ibf         ibf         vss         vss
    xf_pinf          nfet_01v8_lvt      4    16  ibf         ibf         vss         vss
    xf_ping          nfet_01v8_lvt      4    16  ibf         ibf         vss         vss
    xf_prefa         nfet_01v8_lvt      4    16  f_pgate     ibf         f_prefm     vss
    xf_prefb         nfet_01v8_lvt      4    16  f_pgate     ibf         f_prefm     vss
    xf_prefc         nfet_01v8_lvt      4    16  f_prefm     ibf         vss         vss
    xf_prefd         nfet_01v8_lvt      4    16  f_prefm     ibf         vss         vss
    xf_pdioa         pfet_01v8_lvt      8     8  f_pgate     f_pgate     f_pdiom     vdd
    xf_pdiob         pfet_01v8_lvt      8     8  f_pgate     f_pgate     f_pdiom     vdd
    xf_pdioc         pfet_01v8_lvt      8     8  f_pdiom     f_pgate     vdd         vdd
    xf_pdiod         pfet_01v8_lvt      8     8  f_pdiom     f_pgate     vdd         vdd
    xf_spua          pfet_01v8_lvt      8     8  f_pos_up    f_pgate     vdd         vdd
    xf_spub          pfet_01v8_lvt      8     8  f_pos_up    f_pgate     vdd         vdd
    xf_fpua          pfet_01v8_lvt     32     4  vss         vif         f_pos_up    f_pos_up
    xf_fpub          pfet_01v8_lvt     32     4  vss         vif         f_pos_up    f_pos_up
    xf_snua          pfet_01v8_lvt      8     8  f_neg_up    f_pgate     vdd         vdd
    xf_snub          pfet_01v8_lvt      8     8  f_neg_up    f_pgate     vdd         vdd
    xf_fnua          pfet_01v8_lvt     32     4  vss         vcm         f_neg_up    f_neg_up
    xf_fnub          pfet_01v8_lvt     32     4  vss         vcm         f_neg_up    f_neg_up
    xf_fpda          nfet_01v8_lvt      3    18  vdd         vif         f_pos_down  f_pos_down
    xf_fpdb          nfet_01v8_lvt      3    18  vdd         vif         f_pos_down  f_pos_down
    xf_spda          nfet_01v8_lvt      4    16  f_pos_down  ibf         vss         vss
    xf_spdb          nfet_01v8_lvt      4    16  f_pos_down  ibf         vss         vss
    xf_fnda          nfet_01v8_lvt      3    18  vdd         vcm         f_neg_down  f_neg_down
    xf_fndb          nfet_01v8_lvt      3    18  vdd         vcm         f_neg_down  f_neg_down
    xf_snda          nfet_01v8_lvt      4    16  f_neg_down  ibf         vss         vss
    xf_sndb          nfet_01v8_lvt      4    16  f_neg_down  ibf         vss         vss
    xf_dt1a          pfet_01v8_lvt   22.6     2  f_top1      f_top1      vdd         vdd
    xf_dt1b          pfet_01v8_lvt   22.6     2  f_top1      f_top1      vdd         vdd
    xf_n1a           nfet_01v8_lvt      2     8  f_top1      f_pos_up    f_mid1      f_mid1
    xf_n1b           nfet_01v8_lvt      2     8  f_top1      f_pos_up    f_mid1      f_mid1
    xf_n1c           nfet_01v8_lvt      2     8  f_top1      f_pos_up    f_mid1      f_mid1
    xf_n1d           nfet_01v8_lvt      2     8  f_top1      f_pos_up    f_mid1      f_mid1
    xf_r1            res_high_po_0p35  0.35    30  f_mid1      -           f_deg1      vss
    xf_p1a           pfet_01v8_lvt      8     2  f_bot1      f_neg_down  f_deg1      f_deg1
    xf_p1b           pfet_01v8_lvt      8     2  f_bot1      f_neg_down  f_deg1      f_deg1
    xf_p1c           pfet_01v8_lvt      8     2  f_bot1      f_neg_down  f_deg1      f_deg1
    xf_p1d           pfet_01v8_lvt      8     2  f_bot1      f_neg_down  f_deg1      f_deg1
    xf_db1a          nfet_01v8_lvt      6   2.8  f_bot1      f_bot1      vss         vss
    xf_db1b          nfet_01v8_lvt      6   2.8  f_bot1      f_bot1      vss         vss
    xf_dt2a          pfet_01v8_lvt   22.6     2  f_top2      f_top2      vdd         vdd
    xf_dt2b          pfet_01v8_lvt   22.6     2  f_top2      f_top2      vdd         vdd
    xf_n2a           nfet_01v8_lvt      2     8  f_top2      f_neg_up    f_mid2      f_mid2
    xf_n2b           nfet_01v8_lvt      2     8  f_top2      f_neg_up    f_mid2      f_mid2
    xf_n2c           nfet_01v8_lvt      2     8  f_top2      f_neg_up    f_mid2      f_mid2
    xf_n2d           nfet_01v8_lvt      2     8  f_top2      f_neg_up    f_mid2      f_mid2
    xf_r2            res_high_po_0p35  0.35    30  f_mid2      -           f_deg2      vss
    xf_p2a           pfet_01v8_lvt      8     2  f_bot2      f_pos_down  f_deg2      f_deg2
    xf_p2b           pfet_01v8_lvt      8     2  f_bot2      f_pos_down  f_deg2      f_deg2
    xf_p2c           pfet_01v8_lvt      8     2  f_bot2      f_pos_down  f_deg2      f_deg2
    xf_p2d           pfet_01v8_lvt      8     2  f_bot2      f_pos_down  f_deg2      f_deg2
    xf_db2a          nfet_01v8_lvt      6   2.8  f_bot2      f_bot2      vss         vss
    xf_db2b          nfet_01v8_lvt      6   2.8  f_bot2      f_bot2      vss         vss
    xf_osa           pfet_01v8_lvt   22.6     2  f_src       f_top1      vdd         vdd
    xf_osb           pfet_01v8_lvt   22.6     2  f_src       f_top1      vdd         vdd
    xf_osc           pfet_01v8_lvt   22.6     2  f_src       f_top1      vdd         vdd
    xf_osd           pfet_01v8_lvt   22.6     2  f_src       f_top1      vdd         vdd
    xf_oc            pfet_01v8_lvt      4   0.5  vq          vcp         f_src       f_src
    xf_nc            nfet_01v8_lvt      2   0.5  vq          vcn         f_sink      vss
    xf_nsa           nfet_01v8_lvt      6   2.8  f_sink      f_bot2      vss         vss
    xf_nsb           nfet_01v8_lvt      6   2.8  f_sink      f_bot2      vss         vss
    xf_nsc           nfet_01v8_lvt      6   2.8  f_sink      f_bot2      vss         vss
    xf_nsd           nfet_01v8_lvt      6   2.8  f_sink      f_bot2      vss         vss
    xf_off_ibf       nfet_01v8       0.42  0.15  ibf         en_b        vss         vss
    xf_off_pos_up    nfet_01v8       0.42  0.15  f_pos_up    en_b        vss         vss
    xf_off_neg_up    nfet_01v8       0.42  0.15  f_neg_up    en_b        vss         vss
    xf_off_bot1      nfet_01v8       0.42  0.15  f_bot1      en_b        vss         vss
    xf_off_bot2      nfet_01v8       0.42  0.15  f_bot2      en_b        vss         vss
    xf_off_pgate     pfet_01v8       0.42  0.15  f_pgate     en          vdd         vdd
    xf_off_pos_down  pfet_01v8       0.42  0.15  f_pos_down  en          vdd         vdd
    xf_off_neg_down  pfet_01v8       0.42  0.15  f_neg_down  en          vdd         vdd
    xf_off_top1      pfet_01v8       0.42  0.15  f_top1      en          vdd         vdd
    xf_off_top2      pfet_01v8       0.42  0.15  f_top2      en          vdd         vdd
    xs_pina          nfet_01v8_lvt      4    16  ibs         ibs         vss         vss
    xs_pinb          nfet_01v8_lvt      4    16  ibs         ibs         vss         vss
    xs_pinc          nfet_01v8_lvt      4    16  ibs         ibs         vss         vss
    xs_pind          nfet_01v8_lvt      4    16  ibs         ibs         vss         vss
    xs_pine          nfet_01v8_lvt      4    16  ibs         ibs         vss         vss
    xs_pinf          nfet_01v8_lvt      4    16  ibs         ibs         vss         vss
    xs_ping          nfet_01v8_lvt      4    16  ibs         ibs         vss         vss
    xs_prefa         nfet_01v8_lvt      4    16  s_pgate     ibs         s_prefm     vss
    xs_prefb         nfet_01v8_lvt      4    16  s_pgate     ibs         s_prefm     vss
    xs_prefc         nfet_01v8_lvt      4    16  s_prefm     ibs         vss         vss
    xs_prefd         nfet_01v8_lvt      4    16  s_prefm     ibs         vss         vss
    xs_pdioa         pfet_01v8_lvt      8     8  s_pgate     s_pgate     s_pdiom     vdd
    xs_pdiob         pfet_01v8_lvt      8     8  s_pgate     s_pgate     s_pdiom     vdd
    xs_pdioc         pfet_01v8_lvt      8     8  s_pdiom     s_pgate     vdd         vdd
    xs_pdiod         pfet_01v8_lvt      8     8  s_pdiom     s_pgate     vdd         vdd
    xs_spua          pfet_01v8_lvt      8     8  s_pos_up    s_pgate     vdd         vdd
    xs_spub          pfet_01v8_lvt      8     8  s_pos_up    s_pgate     vdd         vdd
    xs_fpua          pfet_01v8_lvt     32     4  vss         vcm         s_pos_up    s_pos_up
    xs_fpub          pfet_01v8_lvt     32     4  vss         vcm         s_pos_up    s_pos_up
    xs_snua          pfet_01v8_lvt      8     8  s_neg_up    s_pgate     vdd         vdd
    xs_snub          pfet_01v8_lvt      8     8  s_neg_up    s_pgate     vdd         vdd
    xs_fnua          pfet_01v8_lvt     32     4  vss         vq          s_neg_up    s_neg_up
    xs_fnub          pfet_01v8_lvt     32     4  vss         vq          s_neg_up    s_neg_up
    xs_fpda          nfet_01v8_lvt      3    18  vdd         vcm         s_pos_down  s_pos_down
    xs_fpdb          nfet_01v8_lvt      3    18  vdd         vcm         s_pos_down  s_pos_down
    xs_spda          nfet_01v8_lvt      4    16  s_pos_down  ibs         vss         vss
    xs_spdb          nfet_01v8_lvt      4    16  s_pos_down  ibs         vss         vss
    xs_fnda          nfet_01v8_lvt      3    18  vdd         vq          s_neg_down  s_neg_down
    xs_fndb          nfet_01v8_lvt      3    18  vdd         vq          s_neg_down  s_neg_down
    xs_snda          nfet_01v8_lvt      4    16  s_neg_down  ibs         vss         vss
    xs_sndb          nfet_01v8_lvt      4    16  s_neg_down  ibs         vss         vss
    xs_dt1a          pfet_01v8_lvt   22.6     2  s_top1      s_top1      vdd         vdd
    xs_dt1b          pfet_01v8_lvt   22.6     2  s_top1      s_top1      vdd         vdd
    xs_n1a           nfet_01v8_lvt      2     8  s_top1      s_pos_up    s_mid1      s_mid1
    xs_n1b           nfet_01v8_lvt      2     8  s_top1      s_pos_up    s_mid1      s_mid1
    xs_n1c           nfet_01v8_lvt      2     8  s_top1      s_pos_up    s_mid1      s_mid1
    xs_n1d           nfet_01v8_lvt      2     8  s_top1      s_pos_up    s_mid1      s_mid1
    xs_r1            res_high_po_0p35  0.35    30  s_mid1      -           s_deg1      vss
    xs_p1a           pfet_01v8_lvt      8     2  s_bot1      s_neg_down  s_deg1      s_deg1
    xs_p1b           pfet_01v8_lvt      8     2  s_bot1      s_neg_down  s_deg1      s_deg1
    xs_p1c           pfet_01v8_lvt      8     2  s_bot1      s_neg_down  s_deg1      s_deg1
    xs_p1d           pfet_01v8_lvt      8     2  s_bot1      s_neg_down  s_deg1      s_deg1
    xs_db1a          nfet_01v8_lvt      6   2.8  s_bot1      s_bot1      vss         vss
    xs_db1b          nfet_01v8_lvt      6   2.8  s_bot1      s_bot1      vss         vss
    xs_dt2a          pfet_01v8_lvt   22.6     2  s_top2      s_top2      vdd         vdd
    xs_dt2b          pfet_01v8_lvt   22.6     2  s_top2      s_top2      vdd         vdd
    xs_n2a           nfet_01v8_lvt      2     8  s_top2      s_neg_up    s_mid2      s_mid2
    xs_n2b           nfet_01v8_lvt      2     8  s_top2      s_neg_up    s_mid2      s_mid2
    xs_n2c           nfet_01v8_lvt      2     8  s_top2      s_neg_up    s_mid2      s_mid2
    xs_n2d           nfet_01v8_lvt      2     8  s_top2      s_neg_up    s_mid2      s_mid2
    xs_r2            res_high_po_0p35  0.35    30  s_mid2      -           s_deg2      vss
    xs_p2a           pfet_01v8_lvt      8     2  s_bot2      s_pos_down  s_deg2      s_deg2
    xs_p2b           pfet_01v8_lvt      8     2  s_bot2      s_pos_down  s_deg2      s_deg2
    xs_p2c           pfet_01v8_lvt      8     2  s_bot2      s_pos_down  s_deg2      s_deg2
    xs_p2d           pfet_01v8_lvt      8     2  s_bot2      s_pos_down  s_deg2      s_deg2
    xs_db2a          nfet_01v8_lvt      6   2.8  s_bot2      s_bot2      vss         vss
    xs_db2b          nfet_01v8_lvt      6   2.8  s_bot2      s_bot2      vss         vss
    xs_osa           pfet_01v8_lvt   22.6     2  s_src       s_top1      vdd         vdd
    xs_osb           pfet_01v8_lvt   22.6     2  s_src       s_top1      vdd         vdd
    xs_osc           pfet_01v8_lvt   22.6     2  s_src       s_top1      vdd         vdd
    xs_osd           pfet_01v8_lvt   22.6     2  s_src       s_top1      vdd         vdd
    xs_oc            pfet_01v8_lvt      4   0.5  vi          vcp         s_src       s_src
    xs_nc            nfet_01v8_lvt      2   0.5  vi          vcn         s_sink      vss
    xs_nsa           nfet_01v8_lvt      6   2.8  s_sink      s_bot2      vss         vss
    xs_nsb           nfet_01v8_lvt      6   2.8  s_sink      s_bot2      vss         vss
    xs_nsc           nfet_01v8_lvt      6   2.8  s_sink      s_bot2      vss         vss
    xs_nsd           nfet_01v8_lvt      6   2.8  s_sink      s_bot2      vss         vss
    xs_off_ibs       nfet_01v8       0.42  0.15  ibs         en_b        vss         vss
    xs_off_pos_up    nfet_01v8       0.42  0.15  s_pos_up    en_b        vss         vss
    xs_off_neg_up    nfet_01v8       0.42  0.15  s_neg_up    en_b        vss         vss
    xs_off_bot1      nfet_01v8       0.42  0.15  s_bot1      en_b        vss         vss
    xs_off_bot2      nfet_01v8       0.42  0.15  s_bot2      en_b        vss         vss
    xs_off_pgate     pfet_01v8       0.42  0.15  s_pgate     en          vdd         vdd
    xs_off_pos_down  pfet_01v8       0.42  0.15  s_pos_down  en          vdd         vdd
    xs_off_neg_down  pfet_01v8       0.42  0.15  s_neg_down  en          vdd         vdd
    xs_off_top1      pfet_01v8       0.42  0.15  s_top1      en          vdd         vdd
    xs_off_top2      pfet_01v8       0.42  0.15  s_top2      en          vdd         vdd
    xbcp_src         nfet_01v8_lvt      4    16  vcp         ibf         vss         vss
    xbcp_bot         pfet_01v8_lvt   22.6     2  bcp_mid     bcp_mid     vdd         vdd
    xbcp_top         pfet_01v8_lvt      1     1  vcp         vcp         bcp_mid     bcp_mid
    xbcn_src         pfet_01v8_lvt      8     8  vcn         f_pgate     vdd         vdd
    xbcn_top         nfet_01v8_lvt      1   0.5  vcn         vcn         bcn_mid     vss
    xbcn_bot         nfet_01v8_lvt      6   2.8  bcn_mid     bcn_mid     vss         vss
    xbcp_off         pfet_01v8       0.42  0.15  vcp         en          vdd         vdd
    xbcn_off         nfet_01v8       0.42  0.15  vcn         en_b        vss         vss
    xcca             cap_mim_m3_1    20.5  20.5  vi          -           vq          -
    xccb             cap_mim_m3_1    20.5  20.5  vi          -           vq          -
    xcsa             cap_mim_m3_1    24.5  24.5  s_top1      -           vq          -
    xcsb             cap_mim_m3_1    24.5  24.5  s_bot2      -           vq          -
    xdum_f1a         nfet_01v8_lvt      4    16  vss         vss         vss         vss
    xdum_f1b         nfet_01v8_lvt      4    16  vss         vss         vss         vss
    xdum_s1a         nfet_01v8_lvt      4    16  vss         vss         vss         vss
    xdum_s1b         nfet_01v8_lvt      4    16  vss         vss         vss         vss
    xdum_s1c         nfet_01v8_lvt      4    16  vss         vss         vss         vss
    xdum_f2a         pfet_01v8_lvt      8     8  vdd         vdd         vdd         vdd
    xdum_f2b         pfet_01v8_lvt      8     8  vdd         vdd         vdd         vdd
    xdum_s2a         pfet_01v8_lvt      8     8  vdd         vdd         vdd         vdd
    xdum_s2b         pfet_01v8_lvt      8     8  vdd         vdd         vdd         vdd
    xdum_s2c         pfet_01v8_lvt      8     8  vdd         vdd         vdd         vdd
    xdum_f5a         pfet_01v8_lvt   22.6     2  vdd         vdd         vdd         vdd
    xdum_f5b         pfet_01v8_lvt   22.6     2  vdd         vdd         vdd         vdd
    xdum_s5a         pfet_01v8_lvt   22.6     2  vdd         vdd         vdd         vdd
    xdum_s5b         pfet_01v8_lvt   22.6     2  vdd         vdd         vdd         vdd
    xdum_s5c         pfet_01v8_lvt   22.6     2  vdd         vdd         vdd         vdd
    xdum_f6a         nfet_01v8_lvt      6   2.8  vss         vss         vss         vss
    xdum_f6b         nfet_01v8_lvt      6   2.8  vss         vss         vss         vss
    xdum_s6a         nfet_01v8_lvt      6   2.8  vss         vss         vss         vss
    xdum_s6b         nfet_01v8_lvt      6   2.8  vss         vss         vss         vss
    xdum_s6c         nfet_01v8_lvt      6   2.8  vss         vss         vss         vss
}

# Placement rows, bottom to top. Each row lists the gmF slots from the outer edge in to the
# spine bundle; gmS takes the mirror slot, with xs_ for xf_ unless the partner list says otherwise.
set rows {
    {xdum_f1a xf_pina xf_prefa xf_pinb xf_snda xf_pinc xf_prefb xf_pind xf_spda xbcp_src xf_spdb xf_pine xf_prefc xf_pinf xf_sndb xf_ping xf_prefd xdum_f1b xf_off_ibf}
    {xf_fpda xf_fpdb xf_fnda xf_fndb}
    {xdum_f6a xf_db1a xf_nsa xf_db2a xf_nsb xf_nsc xf_db2b xf_nsd xf_db1b xbcn_bot xdum_f6b xf_nc xbcn_top xf_off_bot1 xf_off_bot2 xbcn_off}
    {xf_r1 xf_r2 xf_off_neg_up xf_fnua xf_fnub xf_fpua xf_fpub xf_off_pos_up xf_off_pos_down xf_p2a xf_p2b xf_p2c xf_p2d xf_p1a xf_p1b xf_p1c xf_p1d xf_off_neg_down xbcp_off xf_off_pgate}
    {xf_n1a xf_n1b xf_n1c xf_n1d xf_n2a xf_n2b xf_n2c xf_n2d}
    {xdum_f2a xf_snua xf_pdioa xf_spua xf_pdiob xbcn_src xf_pdioc xf_spub xf_pdiod xf_snub xdum_f2b}
    {xdum_f5a xf_dt2a xf_osa xf_dt1a xf_osb xf_osc xf_dt1b xf_osd xf_dt2b xbcp_bot xdum_f5b xf_oc xbcp_top xf_off_top1 xf_off_top2 xcca xccb}
}
set partners {
    xdum_f1a xdum_s1a  xdum_f1b xdum_s1b  xbcp_src xdum_s1c  xf_off_ibf xs_off_ibs
    xdum_f6a xdum_s6a  xdum_f6b xdum_s6b  xbcn_bot xdum_s6c  xbcn_top xen_n  xbcn_off -
    xbcp_top xen_p  xbcp_off -
    xdum_f2a xdum_s2a  xdum_f2b xdum_s2b  xbcn_src xdum_s2c
    xdum_f5a xdum_s5a  xdum_f5b xdum_s5b  xbcp_bot xdum_s5c  xcca xcsa  xccb xcsb
}
set ports {vdd vss vi vq vif vcm ibf ibs en}

# Nets that carry no signal: they go between signal tracks and spines as shields
set quiet {vdd vss ibf ibs f_pgate s_pgate vcp vcn bcp_mid bcn_mid en en_b}

# Follower outputs and mirror gates, where a few fF of wire cost most phase: lowest tracks first
set urgent {f_pos_up f_pos_down f_top1 f_bot2 f_src f_neg_up f_neg_down f_top2 f_bot1 f_sink
    s_pos_up s_pos_down s_top1 s_bot2 s_src s_neg_up s_neg_down s_top2 s_bot1 s_sink}

# Timing capacitor array: unit side, and the inner columns from left to right (C1 or C2) inside
# a ring of dummies. Each column holds one capacitor, so no top plate wire crosses the other.
set unit_um 25
set column_caps {c1 c2 c1 c2 c2 c1 c2 c1}
set array_rows 6

# Spacings in nm
set device_gap 900
set well_gap 9600
set track_pitch 800
set spine_pitch 1000
set channel_margin 500

set out build/layout
file mkdir $out
load vdta_core -silent
units internal
snap internal
box 0 0 0 0

# Paint in nm, on the 5 nm grid
proc nm {value} { return [expr {int(round($value / 5.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box [nm [expr {min($x1, $x2)}]] [nm [expr {min($y1, $y2)}]] [nm [expr {max($x1, $x2)}]] [nm [expr {max($y1, $y2)}]]
    paint $layer
}
proc square {layer x y half {halfy ""}} {
    if {$halfy eq ""} { set halfy $half }
    rect $layer [expr {$x - $half}] [expr {$y - $halfy}] [expr {$x + $half}] [expr {$y + $halfy}]
}
proc via1 {x y} {
    square m1 $x $y 130 160
    square m2 $x $y 140 160
    square via1 $x $y 130
}
proc via2 {x y} {
    square m2 $x $y 140 185
    square m3 $x $y 165
    square via2 $x $y 140
}
proc via3 {x y} {
    square m3 $x $y 250
    square m4 $x $y 165
    square via3 $x $y 160
}
proc mcon {x y} {
    square li $x $y 85
    square m1 $x $y 145 160
    square mcon $x $y 85
}

# Read the table
foreach {name model w l drain gate source body} $devices {
    dict set device $name [dict create model $model w $w l $l d $drain g $gate s $source b $body]
}
proc field {name key} { return [dict get $::device $name $key] }
proc kind {name} {
    set model [field $name model]
    if {[string match res_* $model]} { return res }
    if {[string match cap_* $model]} { return cap }
    if {[string match pfet* $model]} { return pfet }
    return nfet
}
# Devices with gates longer than wide are turned a quarter turn, so long gates stack in height
proc rotated {name} {
    expr {[kind $name] in {nfet pfet} && [field $name l] > [field $name w]}
}
proc isolated {name} {
    expr {$name ne "-" && [kind $name] eq "nfet" && [field $name b] ne "vss"}
}

# Device outline in nm from its centre: left, right, half height
proc outline {name} {
    if {$name eq "-"} { return {0 0 0} }
    set w [expr {round([field $name w] * 1000)}]
    set l [expr {round([field $name l] * 1000)}]
    if {[rotated $name]} {
        set well [expr {[kind $name] eq "pfet" ? 180 : 0}]
        set ry [expr {$w / 2 + ([kind $name] eq "nfet" ? 870 : 915) + $well}]
        return [list $ry $ry [expr {$l / 2 + 800 + $well}]]
    }
    switch [kind $name] {
        nfet { set rx [expr {$l / 2 + 800}]; return [list $rx [expr {$rx + 740}] [expr {$w / 2 + 870}]] }
        pfet { set rx [expr {$l / 2 + 800}]; return [list [expr {$rx + 180}] [expr {$rx + 740}] [expr {$w / 2 + 1095}]] }
        res  { return [list 825 1565 [expr {$l / 2 + 2730}]] }
        cap  { set mx [expr {$l / 2 + 930}]; return [list [expr {$mx + 2100}] $mx [expr {$w / 2 + 1100}]] }
    }
}

# Terminals of a device at (cx, cy), gmS drawn with side -1: list of {net x y}.
# Gates and the far resistor end are brought out sideways on metal1, so every stub can rise.
proc terminals {name cx cy side} {
    set w [expr {round([field $name w] * 1000)}]
    set l [expr {round([field $name l] * 1000)}]
    set result {}
    if {[rotated $name]} {
        # Drain and source run across the top and bottom, and the gate pads down the sides
        # Put the more sensitive of drain and source on the top strip, where its stub is short
        set ry [expr {$w / 2 + ([kind $name] eq "nfet" ? 870 : 915)}]
        set end [expr {$l / 2 + 145}]
        set upper [field $name d]
        set lower [field $name s]
        if {$lower in $::urgent && $upper ni $::urgent} { lassign [list $upper $lower] lower upper }
        set sx [expr {$cx - $side * $w / 4}]
        set dx [expr {$cx + $side * $w / 4}]
        set gx [expr {$cx + $side * ($w / 2 + ([kind $name] eq "nfet" ? 160 : 205) + 115)}]
        set bx [expr {$cx - $side * ($ry - 85)}]
        set by [expr {$cy + $l / 2 + 400}]
        via1 $sx [expr {$cy - $end}]
        via1 $dx [expr {$cy + $end}]
        set gy [expr {$cy + max($l / 2 - 200, 0)}]
        via1 $gx $gy
        mcon $bx $by
        via1 $bx $by
        return [list [list $lower $sx [expr {$cy - $end}]] [list $upper $dx [expr {$cy + $end}]] \
            [list [field $name g] $gx $gy] [list [field $name b] $bx $by]]
    }
    switch [kind $name] {
        nfet - pfet {
            set rx [expr {$l / 2 + 800}]
            set gate_y [expr {$w / 2 + ([kind $name] eq "nfet" ? 160 : 205) + 115}]
            set sx [expr {$cx - $side * ($l / 2 + 145)}]
            set dx [expr {$cx + $side * ($l / 2 + 145)}]
            set gx [expr {$cx + $side * ($rx + 600)}]
            set bx [expr {$cx - $side * ($rx - 85)}]
            set top [expr {$cy + $w / 2 - 160}]
            set by [expr {$cy + $w / 2 + ([kind $name] eq "nfet" ? 470 : 515)}]
            via1 $sx $top
            via1 $dx $top
            rect m1 $cx [expr {$cy + $gate_y - 115}] [expr {$cx + $side * ($rx + 730)}] [expr {$cy + $gate_y + 115}]
            via1 $gx [expr {$cy + $gate_y}]
            # Grow the unused lower gate pad, which is under the metal1 minimum area on short gates
            rect m1 [expr {$cx - 145}] [expr {$cy - $gate_y + 115}] [expr {$cx + 145}] [expr {$cy - $gate_y - 175}]
            mcon $bx $by
            via1 $bx $by
            lappend result [list [field $name s] $sx $top] [list [field $name d] $dx $top] \
                [list [field $name g] $gx [expr {$cy + $gate_y}]] [list [field $name b] $bx $by]
        }
        res {
            set end [expr {$l / 2 + 1000}]
            set ex [expr {$cx + $side * 1425}]
            via1 $cx [expr {$cy + $end}]
            rect m1 $cx [expr {$cy - $end - 150}] [expr {$cx + $side * 1555}] [expr {$cy - $end + 150}]
            via1 $ex [expr {$cy - $end}]
            set bx [expr {$cx - $side * 740}]
            mcon $bx $cy
            via1 $bx $cy
            lappend result [list [field $name d] $cx [expr {$cy + $end}]] [list [field $name s] $ex [expr {$cy - $end}]] \
                [list [field $name b] $bx $cy]
        }
        cap {
            # The top plate leaves on metal4 to a stack 1.8 um clear of the MIM edge
            set mx [expr {$l / 2 + 930}]
            set tx [expr {$cx - $side * ($mx + 1800)}]
            rect m4 $cx [expr {$cy - 300}] [expr {$tx + $side * 165}] [expr {$cy + 300}]
            via3 $tx $cy
            via2 $tx $cy
            set bx [expr {$cx + $side * ($l / 2 - 400)}]
            via2 $bx $cy
            lappend result [list [field $name d] $tx $cy] [list [field $name s] $bx $cy]
        }
    }
    return $result
}

# Move the selected device so that its centre lands on (cx, cy)
proc move_centre {cx cy} {
    lassign [box values] x1 y1 x2 y2
    move to [expr {[nm $cx] - ($x2 - $x1) / 2}] [expr {[nm $cy] - ($y2 - $y1) / 2}]
    select clear
}

proc place {name cx cy {side 1}} {
    lappend ::placed_names $name
    set model [field $name model]
    box 0 0 0 0
    switch [kind $name] {
        res { magic::gencell sky130::sky130_fd_pr__$model $name l [field $name l] }
        cap { magic::gencell sky130::sky130_fd_pr__$model $name w [field $name w] l [field $name l] nx 1 ny 1 ccov 20 }
        default { magic::gencell sky130::sky130_fd_pr__$model $name w [field $name w] l [field $name l] nf 1 m 1 }
    }
    select cell $name
    if {[rotated $name]} { rotate 90 }
    if {[kind $name] eq "cap" && $side < 0} { sideways }
    move_centre $cx $cy
}

proc partner {name} {
    if {[dict exists $::partners $name]} { return [dict get $::partners $name] }
    if {[string match xf_* $name]} { return "xs_[string range $name 3 end]" }
    return -
}

# Isolated p-well: deep n-well with its n-well ring, tapped to vdd at one corner
proc isolate {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 400}] [expr {$y1 - 400}] [expr {$x2 + 400}] [expr {$y1 + 1030}]
    rect nwell [expr {$x1 - 400}] [expr {$y2 - 1030}] [expr {$x2 + 400}] [expr {$y2 + 400}]
    rect nwell [expr {$x1 - 400}] [expr {$y1 - 400}] [expr {$x1 + 1030}] [expr {$y2 + 400}]
    rect nwell [expr {$x2 - 1030}] [expr {$y1 - 400}] [expr {$x2 + 400}] [expr {$y2 + 400}]
    set tx [expr {$x1 + 300}]
    set ty [expr {$y2 - 300}]
    square nsd $tx $ty 300
    square nsc $tx $ty 85
    square li $tx $ty 85 200
    mcon $tx $ty
    via1 $tx $ty
    return [list vdd $tx $ty]
}

# Nets of each row, and the nets that need a vertical spine
set row_nets {}
set side_of {}
foreach row $rows {
    set nets {}
    foreach name $row {
        foreach {member side} [list $name left [partner $name] right] {
            if {$member eq "-"} continue
            foreach key {d g s b} {
                set net [field $member $key]
                if {$net eq "-"} continue
                lappend nets $net
                dict lappend side_of $net $side
            }
            if {[isolated $member]} { lappend nets vdd }
        }
    }
    lappend row_nets [lsort -unique $nets]
}
set spine_nets $ports
foreach net [dict keys $side_of] {
    set count 0
    foreach nets $row_nets { if {$net in $nets} { incr count } }
    if {$count > 1} { lappend spine_nets $net }
}
set spine_nets [lsort -unique $spine_nets]
set left {}; set center {}; set right {}
foreach net $spine_nets {
    set sides [lsort -unique [dict get $side_of $net]]
    if {$sides eq "left"} { lappend left $net } elseif {$sides eq "right"} { lappend right $net } else { lappend center $net }
}

# Alternate signal and quiet nets, so that no two signals run side by side where it can be helped
proc interleave {nets} {
    set signals {}
    set shields {}
    foreach net $nets { if {$net in $::quiet} { lappend shields $net } else { lappend signals $net } }
    set first {}
    foreach net $::urgent { if {$net in $signals} { lappend first $net } }
    set signals [concat $first [lmap net $signals { if {$net in $first} continue; set net }]]
    set result {}
    while {[llength $signals] || [llength $shields]} {
        if {[llength $signals]} { lappend result [lindex $signals 0]; set signals [lrange $signals 1 end] }
        if {[llength $shields]} { lappend result [lindex $shields 0]; set shields [lrange $shields 1 end] }
    }
    return $result
}

# Ports and nets of both halves rise in the central bundle on metal2. The other nets of one half
# get a metal4 spine of their own over their devices, which keeps the follower outputs short.
set local {}
set left_ports {}
set right_ports {}
foreach net $left { if {$net in $ports} { lappend left_ports $net } else { lappend local $net } }
foreach net $right { if {$net in $ports} { lappend right_ports $net } else { lappend local $net } }
set order [concat [interleave [lsort $left_ports]] [interleave [lsort $center]] [lreverse [interleave [lsort $right_ports]]]]
set bundle_half [expr {([llength $order] - 1) * $spine_pitch / 2}]
set index 0
foreach net $order {
    dict set spine_x $net [expr {($index * $spine_pitch) - $bundle_half}]
    incr index
}
puts "vdta_core: [llength $order] spines in the bundle, [llength $local] over the devices"

# Place the rows: gmF left of x = 0, gmS its mirror image
# Rows that hold n-wells: a deep n-well must stand 4.5 um clear of them
set row_wells {}
foreach row $rows {
    set wells 0
    foreach name $row {
        foreach member [list $name [partner $name]] {
            if {$member ne "-" && ([kind $member] eq "pfet" || [isolated $member])} { set wells 1 }
        }
    }
    lappend row_wells $wells
}
set row_index 0
set placed_names {}
set row_terms {}
set row_tracks {}
set blocked {}
set row_bottom 0
foreach row $rows nets $row_nets {
    set slots {}
    set half 0
    set iso_row 0
    foreach name $row {
        set twin [partner $name]
        lassign [outline $name] fl fr fh
        lassign [outline $twin] sl sr sh
        lappend slots [list $name $twin [expr {max($fl, $sl)}] [expr {max($fr, $sr)}]]
        set half [expr {max($half, $fh, $sh)}]
        if {[isolated $name]} { set iso_row 1 }
    }
    set below 0
    set above 0
    if {$iso_row} {
        set below [expr {1230 + ([lindex $row_wells [expr {$row_index - 1}]] eq "1" ? 4600 : 600)}]
        set above [expr {1230 + ([lindex $row_wells [expr {$row_index + 1}]] eq "1" ? 4600 : 600)}]
    }
    set cy [expr {$row_bottom + $below + $half}]
    incr row_index

    # Walk in from the bundle
    set x [expr {-$bundle_half - 3000}]
    set previous ""
    set placed {}
    foreach slot [lreverse $slots] {
        lassign $slot name twin sl sr
        if {$previous ne ""} {
            set gap $device_gap
            if {([isolated $name] || [isolated $previous]) && [field $name b] ne [field $previous b]} { set gap $well_gap }
            set x [expr {$x - $gap}]
        }
        set cx [expr {$x - $sr}]
        set x [expr {$cx - $sl}]
        lappend placed [list $name $twin $cx]
        set previous $name
    }

    set terms {}
    foreach item $placed {
        lassign $item name twin cx
        place $name $cx $cy
        set terms [concat $terms [terminals $name $cx $cy 1]]
        if {[kind $name] eq "cap"} {
            lassign [outline $name] l r h
            lappend blocked [list [expr {$cx - $l}] [expr {$cx + $r}] [expr {$cy - $h}] [expr {$cy + $h}]]
        }
        if {$twin ne "-"} {
            place $twin [expr {-$cx}] $cy -1
            set terms [concat $terms [terminals $twin [expr {-$cx}] $cy -1]]
            if {[kind $twin] eq "cap"} {
                lassign [outline $twin] l r h
                lappend blocked [list [expr {-$cx - $r}] [expr {-$cx + $l}] [expr {$cy - $h}] [expr {$cy + $h}]]
            }
        }
    }

    # Wrap each run of isolated devices of one body in its own deep n-well
    if {$iso_row} {
        set runs {}
        foreach item [lreverse $placed] {
            lassign $item name twin cx
            lassign [outline $name] l r h
            set body [field $name b]
            if {[llength $runs] && [lindex $runs end 0] eq $body} {
                lset runs end 2 [expr {$cx + $r}]
            } else {
                lappend runs [list $body [expr {$cx - $l}] [expr {$cx + $r}] $h]
            }
        }
        foreach run $runs {
            lassign $run body x1 x2 h
            set y1 [expr {$cy - $h - 1230}]
            set y2 [expr {$cy + $h + 1230}]
            lappend terms [isolate [expr {$x1 - 1230}] $y1 [expr {$x2 + 1230}] $y2]
            lappend terms [isolate [expr {-$x2 - 1230}] $y1 [expr {-$x1 + 1230}] $y2]
        }
    }

    # Give each net of the row a metal3 track in the channel above it
    set track_y [expr {$cy + $half + $above + $channel_margin}]
    set tracks {}
    foreach net [interleave $nets] {
        dict set tracks $net $track_y
        if {$net in $local} { dict lappend local_y $net $track_y }
        set track_y [expr {$track_y + $track_pitch}]
    }
    lappend row_terms $terms
    lappend row_tracks $tracks
    set row_bottom [expr {$track_y - $track_pitch + $channel_margin}]
}

# Put each local spine near the middle of its terminals, clear of other spines, the bundle and
# the phase-lead capacitor's metal4. A gmS net takes the mirror of its gmF twin where it is free.
proc spine_free {x y1 y2} {
    if {abs($x) < $::bundle_half + 2000} { return 0 }
    foreach {net spine} $::spine_m4 {
        lassign $spine sx sy1 sy2
        if {$sy1 < $y2 + 1000 && $y1 < $sy2 + 1000 && abs($sx - $x) < 1000} { return 0 }
    }
    foreach box $::blocked {
        lassign $box bx1 bx2 by1 by2
        foreach {bx1 bx2} [list $bx1 $bx2 [expr {-$bx2}] [expr {-$bx1}]] {
            if {$by1 < $y2 + 1000 && $y1 < $by2 + 1000 && $x > $bx1 - 700 && $x < $bx2 + 700} { return 0 }
        }
    }
    return 1
}
set spine_m4 {}
foreach net [concat [lsort [lmap n $local { if {$n in $left} { set n } else continue }]] [lsort [lmap n $local { if {$n in $right} { set n } else continue }]]] {
    set ys [dict get $local_y $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set xs {}
    foreach terms $row_terms { foreach term $terms { if {[lindex $term 0] eq $net} { lappend xs [lindex $term 1] } } }
    set xs [lsort -real $xs]
    set want [expr {int([lindex $xs [expr {[llength $xs] / 2}]] / 10) * 10}]
    set twin [string map {s_ f_} $net]
    if {$net in $right && [dict exists $spine_m4 $twin]} { set want [expr {-[lindex [dict get $spine_m4 $twin] 0]}] }
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 500}]
        if {[spine_free $x $y1 $y2]} break
    }
    dict set spine_m4 $net [list $x $y1 $y2]
}

# Route each channel: metal2 stubs up from every terminal to the net's track
foreach terms $row_terms tracks $row_tracks {
    dict for {net track_y} $tracks {
        set xs {}
        foreach term $terms {
            lassign $term tnet tx ty
            if {$tnet ne $net} continue
            rect m2 [expr {$tx - 140}] $ty [expr {$tx + 140}] $track_y
            via2 $tx $track_y
            lappend xs $tx
        }
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            via2 $sx $track_y
            lappend xs $sx
            dict lappend spine_y $net $track_y
        } elseif {[dict exists $spine_m4 $net]} {
            set sx [lindex [dict get $spine_m4 $net] 0]
            via3 $sx $track_y
            lappend xs $sx
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 165}] [expr {$track_y - 165}] [expr {[tcl::mathfunc::max {*}$xs] + 165}] [expr {$track_y + 165}]
    }
}
dict for {net spine} $spine_m4 {
    lassign $spine sx y1 y2
    rect m4 [expr {$sx - 200}] [expr {$y1 - 165}] [expr {$sx + 200}] [expr {$y2 + 165}]
}
set block_top $row_bottom

# Stop on any device of the table that has no place in the rows
set missing {}
foreach name [dict keys $device] { if {$name ni $placed_names} { lappend missing $name } }
if {[llength $missing]} {
    puts "vdta_core: not placed: $missing"
    quit -noprompt
}
puts "vdta_core: transistor block placed, top at [expr {$block_top / 1000.0}] um"

# Timing capacitor array: mirrored columns of C1 and C2 inside a ring of dummies
set array_columns [expr {[llength $column_caps] + 2}]
set unit_pitch_x 26860
set unit_pitch_y 26000
set array_bottom [expr {$block_top + 7000}]
set vi_bus [expr {$array_bottom - 2500}]
set vq_bus [expr {$array_bottom - 5000}]
set counts {c1 0 c2 0 dummy 0}
set array_left [expr {-$array_columns * $unit_pitch_x / 2}]
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        set cx [expr {$array_left + $column * $unit_pitch_x + $unit_pitch_x / 2}]
        set cy [expr {$array_bottom + $row * $unit_pitch_y + 12700}]
        if {$row == 0 || $column == 0 || $row == $array_rows - 1 || $column == $array_columns - 1} {
            set kind dummy
            set name "xcd_[dict get $counts dummy]"
        } else {
            set kind [lindex $column_caps [expr {$column - 1}]]
            set name "x${kind}_[dict get $counts $kind]"
        }
        dict incr counts $kind
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit_um l $unit_um nx 1 ny 1 ccov 20
        select cell $name
        move_centre $cx $cy
        if {$kind eq "dummy"} {
            rect m4 [expr {$cx + 1500}] [expr {$cy - 1500}] [expr {$cx + 13000}] [expr {$cy + 1500}]
        } else {
            square via4 [expr {$cx - 730}] $cy 700
        }
    }
}
set array_top [expr {$array_bottom + ($array_rows - 1) * $unit_pitch_y + 25400}]
set array_right [expr {-$array_left}]

# Bottom plates: one metal3 sheet with a skirt below the array for the vss spine
rect m3 $array_left [expr {$array_bottom - 1500}] $array_right $array_top

# Top plates: a metal5 stripe down each column to its metal4 bus. The plates' metal4 is kept to a
# fifth of the MIM (ccov 20) because the extraction counts metal4 over metal3 beside the MIM itself.
set first [expr {$array_left + $unit_pitch_x * 3 / 2}]
set last [expr {$array_right - $unit_pitch_x * 3 / 2}]
set stripe_top [expr {$array_bottom + ($array_rows - 2) * $unit_pitch_y + 12700 + 1500}]
for {set column 1} {$column < $array_columns - 1} {incr column} {
    set sx [expr {$array_left + $column * $unit_pitch_x + $unit_pitch_x / 2 - 730}]
    set bus [expr {[lindex $column_caps [expr {$column - 1}]] eq "c1" ? $vi_bus : $vq_bus}]
    rect m5 [expr {$sx - 1500}] [expr {$bus - 1000}] [expr {$sx + 1500}] $stripe_top
    square via4 $sx $bus 700
}
rect m4 [expr {$first - 8000}] [expr {$vi_bus - 1000}] [expr {$last + 8000}] [expr {$vi_bus + 1000}]
rect m4 [expr {$first - 8000}] [expr {$vq_bus - 1000}] [expr {$last + 8000}] [expr {$vq_bus + 1000}]

# Spines, joined to the array where they meet it
foreach net $order {
    set sx [dict get $spine_x $net]
    set ys [dict get $spine_y $net]
    set top [expr {$block_top + 1000}]
    switch $net {
        vi  { set top $vi_bus; via2 $sx $top; via3 $sx $top }
        vq  { set top $vq_bus; via2 $sx $top; via3 $sx $top }
        vss { set top [expr {$array_bottom - 700}]; via2 $sx $top }
    }
    rect m2 [expr {$sx - 140}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 140}] $top
    if {$net in $ports} {
        box [nm [expr {$sx - 140}]] [nm [expr {$block_top + 400}]] [nm [expr {$sx + 140}]] [nm [expr {$block_top + 900}]]
        label $net c metal2
    }
}

puts "vdta_core: [dict get $counts c1] C1 units, [dict get $counts c2] C2 units, [dict get $counts dummy] dummies"
select top cell
puts "vdta_core: bounding box [box size] internal units"
gds write $out/vdta_core.gds
puts "vdta_core: wrote $out/vdta_core.gds"
quit -noprompt
