* sonedge PA driver, X window of an even phase onto the PMOS closing gates
.subckt se_drive_x_beta in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one combiner output each, so every combiner sees the same load
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u

* three stages at fan-out 4.6 into 15 PMOS closing gates, the heaviest load
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=4.64u l=0.13u ng=2
xmn2 n2 n1 vss vss sg13_lv_nmos w=2.32u l=0.13u
xmp3 out n2 vpwr vpwr sg13_lv_pmos w=21.54u l=0.13u ng=11
xmn3 out n2 vss vss sg13_lv_nmos w=10.77u l=0.13u ng=5
.ends se_drive_x_beta
