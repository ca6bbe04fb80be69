* sonedge PA input merge: the two phases of one bit and polarity, and park
.subckt se_pa_merge in0 in1 park out vpwr vss
* NOR of the phases
xmpa m in0 vpwr vpwr sg13_lv_pmos w=2u l=0.13u
xmpb outn in1 m vpwr sg13_lv_pmos w=2u l=0.13u
xmna outn in0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnb outn in1 vss vss sg13_lv_nmos w=0.6u l=0.13u
* second NOR drives up to eight cells; park holds it low, so every output device stays off
xmpo1 k park vpwr vpwr sg13_lv_pmos w=6u l=0.13u
xmpo2 out outn k vpwr sg13_lv_pmos w=6u l=0.13u
xmno1 out outn vss vss sg13_lv_nmos w=1.2u l=0.13u
xmno2 out park vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends se_pa_merge
