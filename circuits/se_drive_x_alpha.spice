* sonedge PA driver, X window of an odd phase onto the NMOS closing gates
.subckt se_drive_x_alpha in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* six stages at fan-out 1.95 into 15 NMOS closing gates, the taper that sets the latency of every other path
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=1.95u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.98u l=0.13u
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=3.80u l=0.13u ng=2
xmn3 n3 n2 vss vss sg13_lv_nmos w=1.90u l=0.13u
xmp4 n4 n3 vpwr vpwr sg13_lv_pmos w=7.42u l=0.13u ng=4
xmn4 n4 n3 vss vss sg13_lv_nmos w=3.71u l=0.13u ng=2
xmp5 n5 n4 vpwr vpwr sg13_lv_pmos w=14.46u l=0.13u ng=7
xmn5 n5 n4 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=4
xmp6 out n5 vpwr vpwr sg13_lv_pmos w=28.20u l=0.13u ng=14
xmn6 out n5 vss vss sg13_lv_nmos w=14.10u l=0.13u ng=7
.ends se_drive_x_alpha
