* sonedge PA park
.subckt se_pa_park park parkb drain vpwr vss
xmpinv parkb park vpwr vpwr sg13_lv_pmos w=0.5u l=0.13u $ parkb is static, any size will do
xmninv parkb park vss vss sg13_lv_nmos w=0.3u l=0.13u $ parkb is static
xmnhold drain park vss vss sg13_lv_nmos w=0.15u l=1u $ weak on purpose
.ends se_pa_park
