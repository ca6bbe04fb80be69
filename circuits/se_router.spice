* sonedge router, four channels on the pulse supply
.subckt se_router p arm ch0 ch1 ch2 ch3 vpl vss
* channel 0: arm-gated inverter, then output inverter
xmp0a n0 p vpl vpl sg13_lv_pmos w=1.5u l=0.13u
xmp0b n0 arm vpl vpl sg13_lv_pmos w=0.15u l=0.13u
xmn0a n0 p s0 vss sg13_lv_nmos w=1.5u l=0.13u
xmn0b s0 arm vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp0o ch0 n0 vpl vpl sg13_lv_pmos w=2u l=0.13u
xmn0o ch0 n0 vss vss sg13_lv_nmos w=0.8u l=0.13u
* channel 1
xmp1a n1 p vpl vpl sg13_lv_pmos w=1.5u l=0.13u
xmp1b n1 arm vpl vpl sg13_lv_pmos w=0.15u l=0.13u
xmn1a n1 p s1 vss sg13_lv_nmos w=1.5u l=0.13u
xmn1b s1 arm vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp1o ch1 n1 vpl vpl sg13_lv_pmos w=2u l=0.13u
xmn1o ch1 n1 vss vss sg13_lv_nmos w=0.8u l=0.13u
* channel 2
xmp2a n2 p vpl vpl sg13_lv_pmos w=1.5u l=0.13u
xmp2b n2 arm vpl vpl sg13_lv_pmos w=0.15u l=0.13u
xmn2a n2 p s2 vss sg13_lv_nmos w=1.5u l=0.13u
xmn2b s2 arm vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp2o ch2 n2 vpl vpl sg13_lv_pmos w=2u l=0.13u
xmn2o ch2 n2 vss vss sg13_lv_nmos w=0.8u l=0.13u
* channel 3
xmp3a n3 p vpl vpl sg13_lv_pmos w=1.5u l=0.13u
xmp3b n3 arm vpl vpl sg13_lv_pmos w=0.15u l=0.13u
xmn3a n3 p s3 vss sg13_lv_nmos w=1.5u l=0.13u
xmn3b s3 arm vss vss sg13_lv_nmos w=1.5u l=0.13u
xmp3o ch3 n3 vpl vpl sg13_lv_pmos w=2u l=0.13u
xmn3o ch3 n3 vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends se_router
