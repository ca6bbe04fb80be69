* sonedge PA driver, X window of an odd phase onto the NMOS closing gates
.subckt se_drive_x_alpha in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* fan-out 2.7 into 15 NMOS closing gates
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=2.72u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=1.36u l=0.13u
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=7.39u l=0.13u ng=4
xmn3 n3 n2 vss vss sg13_lv_nmos w=3.7u l=0.13u ng=2
xmp4 out n3 vpwr vpwr sg13_lv_pmos w=20.1u l=0.13u ng=10
xmn4 out n3 vss vss sg13_lv_nmos w=10.05u l=0.13u ng=5
.ends se_drive_x_alpha
