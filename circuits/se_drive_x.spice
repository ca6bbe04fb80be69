* sonedge PA driver, X window onto the 15 closing gates of the phase before
.subckt se_drive_x in out vpwr vss
xmp1 n1 in vpwr vpwr sg13_lv_pmos w=2.0u l=0.13u
xmn1 n1 in vss vss sg13_lv_nmos w=1.0u l=0.13u

xmp2 n2 n1 vpwr vpwr sg13_lv_pmos w=8u l=0.13u ng=4
xmn2 n2 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp3 n3 n2 vpwr vpwr sg13_lv_pmos w=28u l=0.13u ng=14
xmn3 n3 n2 vss vss sg13_lv_nmos w=14u l=0.13u ng=7

* The falling edge closes the half cycle, so the NMOS is sized for it and the PMOS, which only
* re-arms the stacks, is kept smaller than the usual ratio.
xmp4 out n3 vpwr vpwr sg13_lv_pmos w=80u l=0.13u ng=40
xmn4 out n3 vss vss sg13_lv_nmos w=76u l=0.13u ng=38
.ends se_drive_x
