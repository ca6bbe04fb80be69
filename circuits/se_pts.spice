* sonedge window combiner: one phase's six legs into one complement window
.subckt se_pts g0 g1 g2 g3 g4 g5 out_n vpwr vss
* first three legs; every leg takes each place in the stack once, so all six see the same delay
xmpa0 h0 g0 vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmpa1 h0 g1 vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmpa2 h0 g2 vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmna00 h0 g0 ma0 vss sg13_lv_nmos w=0.45u l=0.13u $ three rotated stacks, sized so that a window's end reaches the output about as fast as its start
xmna01 ma0 g1 na0 vss sg13_lv_nmos w=0.45u l=0.13u
xmna02 na0 g2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xmna11 h0 g1 ma1 vss sg13_lv_nmos w=0.45u l=0.13u
xmna12 ma1 g2 na1 vss sg13_lv_nmos w=0.45u l=0.13u
xmna10 na1 g0 vss vss sg13_lv_nmos w=0.45u l=0.13u
xmna22 h0 g2 ma2 vss sg13_lv_nmos w=0.45u l=0.13u
xmna20 ma2 g0 na2 vss sg13_lv_nmos w=0.45u l=0.13u
xmna21 na2 g1 vss vss sg13_lv_nmos w=0.45u l=0.13u

* last three legs
xmpb3 h1 g3 vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmpb4 h1 g4 vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmpb5 h1 g5 vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmnb33 h1 g3 mb0 vss sg13_lv_nmos w=0.45u l=0.13u
xmnb34 mb0 g4 nb0 vss sg13_lv_nmos w=0.45u l=0.13u
xmnb35 nb0 g5 vss vss sg13_lv_nmos w=0.45u l=0.13u
xmnb44 h1 g4 mb1 vss sg13_lv_nmos w=0.45u l=0.13u
xmnb45 mb1 g5 nb1 vss sg13_lv_nmos w=0.45u l=0.13u
xmnb43 nb1 g3 vss vss sg13_lv_nmos w=0.45u l=0.13u
xmnb55 h1 g5 mb2 vss sg13_lv_nmos w=0.45u l=0.13u
xmnb53 mb2 g3 nb2 vss sg13_lv_nmos w=0.45u l=0.13u
xmnb54 nb2 g4 vss vss sg13_lv_nmos w=0.45u l=0.13u

* or of the two halves, with both PMOS orders so neither half is faster
xmpo00 po0 h0 vpwr vpwr sg13_lv_pmos w=1.2u l=0.13u
xmpo01 win_n h1 po0 vpwr sg13_lv_pmos w=1.2u l=0.13u
xmpo11 po1 h1 vpwr vpwr sg13_lv_pmos w=1.2u l=0.13u
xmpo10 win_n h0 po1 vpwr sg13_lv_pmos w=1.2u l=0.13u
xmno0 win_n h0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmno1 win_n h1 vss vss sg13_lv_nmos w=0.6u l=0.13u

* buffer, so every driver sees a sharp edge
xmpw win win_n vpwr vpwr sg13_lv_pmos w=1.6u l=0.13u
xmnw win win_n vss vss sg13_lv_nmos w=0.8u l=0.13u

* complement out, low for the window; every PA path starts here
xmpx out_n win vpwr vpwr sg13_lv_pmos w=2.4u l=0.13u
xmnx out_n win vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends se_pts
