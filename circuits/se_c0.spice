* sonedge supply capacitor C0 with its range switch
.subckt se_c0 vddd pre_hi pre_hi_n pre_lo pre_lo_n refhi reflo vpwr vss
* about half of the 1.5 pF on the unit supply; holds one firing's droop
xc0 vddd vss cap_cmim w=22u l=22u mm_ok=1
* range switch to the 1.1 V reference; 1.5 pF recharges within a 10 ns cycle
xnh vddd pre_hi refhi vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xph vddd pre_hi_n refhi vpwr sg13_lv_pmos w=4.8u l=0.13u ng=8
* range switch to the 0.6 V reference
xnl vddd pre_lo reflo vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xpl vddd pre_lo_n reflo vpwr sg13_lv_pmos w=4.8u l=0.13u ng=8
.ends se_c0
