* sonedge window leg: high from its unit's shifter node falling to the step three units on
.subckt se_leg w d s vpwr vss
* d at the supply end, so its node never swings with the output once the window is open, and
* neither input sees a kick from another unit's window
xmpd mid d vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u
xmps open s mid vpwr sg13_lv_pmos w=1.5u l=0.13u
xmnd open d vss vss sg13_lv_nmos w=0.3u l=0.13u $ only holds the node low before the window
xmns open s vss vss sg13_lv_nmos w=0.4u l=0.13u $ sets how soon the window ends, so it stays near three unit delays

* Two inverters drive the four amplitude gates, so the Miller charge of however many of them
* switch does not move the window.
xmp1 open_n open vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u
xmn1 open_n open vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp2 w open_n vpwr vpwr sg13_lv_pmos w=3.0u l=0.13u
xmn2 w open_n vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends se_leg
