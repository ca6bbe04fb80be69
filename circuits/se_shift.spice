* sonedge step shifter, one per delay unit: the start step onto VDD
.subckt se_shift start other s d arm vpwr vss
* dynamic node, precharged while disarmed and pulled once per pulse
* It also closes the windows of the unit three places back, so a window
* opens one inverter after its own node falls and closes at this node.
xmpre d arm vpwr vpwr sg13_lv_pmos w=0.3u l=0.13u
xmkeep d s vpwr vpwr sg13_lv_pmos w=0.15u l=0.5u $ holds d through FIRE; the pull-down wins at ff_cold with 0.65 V on its gate
xmpull d start vss vss sg13_lv_nmos w=2.0u l=0.13u $ one leg input, the step inverter and wire
xmload vss other vss vss sg13_lv_nmos w=2.0u l=0.13u $ the router's other output sees the same gate

* step, into a leg, an order stage and the wire across the chain
xmps s d vpwr vpwr sg13_lv_pmos w=2.4u l=0.13u
xmns s d vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends se_shift
