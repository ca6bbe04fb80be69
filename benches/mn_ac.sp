* sonedge matching network, small signal from the 50 ohm design drain resistance into 50 ohms
.include ../circuits/levels/se_pa.spice
.include ../circuits/levels/se_rf.spice
vdd vdd 0 {vdd}
vpa vpa_src 0 {vrefl}
rbond vpa_src vpa_wire 0.5
lbond vpa_wire vpa 1n

* source at the drain's DC level, so no current flows through the coils
vs src 0 dc {vrefl} ac 1
rs src drain 50
rl rfout 0 50

* PA idle as between windows (every combiner output high), so its stacks load the drain as in firing
xpa vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd drain vdd 0 se_pa
xrf drain rfout vpa 0 se_rf
cw_drain drain 0 20f

.control
ac lin 381 0.1e9 19.1e9
* transducer gain against the source's available power
let gain_db = 10*log10(4*mag(v(rfout))^2)
let zin = v(drain)/((v(src) - v(drain))/50)
let zin_re = real(zin)
let zin_im = imag(zin)
let g7 = 0
let g14 = 0
let pass_top = 0
let pass_bottom = 0
meas ac g7 find gain_db at=7e9
meas ac g14 find gain_db at=14e9
meas ac pass_top max gain_db from=6e9 to=8e9
meas ac pass_bottom min gain_db from=6e9 to=8e9
meas ac g10g6 find gain_db at=10.6e9
meas ac above max gain_db from=10.6e9 to=19.1e9
meas ac g3g5 find gain_db at=3.5e9
meas ac g3g77 find gain_db at=3.77e9
meas ac g6 find gain_db at=6e9
meas ac g1g0 find gain_db at=1e9
meas ac re7 find zin_re at=7e9
meas ac im7 find zin_im at=7e9
if g7 < 0 and pass_top >= pass_bottom
  let insertion_loss_7g_db = -g7
  let passband_ripple_db = pass_top - pass_bottom
  let rejection_2fc_db = g7 - g14
  let gain_10g6_db = g10g6
  let gain_above_10g6_db = above
  let rejection_10g6_db = g7 - above
  let gain_3g5_db = g3g5
  let gain_3g77_db = g3g77
  let gain_6g0_db = g6
  let gain_1g0_db = g1g0
  let drain_load_re_ohm = re7
  let drain_load_im_ohm = im7
  print insertion_loss_7g_db passband_ripple_db rejection_2fc_db gain_10g6_db gain_above_10g6_db rejection_10g6_db
  print gain_3g5_db gain_3g77_db gain_6g0_db gain_1g0_db drain_load_re_ohm drain_load_im_ohm
end
.endc
.end
