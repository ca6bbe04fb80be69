* sonedge pulse-supply header of one slice
.subckt se_vpl vpl share_n vpwr vss
* on only while the banks share, so the level-restoring gates draw nothing in sleep
xmh vpl share_n vpwr vpwr sg13_lv_pmos w=4u l=0.13u ng=4
* local decoupling for the impulse currents of one slice
xcd vpl vss cap_cmim w=6u l=6u
.ends se_vpl
