* sonedge window leg: high from its unit's step to the closing step three units on
.subckt se_leg w s d vpwr vss
xmps wn s vpwr vpwr sg13_lv_pmos w=0.3u l=0.13u
xmpd wn d vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ wide, so the window closes near the middle of the d edge rather than at its foot
* d at the foot: the node above it already sits at vss when s opens the window, so the
* closing node sees no kick from the leg and keeps its timing
xmns wn s mid vss sg13_lv_nmos w=0.6u l=0.13u
xmnd mid d vss vss sg13_lv_nmos w=0.6u l=0.13u

* into four amplitude gates
xmp w wn vpwr vpwr sg13_lv_pmos w=1.2u l=0.13u
xmn w wn vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends se_leg
