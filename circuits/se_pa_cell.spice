* sonedge PA cell of weight 1: gate drivers and output devices
.subckt se_pa_cell dn up drain vpwr vss
* pull-down driver, two stages at a fan-out near 2.5, so a 50 ps impulse survives
xmpn1 n1 dn vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmnn1 n1 dn vss vss sg13_lv_nmos w=0.35u l=0.13u
xmpn2 gn n1 vpwr vpwr sg13_lv_pmos w=1.6u l=0.13u
xmnn2 gn n1 vss vss sg13_lv_nmos w=0.9u l=0.13u
* pull-up driver, one stage
xmpp1 gp up vpwr vpwr sg13_lv_pmos w=1.6u l=0.13u
xmnp1 gp up vss vss sg13_lv_nmos w=1.4u l=0.13u
* output devices; 15 cells give about 40 ohm each way
xmnd drain gn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmpu drain gp vpwr vpwr sg13_lv_pmos w=5u l=0.13u ng=2
.ends se_pa_cell
