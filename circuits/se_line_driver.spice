* sonedge line driver, true and complement, for a line across 32 slices
.subckt se_line_driver in out out_n vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=2u l=0.13u
xmn1 n1 in vss vss sg13_lv_nmos w=1u l=0.13u
* final stages sized for about 0.5 pF of gates and wire
xmp2 out n1 vpwr vpwr sg13_lv_pmos w=16u l=0.13u ng=4
xmn2 out n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmp3 n3 n1 vpwr vpwr sg13_lv_pmos w=2u l=0.13u
xmn3 n3 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xmp4 out_n n3 vpwr vpwr sg13_lv_pmos w=16u l=0.13u ng=4
xmn4 out_n n3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends se_line_driver
