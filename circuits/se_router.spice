* sonedge router, start and stop steps of one delay unit
.subckt se_router in same opp vddd vss
* tap, kept small so the unit delay barely moves
xmp1 tap in vddd vddd sg13_lv_pmos w=0.4u l=0.13u
xmn1 tap in vss vss sg13_lv_nmos w=0.15u l=0.13u

* buffer
xmp2 mid tap vddd vddd sg13_lv_pmos w=0.8u l=0.13u
xmn2 mid tap vss vss sg13_lv_nmos w=0.35u l=0.13u

* split: an inverter beside a pass gate of equal delay, each loaded by one output inverter
xmp3 inv mid vddd vddd sg13_lv_pmos w=0.7u l=0.13u
xmn3 inv mid vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpt pass vss mid vddd sg13_lv_pmos w=1.2u l=0.13u
xmnt pass vddd mid vss sg13_lv_nmos w=0.6u l=0.13u

* outputs, each into one shifter gate and its wire
xmp4 same inv vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn4 same inv vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp5 opp pass vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn5 opp pass vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends se_router
