* sonedge PA driver, Y window of an even phase onto NMOS gates
.subckt se_drive_y_alpha in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* seven stages at fan-out 1.6
* The light load needs only four stages; the extra three hold this path to the PMOS closing path's latency at every corner, where a starved stage cut the window at ss_hot.
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=1.56u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.78u l=0.13u
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=2.42u l=0.13u
xmn3 n3 n2 vss vss sg13_lv_nmos w=1.21u l=0.13u
xmp4 n4 n3 vpwr vpwr sg13_lv_pmos w=3.76u l=0.13u ng=2
xmn4 n4 n3 vss vss sg13_lv_nmos w=1.88u l=0.13u
xmp5 n5 n4 vpwr vpwr sg13_lv_pmos w=5.85u l=0.13u ng=3
xmn5 n5 n4 vss vss sg13_lv_nmos w=2.92u l=0.13u
xmp6 n6 n5 vpwr vpwr sg13_lv_pmos w=9.10u l=0.13u ng=5
xmn6 n6 n5 vss vss sg13_lv_nmos w=4.55u l=0.13u ng=2
xmp7 out n6 vpwr vpwr sg13_lv_pmos w=14.15u l=0.13u ng=7 $ fan-out 2 into eight NMOS Y gates with their Miller charge, so the edge stays near 30 ps at ss_hot
xmn7 out n6 vss vss sg13_lv_nmos w=7.07u l=0.13u ng=4
.ends se_drive_y_alpha
