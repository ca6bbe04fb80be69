* sonedge one-shot between a combiner and the PA
.subckt se_oneshot in out vpwr vss
* width delay: one inverter sets the impulse to about 0.65 of the unit delay at 7 GHz
xmp1 d1 in vpwr vpwr sg13_lv_pmos w=0.5u l=0.25u
xmn1 d1 in vss vss sg13_lv_nmos w=0.25u l=0.25u
* the rising edge of a combiner impulse starts a fixed-width impulse, whatever its own width
xmpa pn in vpwr vpwr sg13_lv_pmos w=1u l=0.13u
xmpb pn d1 vpwr vpwr sg13_lv_pmos w=1u l=0.13u
xmna pn in mid vss sg13_lv_nmos w=1.2u l=0.13u
xmnb mid d1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpo out pn vpwr vpwr sg13_lv_pmos w=1.6u l=0.13u
xmno out pn vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends se_oneshot
