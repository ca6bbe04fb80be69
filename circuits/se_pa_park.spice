* sonedge PA park
.subckt se_pa_park park drain vss
xmhold drain park vss vss sg13_lv_nmos w=0.15u l=1u $ weak on purpose, the drain settles in a few ns
.ends se_pa_park
