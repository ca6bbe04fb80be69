* sonedge precharge order stage: a group's line follows arm up at once and down only after the group before
.subckt se_order arm s out vpwr vss
* nor of arm and the step of the group before
xmpa n1 arm pa vpwr sg13_lv_pmos w=0.8u l=0.13u
xmps pa s vpwr vpwr sg13_lv_pmos w=0.8u l=0.13u $ as much gate as one leg input, on every s
xmna n1 arm vss vss sg13_lv_nmos w=0.3u l=0.13u
xmns n1 s vss vss sg13_lv_nmos w=0.3u l=0.13u

* into three precharge gates and the group's wire
xmp out n1 vpwr vpwr sg13_lv_pmos w=1.2u l=0.13u
xmn out n1 vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends se_order
