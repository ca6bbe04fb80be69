* sonedge PA driver, Y window onto four stack Y gates
.subckt se_drive_y in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=2.0u l=0.13u
xmn1 n1 in vss vss sg13_lv_nmos w=1.0u l=0.13u

* The second stage is smaller than the first on purpose. It holds this five-stage path to the
* latency of the four-stage X path, with no stage above a fan-out of about 4.
xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=1.7u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.85u l=0.13u
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=6.67u l=0.13u ng=4
xmn3 n3 n2 vss vss sg13_lv_nmos w=3.33u l=0.13u ng=2
xmp4 n4 n3 vpwr vpwr sg13_lv_pmos w=20u l=0.13u ng=10
xmn4 n4 n3 vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xmp5 out n4 vpwr vpwr sg13_lv_pmos w=46u l=0.13u ng=23
xmn5 out n4 vss vss sg13_lv_nmos w=23u l=0.13u ng=12
.ends se_drive_y
