* sonedge window leg
.subckt se_leg n amp start stop vss
* amplitude device on top, so the start gate load does not depend on the bit
xmamp n amp top vss sg13_lv_nmos w=0.8u l=0.13u

* start and stop see only vddd, so they carry the width
xmstart top start foot vss sg13_lv_nmos w=3.0u l=0.13u
xmstop foot stop vss vss sg13_lv_nmos w=3.0u l=0.13u
.ends se_leg
