* sonedge amplitude gate: a unit's window into one combiner input, low while the bit is set
.subckt se_amp g w amp vpwr vss
xmpw g w vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u
xmpa g amp vpwr vpwr sg13_lv_pmos w=0.4u l=0.13u
xmnw g w mid vss sg13_lv_nmos w=1.0u l=0.13u
xmna mid amp vss vss sg13_lv_nmos w=1.0u l=0.13u $ static through a pulse, so it sits at the foot
.ends se_amp
