* sonedge window combiner: one phase's six legs into one complement window
.subckt se_pts g0 g1 g2 g3 g4 g5 out_n vpwr vss
* first three legs
xmpa0 h0 g0 vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u
xmpa1 h0 g1 vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u
xmpa2 h0 g2 vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u
xmna0 h0 g0 ma vss sg13_lv_nmos w=0.6u l=0.13u
xmna1 ma g1 na vss sg13_lv_nmos w=0.6u l=0.13u
xmna2 na g2 vss vss sg13_lv_nmos w=0.6u l=0.13u

* last three legs
xmpb3 h1 g3 vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u
xmpb4 h1 g4 vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u
xmpb5 h1 g5 vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u
xmnb3 h1 g3 mb vss sg13_lv_nmos w=0.6u l=0.13u
xmnb4 mb g4 nb vss sg13_lv_nmos w=0.6u l=0.13u
xmnb5 nb g5 vss vss sg13_lv_nmos w=0.6u l=0.13u

* or of the two halves, then a buffer so every driver sees a sharp edge
xmpo0 po h0 vpwr vpwr sg13_lv_pmos w=1.2u l=0.13u
xmpo1 win_n h1 po vpwr sg13_lv_pmos w=1.2u l=0.13u
xmno0 win_n h0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xmno1 win_n h1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xmpw win win_n vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmnw win win_n vss vss sg13_lv_nmos w=0.4u l=0.13u

* complement out, low for the window; every PA path starts here
xmpx out_n win vpwr vpwr sg13_lv_pmos w=2.4u l=0.13u
xmnx out_n win vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends se_pts
