* sonedge router, start and stop steps of one delay unit
.subckt se_router in same opp vddd vss
* tap, kept small so the unit delay barely moves
xmp1 tap in vddd vddd sg13_lv_pmos w=0.4u l=0.13u
xmn1 tap in vss vss sg13_lv_nmos w=0.15u l=0.13u

* two buffers
* An even unit starts through the inverter of the split and an odd unit through the pass gate.
* The first buffer's ratio sets how much of the tap's rise and fall drift between ss_hot and
* ff_cold reaches the split, and the second buffer's PMOS centres the skew.
xmp2 lead tap vddd vddd sg13_lv_pmos w=0.52u l=0.13u
xmn2 lead tap vss vss sg13_lv_nmos w=0.235u l=0.13u
xmp6 mid lead vddd vddd sg13_lv_pmos w=1.08u l=0.13u
xmn6 mid lead vss vss sg13_lv_nmos w=0.4u l=0.13u

* split, each side loaded by one output inverter
xmp3 inv mid vddd vddd sg13_lv_pmos w=0.7u l=0.13u
xmn3 inv mid vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpt pass vss mid vddd sg13_lv_pmos w=1.2u l=0.13u
xmnt pass vddd mid vss sg13_lv_nmos w=0.6u l=0.13u

* outputs, each into one shifter gate and its wire
xmp4 opp inv vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn4 opp inv vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp5 same pass vddd vddd sg13_lv_pmos w=1.2u l=0.13u
xmn5 same pass vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends se_router
