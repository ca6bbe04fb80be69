* sonedge PA driver, Y window of an even phase onto NMOS gates
.subckt se_drive_y_alpha in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* small second stage lands the opening edge just after the PMOS closing path
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u

* taper into eight NMOS stack gates, real or dummy
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=1.59u l=0.13u
xmn3 n3 n2 vss vss sg13_lv_nmos w=0.79u l=0.13u
xmp4 n4 n3 vpwr vpwr sg13_lv_pmos w=4.2u l=0.13u ng=2
xmn4 n4 n3 vss vss sg13_lv_nmos w=2.1u l=0.13u
xmp5 out n4 vpwr vpwr sg13_lv_pmos w=11.09u l=0.13u ng=6
xmn5 out n4 vss vss sg13_lv_nmos w=5.55u l=0.13u ng=3
.ends se_drive_y_alpha
