* sonedge PA pull-down stack, weight 1
.subckt se_pa_n drain y xb vss
* Y device at the drain, so the series node already sits at vss when a window opens
xmy drain y mid vss sg13_lv_nmos w=14u l=0.13u ng=8
xmx mid xb vss vss sg13_lv_nmos w=14u l=0.13u ng=8
.ends se_pa_n
