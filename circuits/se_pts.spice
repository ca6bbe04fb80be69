* sonedge window combiner
.subckt se_pts n arm arm_n out_n vpwr vss
* window detect, forced low while disarmed
xmpa gate arm_n vpwr vpwr sg13_lv_pmos w=1.6u l=0.13u $ trip point near 0.7 V, so a leg is seen early
xmpn win n gate vpwr sg13_lv_pmos w=1.6u l=0.13u
xmnn win n vss vss sg13_lv_nmos w=0.15u l=0.13u
xmna win arm_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* complement, low for the window; every PA path starts here
xmpo out_n win vpwr vpwr sg13_lv_pmos w=1.0u l=0.13u $ one driver input plus wire
xmno out_n win vss vss sg13_lv_nmos w=0.5u l=0.13u

* restore
* Always on and about a third of one leg at tt, so n follows the legs and
* comes back up within a unit delay once they let go. It only draws current
* while a window is out.
xmpr n vss vpwr vpwr sg13_lv_pmos w=0.4u l=0.13u

* park while disarmed
xmpp n arm vpwr vpwr sg13_lv_pmos w=0.3u l=0.13u
.ends se_pts
