* sonedge PA driver, Y window of an odd phase onto PMOS gates
.subckt se_drive_y_beta in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* four stages; the heavy second stage sets the pull-up to open about 8 ps after the pull-down closes
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=6.6u l=0.13u ng=3
xmn2 n2 n1 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=2
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=12u l=0.13u ng=6
xmn3 n3 n2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmp4 out n3 vpwr vpwr sg13_lv_pmos w=28u l=0.13u ng=14
xmn4 out n3 vss vss sg13_lv_nmos w=14u l=0.13u ng=7
.ends se_drive_y_beta
