* sonedge PA driver, X window of an even phase onto the PMOS closing gates
.subckt se_drive_x_beta in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* five stages at fan-out 2.5 into 15 PMOS closing gates, the heaviest load and the slowest path
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=1.45u l=0.13u $ about half the taper's size, so the pull-down opens about 4 ps after this path closes the pull-up
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.72u l=0.13u
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=6.31u l=0.13u ng=3
xmn3 n3 n2 vss vss sg13_lv_nmos w=3.15u l=0.13u ng=2
xmp4 n4 n3 vpwr vpwr sg13_lv_pmos w=15.85u l=0.13u ng=8
xmn4 n4 n3 vss vss sg13_lv_nmos w=7.92u l=0.13u ng=4
xmp5 out n4 vpwr vpwr sg13_lv_pmos w=39.81u l=0.13u ng=20
xmn5 out n4 vss vss sg13_lv_nmos w=19.91u l=0.13u ng=10
.ends se_drive_x_beta
