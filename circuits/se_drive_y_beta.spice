* sonedge PA driver, Y window of an odd phase onto PMOS gates
.subckt se_drive_y_beta in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* six stages at fan-out 1.9 into eight PMOS stack gates; the extra stages give the dead time after each pull-down
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=1.94u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.97u l=0.13u
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=3.76u l=0.13u ng=2
xmn3 n3 n2 vss vss sg13_lv_nmos w=1.88u l=0.13u
xmp4 n4 n3 vpwr vpwr sg13_lv_pmos w=7.3u l=0.13u ng=4
xmn4 n4 n3 vss vss sg13_lv_nmos w=3.65u l=0.13u ng=2
xmp5 n5 n4 vpwr vpwr sg13_lv_pmos w=14.17u l=0.13u ng=7
xmn5 n5 n4 vss vss sg13_lv_nmos w=7.08u l=0.13u ng=4
xmp6 out n5 vpwr vpwr sg13_lv_pmos w=27.49u l=0.13u ng=14
xmn6 out n5 vss vss sg13_lv_nmos w=13.74u l=0.13u ng=7
.ends se_drive_y_beta
