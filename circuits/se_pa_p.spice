* sonedge PA pull-up stack, weight 1
.subckt se_pa_p drain yb x vpwr
* Y device at the drain, so the series node already sits at vpwr when the window opens
xmy drain yb mid vpwr sg13_lv_pmos w=10u l=0.13u ng=6 $ about 1.8 times the NMOS, which centres the drain between the rails while firing
xmx mid x vpwr vpwr sg13_lv_pmos w=10u l=0.13u ng=6
.ends se_pa_p
