* sonedge delay unit
.subckt se_unit in out vddd vss
* ratio for equal rise and fall delay
xmp out in vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn out in vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends se_unit
