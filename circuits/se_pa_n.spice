* sonedge PA pull-down stack
.subckt se_pa_n drain y xb vss
* Y device at the drain, so the series node already sits at vss when a window opens
xmy drain y mid vss sg13_lv_nmos w=14u l=0.13u ng=8
* The X device is the wider one. Its source is at vss and it sees the full gate drive, so width
* here lifts the current at ss_hot more than width on the Y device, which also loads the drain.
xmx mid xb vss vss sg13_lv_nmos w=20u l=0.13u ng=10
.ends se_pa_n
