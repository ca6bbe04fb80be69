* sonedge router, even and odd start and stop steps over the pulse supply
.include ../circuits/se_unit.spice
.include ../circuits/se_router.spice
.include ../circuits/se_shift.spice
* three supplies a corner around the 7.0 GHz code, from about 5.9 to 8.2 GHz (ss_cold takes the ss_hot values)
.param point=0
.param vddd={(vdd > 1.3 ? 0.77 : (vdd < 1.17 ? 0.91 : 0.83)) + 0.04*point}

vdd vdd 0 {vdd}
vsup sup 0 {vddd}
vhalf half 0 {vddd/2}

* fire edge
vfire fire 0 pwl(0 0 100p 0 130p {vddd})
rfire fire o_in 200

* step shifter loads, start and stop
.subckt load_start x on vtop vss
xshift x vss s d vtop vtop vss se_shift
cw x vss 3f
.ends load_start
.subckt load_stop x on vtop vss
xshift vss x s d vtop vtop vss se_shift
cw x vss 3f
.ends load_stop

* unit 0
rsup0 sup vd0 1k
xcap0 vd0 0 cap_cmim w=31.6u l=31.6u
xunit0 o_in o0 vd0 0 se_unit
cw0 o0 0 1f
xrouter0 o0 same0 opp0 vd0 0 se_router
xstart0 opp0 vd0 vdd 0 load_start
xstop0 same0 vd0 vdd 0 load_stop

* unit 1
rsup1 sup vd1 1k
xcap1 vd1 0 cap_cmim w=31.6u l=31.6u
xunit1 o0 o1 vd1 0 se_unit
cw1 o1 0 1f
xrouter1 o1 same1 opp1 vd1 0 se_router
xstart1 same1 vd1 vdd 0 load_start
xstop1 opp1 vd1 vdd 0 load_stop

* unit 2
rsup2 sup vd2 1k
xcap2 vd2 0 cap_cmim w=31.6u l=31.6u
xunit2 o1 o2 vd2 0 se_unit
cw2 o2 0 1f
xrouter2 o2 same2 opp2 vd2 0 se_router
xstart2 opp2 vd2 vdd 0 load_start
xstop2 same2 vd2 vdd 0 load_stop

* unit 3
rsup3 sup vd3 1k
xcap3 vd3 0 cap_cmim w=31.6u l=31.6u
xunit3 o2 o3 vd3 0 se_unit
cw3 o3 0 1f
xrouter3 o3 same3 opp3 vd3 0 se_router
xstart3 same3 vd3 vdd 0 load_start
xstop3 opp3 vd3 vdd 0 load_stop

* unit 4
rsup4 sup vd4 1k
xcap4 vd4 0 cap_cmim w=31.6u l=31.6u
xunit4 o3 o4 vd4 0 se_unit
cw4 o4 0 1f
xrouter4 o4 same4 opp4 vd4 0 se_router
xstart4 opp4 vd4 vdd 0 load_start
xstop4 same4 vd4 vdd 0 load_stop

* unit 5
rsup5 sup vd5 1k
xcap5 vd5 0 cap_cmim w=31.6u l=31.6u
xunit5 o4 o5 vd5 0 se_unit
cw5 o5 0 1f
xrouter5 o5 same5 opp5 vd5 0 se_router
xstart5 same5 vd5 vdd 0 load_start
xstop5 opp5 vd5 vdd 0 load_stop

* unit 6
rsup6 sup vd6 1k
xcap6 vd6 0 cap_cmim w=31.6u l=31.6u
xunit6 o5 o6 vd6 0 se_unit
cw6 o6 0 1f
xrouter6 o6 same6 opp6 vd6 0 se_router
xstart6 opp6 vd6 vdd 0 load_start
xstop6 same6 vd6 vdd 0 load_stop

.control
save v(o3) v(o4) v(o5) v(o6) v(same4) v(opp4) v(same5) v(opp5) v(half)
tran 1p 1.8n
meas tran tk when v(o4)=v(half) fall=1
meas tran tk1 when v(o5)=v(half) rise=1
meas tran tk2 when v(o6)=v(half) fall=1
meas tran start_even when v(opp4)=v(half) rise=1
meas tran stop_even when v(same4)=v(half) fall=1
meas tran start_odd when v(same5)=v(half) rise=1
meas tran stop_odd when v(opp5)=v(half) fall=1
let vddd_low_v = 2*v(half)[0]
let delta_low_ps = (tk2 - tk) / 2 * 1e12
let start_even_low_ps = (start_even - tk) * 1e12
let start_odd_low_ps = (start_odd - tk1) * 1e12
let start_skew_low_ps = start_even_low_ps - start_odd_low_ps
let stop_even_low_ps = (stop_even - tk) * 1e12
let stop_odd_low_ps = (stop_odd - tk1) * 1e12
let stop_skew_low_ps = stop_even_low_ps - stop_odd_low_ps
print vddd_low_v delta_low_ps
print start_even_low_ps start_odd_low_ps start_skew_low_ps
print stop_even_low_ps stop_odd_low_ps stop_skew_low_ps

alterparam point=1
reset
tran 1p 1.8n
meas tran tk when v(o4)=v(half) fall=1
meas tran tk1 when v(o5)=v(half) rise=1
meas tran tk2 when v(o6)=v(half) fall=1
meas tran start_even when v(opp4)=v(half) rise=1
meas tran stop_even when v(same4)=v(half) fall=1
meas tran start_odd when v(same5)=v(half) rise=1
meas tran stop_odd when v(opp5)=v(half) fall=1
let vddd_mid_v = 2*v(half)[0]
let delta_mid_ps = (tk2 - tk) / 2 * 1e12
let start_even_mid_ps = (start_even - tk) * 1e12
let start_odd_mid_ps = (start_odd - tk1) * 1e12
let start_skew_mid_ps = start_even_mid_ps - start_odd_mid_ps
let stop_even_mid_ps = (stop_even - tk) * 1e12
let stop_odd_mid_ps = (stop_odd - tk1) * 1e12
let stop_skew_mid_ps = stop_even_mid_ps - stop_odd_mid_ps
print vddd_mid_v delta_mid_ps
print start_even_mid_ps start_odd_mid_ps start_skew_mid_ps
print stop_even_mid_ps stop_odd_mid_ps stop_skew_mid_ps

alterparam point=2
reset
tran 1p 1.8n
meas tran tk when v(o4)=v(half) fall=1
meas tran tk1 when v(o5)=v(half) rise=1
meas tran tk2 when v(o6)=v(half) fall=1
meas tran start_even when v(opp4)=v(half) rise=1
meas tran stop_even when v(same4)=v(half) fall=1
meas tran start_odd when v(same5)=v(half) rise=1
meas tran stop_odd when v(opp5)=v(half) fall=1
let vddd_high_v = 2*v(half)[0]
let delta_high_ps = (tk2 - tk) / 2 * 1e12
let start_even_high_ps = (start_even - tk) * 1e12
let start_odd_high_ps = (start_odd - tk1) * 1e12
let start_skew_high_ps = start_even_high_ps - start_odd_high_ps
let stop_even_high_ps = (stop_even - tk) * 1e12
let stop_odd_high_ps = (stop_odd - tk1) * 1e12
let stop_skew_high_ps = stop_even_high_ps - stop_odd_high_ps
print vddd_high_v delta_high_ps
print start_even_high_ps start_odd_high_ps start_skew_high_ps
print stop_even_high_ps stop_odd_high_ps stop_skew_high_ps
.endc
.end
