* sonedge PA pull-down stack, weight 1
.subckt se_pa_n drain y xb vss
* Y device at the drain, so the series node already sits at vss when the window opens
xmy drain y mid vss sg13_lv_nmos w=5.5u l=0.13u ng=4 $ largest that keeps 90 stacks inside the 467 fF shunt at the drain
xmx mid xb vss vss sg13_lv_nmos w=5.5u l=0.13u ng=4 $ equal to the Y device for the least series resistance per gate area
.ends se_pa_n
