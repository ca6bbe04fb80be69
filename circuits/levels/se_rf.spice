* sonedge RF output: matching network, coils, VPA decoupling and pad
.subckt se_rf drain rfout vpa vss
xmn drain mid rfout vss se_mn
xcoils drain mid vpa rfout vss se_coils
xbias vpa vss se_bias
xpad rfout bondpad

* estimated wiring
cw_pad rfout vss 80f
cw_mid mid vss 5f
.ends se_rf
