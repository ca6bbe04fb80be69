* sonedge impulse gate, even units
.subckt se_gate_even a p vddd vpl vss
* input inverter on the unit supply, so it switches at half the unit swing
xmp1 an a vddd vddd sg13_lv_pmos w=0.6u l=0.13u
xmn1 an a vss vss sg13_lv_nmos w=0.2u l=0.13u
* level restore twice; an even unit falls, so its edge reaches s rising
xmp2 ab an vpl vpl sg13_lv_pmos w=0.4u l=0.13u
xmn2 ab an vss vss sg13_lv_nmos w=0.4u l=0.13u
xmp3 s ab vpl vpl sg13_lv_pmos w=0.8u l=0.13u
xmn3 s ab vss vss sg13_lv_nmos w=0.3u l=0.13u
* width delay: three inverters; the impulse widens on its way to the PA
xmpd1 d1 s vpl vpl sg13_lv_pmos w=0.6u l=0.13u
xmnd1 d1 s vss vss sg13_lv_nmos w=0.25u l=0.13u
xmpd2 d2 d1 vpl vpl sg13_lv_pmos w=0.6u l=0.13u
xmnd2 d2 d1 vss vss sg13_lv_nmos w=0.25u l=0.13u
xmpd3 d3 d2 vpl vpl sg13_lv_pmos w=0.6u l=0.13u
xmnd3 d3 d2 vss vss sg13_lv_nmos w=0.25u l=0.13u
* impulse: s has risen and its delayed copy has not yet fallen
xmpa pn s vpl vpl sg13_lv_pmos w=1u l=0.13u
xmpb pn d3 vpl vpl sg13_lv_pmos w=1u l=0.13u
xmna pn s mid vss sg13_lv_nmos w=1u l=0.13u
xmnb mid d3 vss vss sg13_lv_nmos w=1u l=0.13u
* output inverter drives four routers
xmpo p pn vpl vpl sg13_lv_pmos w=2u l=0.13u
xmno p pn vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends se_gate_even
