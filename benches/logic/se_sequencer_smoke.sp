* se_sequencer gate netlist: one wake and one pulse
.include build/logic/se_sequencer.spice

* supply and control
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
ven en 0 pwl(0 0 20n 0 20.05n {vdd})
vtrig trig 0 pwl(0 0 22n 0 22.05n {vdd} 34n {vdd} 34.05n 0)

* host clock, stopped until en is high
vclk clk_source 0 pulse(0 {vdd} 25n 50p 50p 4.95n 10n)
rclk clk_source clk 100

* code 1011001010, bit 0 first
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 {vdd}
vcode7 code7 0 {vdd}
vcode8 code8 0 0
vcode9 code9 0 {vdd}

xdut clk rst_n en trig
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 phi8 phi9
+ plo0 plo1 plo2 plo3 plo4 plo5 plo6 plo7 plo8 plo9
+ share arm fire ready vdd 0 se_sequencer

.options method=gear reltol=1e-4
.save v(en) v(fire) v(arm) v(share) v(ready) v(phi1) v(plo0) v(plo1)
.tran 50p 150n

* SLEEP levels before en
.meas tran sleep_pre_hi1_v find v(phi1) at=15n
.meas tran sleep_pre_lo1_v find v(plo1) at=15n
.meas tran sleep_pre_lo0_v find v(plo0) at=15n
.meas tran sleep_share_v find v(share) at=15n

* pulse timing
.meas tran t_en when v(en)={vdd/2} rise=1
.meas tran t_open when v(phi1)={vdd/2} fall=1
.meas tran t_open_lo when v(plo0)={vdd/2} fall=1
.meas tran t_share_on when v(share)={vdd/2} rise=1
.meas tran t_arm_on when v(arm)={vdd/2} rise=1
.meas tran t_fire_on when v(fire)={vdd/2} rise=1
.meas tran t_arm_off when v(arm)={vdd/2} fall=1
.meas tran t_share_off when v(share)={vdd/2} fall=1
.meas tran t_fire_off when v(fire)={vdd/2} fall=1
.meas tran t_close when v(phi1)={vdd/2} rise=1
.meas tran t_close_lo when v(plo0)={vdd/2} rise=1

.meas tran en_to_fire_ns param='(t_fire_on - t_en) * 1e9'
.meas tran open_to_share_ns param='(min(t_share_on - t_open, t_share_on - t_open_lo)) * 1e9'
.meas tran share_closed_ns param='(t_share_off - t_share_on) * 1e9'
.meas tran share_to_close_ns param='(min(t_close - t_share_off, t_close_lo - t_share_off)) * 1e9'
.meas tran arm_to_fire_ns param='(t_fire_on - t_arm_on) * 1e9'
.meas tran fire_width_ns param='(t_fire_off - t_fire_on) * 1e9'
.meas tran arm_low_to_fire_ns param='(t_fire_off - t_arm_off) * 1e9'

* READY levels after the pulse
.meas tran ready_v find v(ready) at=145n
.meas tran ready_pre_hi1_v find v(phi1) at=145n
.meas tran ready_pre_lo1_v find v(plo1) at=145n
.meas tran ready_share_v find v(share) at=145n

.end
