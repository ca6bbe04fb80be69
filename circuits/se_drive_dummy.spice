* sonedge PA driver input stage on its own, the second load of a combiner with one path
.subckt se_drive_dummy in vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=2.0u l=0.13u
xmn1 n1 in vss vss sg13_lv_nmos w=1.0u l=0.13u
xmpl vpwr n1 vpwr vpwr sg13_lv_pmos w=1.7u l=0.13u $ the next stage's gate, so the first stage switches as in a driver
xmnl vss n1 vss vss sg13_lv_nmos w=0.85u l=0.13u
.ends se_drive_dummy
