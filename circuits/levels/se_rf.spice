* sonedge RF output: matching network, coils and pad
.subckt se_rf drain rfout vss
xmn drain mid shunt rfout vss se_mn
xcoils drain mid shunt vss se_coils
xpad rfout bondpad

* estimated wiring
cw_pad rfout vss 80f
cw_mid mid vss 5f
cw_shunt shunt vss 5f
.ends se_rf
