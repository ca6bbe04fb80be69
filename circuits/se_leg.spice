* sonedge window leg: low from its unit's step to the step three units on
.subckt se_leg g s d amp vpwr vss
xmpa g amp vpwr vpwr sg13_lv_pmos w=0.3u l=0.13u
xmps g s vpwr vpwr sg13_lv_pmos w=0.3u l=0.13u
xmpd g d vpwr vpwr sg13_lv_pmos w=0.15u l=0.13u
xmnd g d mid vss sg13_lv_nmos w=0.8u l=0.13u
xmns mid s low vss sg13_lv_nmos w=0.8u l=0.13u
xmna low amp vss vss sg13_lv_nmos w=0.8u l=0.13u $ amp at the foot, static through a pulse
.ends se_leg
