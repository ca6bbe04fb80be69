* sonedge PA and matching network, Gaussian pulse at 7.0 GHz into 50 ohms
.include ../circuits/levels/se_pa.spice
.include ../circuits/levels/se_rf.spice
vdd vdd 0 {vdd}
vcomb vcomb 0 {vdd}
rl rfout 0 50

* PA and output network
xpa dn0_0 dn0_1 dn0_2 dn0_3 dn1_0 dn1_1 dn1_2 dn1_3 up0_0 up0_1 up0_2 up0_3 up1_0 up1_1 up1_2 up1_3 park drain vdd 0 se_pa
xrf drain rfout 0 se_rf

* park from the sequencer, released 2 ns before the first impulse and set 2 ns after the last
* park corners on whole picoseconds, a fractional breakpoint there stopped the transient
vpark park 0 pwl(0 {vdd} 475p {vdd} 525p 0 6761p 0 6811p {vdd})

* combiner outputs, each a small inverter driven by a 20 ps edge
vs_dn0_0 s_dn0_0 0 pwl(0 {vdd} 2490.0p {vdd} 2510.0p 0 2561.4p 0 2581.4p {vdd} 3061.4p {vdd} 3081.4p 0 3132.9p 0 3152.9p {vdd} 3347.1p {vdd} 3367.1p 0 3418.6p 0 3438.6p {vdd} 3632.9p {vdd} 3652.9p 0 3704.3p 0 3724.3p {vdd} 3918.6p {vdd} 3938.6p 0 3990.0p 0 4010.0p {vdd} 4204.3p {vdd} 4224.3p 0 4275.7p 0 4295.7p {vdd})
xmp_dn0_0 dn0_0 s_dn0_0 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn0_0 dn0_0 s_dn0_0 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_dn0_1 s_dn0_1 0 pwl(0 {vdd} 2775.7p {vdd} 2795.7p 0 2847.1p 0 2867.1p {vdd} 3061.4p {vdd} 3081.4p 0 3132.9p 0 3152.9p {vdd} 3632.9p {vdd} 3652.9p 0 3704.3p 0 3724.3p {vdd} 3918.6p {vdd} 3938.6p 0 3990.0p 0 4010.0p {vdd} 4490.0p {vdd} 4510.0p 0 4561.4p 0 4581.4p {vdd})
xmp_dn0_1 dn0_1 s_dn0_1 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn0_1 dn0_1 s_dn0_1 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_dn0_2 s_dn0_2 0 pwl(0 {vdd} 3061.4p {vdd} 3081.4p 0 3132.9p 0 3152.9p {vdd} 3347.1p {vdd} 3367.1p 0 3418.6p 0 3438.6p {vdd} 3632.9p {vdd} 3652.9p 0 3704.3p 0 3724.3p {vdd} 4204.3p {vdd} 4224.3p 0 4275.7p 0 4295.7p {vdd})
xmp_dn0_2 dn0_2 s_dn0_2 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn0_2 dn0_2 s_dn0_2 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_dn0_3 s_dn0_3 0 pwl(0 {vdd} 3347.1p {vdd} 3367.1p 0 3418.6p 0 3438.6p {vdd} 3632.9p {vdd} 3652.9p 0 3704.3p 0 3724.3p {vdd} 3918.6p {vdd} 3938.6p 0 3990.0p 0 4010.0p {vdd})
xmp_dn0_3 dn0_3 s_dn0_3 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn0_3 dn0_3 s_dn0_3 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_dn1_0 s_dn1_0 0 pwl(0 {vdd} 2632.9p {vdd} 2652.9p 0 2704.3p 0 2724.3p {vdd} 3490.0p {vdd} 3510.0p 0 3561.4p 0 3581.4p {vdd} 4347.1p {vdd} 4367.1p 0 4418.6p 0 4438.6p {vdd} 4632.9p {vdd} 4652.9p 0 4704.3p 0 4724.3p {vdd})
xmp_dn1_0 dn1_0 s_dn1_0 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn1_0 dn1_0 s_dn1_0 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_dn1_1 s_dn1_1 0 pwl(0 {vdd} 3204.3p {vdd} 3224.3p 0 3275.7p 0 3295.7p {vdd} 3490.0p {vdd} 3510.0p 0 3561.4p 0 3581.4p {vdd} 3775.7p {vdd} 3795.7p 0 3847.1p 0 3867.1p {vdd} 4347.1p {vdd} 4367.1p 0 4418.6p 0 4438.6p {vdd})
xmp_dn1_1 dn1_1 s_dn1_1 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn1_1 dn1_1 s_dn1_1 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_dn1_2 s_dn1_2 0 pwl(0 {vdd} 2918.6p {vdd} 2938.6p 0 2990.0p 0 3010.0p {vdd} 3490.0p {vdd} 3510.0p 0 3561.4p 0 3581.4p {vdd} 3775.7p {vdd} 3795.7p 0 3847.1p 0 3867.1p {vdd})
xmp_dn1_2 dn1_2 s_dn1_2 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn1_2 dn1_2 s_dn1_2 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_dn1_3 s_dn1_3 0 pwl(0 {vdd} 3204.3p {vdd} 3224.3p 0 3275.7p 0 3295.7p {vdd} 3490.0p {vdd} 3510.0p 0 3561.4p 0 3581.4p {vdd} 3775.7p {vdd} 3795.7p 0 3847.1p 0 3867.1p {vdd} 4061.4p {vdd} 4081.4p 0 4132.9p 0 4152.9p {vdd})
xmp_dn1_3 dn1_3 s_dn1_3 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_dn1_3 dn1_3 s_dn1_3 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up0_0 s_up0_0 0 pwl(0 {vdd} 2561.4p {vdd} 2581.4p 0 2632.9p 0 2652.9p {vdd} 2847.1p {vdd} 2867.1p 0 2918.6p 0 2938.6p {vdd} 3704.3p {vdd} 3724.3p 0 3775.7p 0 3795.7p {vdd} 4561.4p {vdd} 4581.4p 0 4632.9p 0 4652.9p {vdd})
xmp_up0_0 up0_0 s_up0_0 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up0_0 up0_0 s_up0_0 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up0_1 s_up0_1 0 pwl(0 {vdd} 2847.1p {vdd} 2867.1p 0 2918.6p 0 2938.6p {vdd} 3418.6p {vdd} 3438.6p 0 3490.0p 0 3510.0p {vdd} 3704.3p {vdd} 3724.3p 0 3775.7p 0 3795.7p {vdd} 3990.0p {vdd} 4010.0p 0 4061.4p 0 4081.4p {vdd})
xmp_up0_1 up0_1 s_up0_1 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up0_1 up0_1 s_up0_1 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up0_2 s_up0_2 0 pwl(0 {vdd} 3418.6p {vdd} 3438.6p 0 3490.0p 0 3510.0p {vdd} 3704.3p {vdd} 3724.3p 0 3775.7p 0 3795.7p {vdd} 4275.7p {vdd} 4295.7p 0 4347.1p 0 4367.1p {vdd})
xmp_up0_2 up0_2 s_up0_2 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up0_2 up0_2 s_up0_2 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up0_3 s_up0_3 0 pwl(0 {vdd} 3132.9p {vdd} 3152.9p 0 3204.3p 0 3224.3p {vdd} 3418.6p {vdd} 3438.6p 0 3490.0p 0 3510.0p {vdd} 3704.3p {vdd} 3724.3p 0 3775.7p 0 3795.7p {vdd} 3990.0p {vdd} 4010.0p 0 4061.4p 0 4081.4p {vdd})
xmp_up0_3 up0_3 s_up0_3 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up0_3 up0_3 s_up0_3 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up1_0 s_up1_0 0 pwl(0 {vdd} 2990.0p {vdd} 3010.0p 0 3061.4p 0 3081.4p {vdd} 3275.7p {vdd} 3295.7p 0 3347.1p 0 3367.1p {vdd} 3561.4p {vdd} 3581.4p 0 3632.9p 0 3652.9p {vdd} 3847.1p {vdd} 3867.1p 0 3918.6p 0 3938.6p {vdd} 4132.9p {vdd} 4152.9p 0 4204.3p 0 4224.3p {vdd} 4704.3p {vdd} 4724.3p 0 4775.7p 0 4795.7p {vdd})
xmp_up1_0 up1_0 s_up1_0 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up1_0 up1_0 s_up1_0 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up1_1 s_up1_1 0 pwl(0 {vdd} 2704.3p {vdd} 2724.3p 0 2775.7p 0 2795.7p {vdd} 3275.7p {vdd} 3295.7p 0 3347.1p 0 3367.1p {vdd} 3561.4p {vdd} 3581.4p 0 3632.9p 0 3652.9p {vdd} 4132.9p {vdd} 4152.9p 0 4204.3p 0 4224.3p {vdd} 4418.6p {vdd} 4438.6p 0 4490.0p 0 4510.0p {vdd})
xmp_up1_1 up1_1 s_up1_1 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up1_1 up1_1 s_up1_1 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up1_2 s_up1_2 0 pwl(0 {vdd} 2990.0p {vdd} 3010.0p 0 3061.4p 0 3081.4p {vdd} 3561.4p {vdd} 3581.4p 0 3632.9p 0 3652.9p {vdd} 3847.1p {vdd} 3867.1p 0 3918.6p 0 3938.6p {vdd} 4132.9p {vdd} 4152.9p 0 4204.3p 0 4224.3p {vdd})
xmp_up1_2 up1_2 s_up1_2 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up1_2 up1_2 s_up1_2 0 0 sg13_lv_nmos w=0.5u l=0.13u
vs_up1_3 s_up1_3 0 pwl(0 {vdd} 3275.7p {vdd} 3295.7p 0 3347.1p 0 3367.1p {vdd} 3561.4p {vdd} 3581.4p 0 3632.9p 0 3652.9p {vdd} 3847.1p {vdd} 3867.1p 0 3918.6p 0 3938.6p {vdd})
xmp_up1_3 up1_3 s_up1_3 vcomb vcomb sg13_lv_pmos w=1u l=0.13u
xmn_up1_3 up1_3 s_up1_3 0 0 sg13_lv_nmos w=0.5u l=0.13u

.option method=gear reltol=1e-4
.save v(rfout) v(drain) v(vdd) i(vdd) v(xpa.xc0_0.gn) v(xpa.xc1_0.gn) v(xpa.xc2_0.gn) v(xpa.xc3_0.gn) v(xpa.xc0_0.gp) v(xpa.xc1_0.gp) v(xpa.xc2_0.gp) v(xpa.xc3_0.gp)
.tran 0.5p 11285.7p 0 2p

.control
run
let t_fall = 5.00000e-10
let t_first = 2.50000e-09
let t_last = 4.78571e-09
let t_rise = 6.78600e-09

* output energy and drawn energy over the released window
let p_out = v(rfout)*v(rfout)/50
let p_vdd = -v(vdd)*i(vdd)
let p_drawn = (p_vdd + abs(p_vdd))/2
meas tran e_out integ p_out from=$&t_fall to=$&t_rise
meas tran e_drawn integ p_drawn from=$&t_fall to=$&t_rise
meas tran drain_max max v(drain) from=$&t_fall to=$&t_rise
meas tran rf_max max v(rfout) from=$&t_fall to=$&t_rise
meas tran rf_min min v(rfout) from=$&t_fall to=$&t_rise

* park slopes at the drain
let t_a = t_fall + 0.1n
let t_b = t_first - 0.1n
meas tran vrel_a find v(drain) at=$&t_a
meas tran vrel_b find v(drain) at=$&t_b
let t_c = t_rise + 1n
let t_d = t_rise + 4n
meas tran vret_c find v(drain) at=$&t_c
meas tran vret_d find v(drain) at=$&t_d

let energy_pj = e_out*1e12
let drawn_pj = e_drawn*1e12
let drain_peak_v = drain_max
let rfout_pp_v = rf_max - rf_min
let park_release_vpns = (vrel_b - vrel_a)/((t_b - t_a)*1e9)
let park_return_vpns = (vret_d - vret_c)/3
let park_tau_ns = 3/ln(vret_c/vret_d)
print energy_pj drawn_pj drain_peak_v rfout_pp_v park_release_vpns park_return_vpns park_tau_ns

* break-before-make: both kinds of PA device above 0.4 V of gate drive
linearize v(vdd) v(rfout) v(xpa.xc0_0.gn) v(xpa.xc1_0.gn) v(xpa.xc2_0.gn) v(xpa.xc3_0.gn) v(xpa.xc0_0.gp) v(xpa.xc1_0.gp) v(xpa.xc2_0.gp) v(xpa.xc3_0.gp)
let vsup = v(vdd)[0]
let on_n = 0*time
let on_p = 0*time

let on_n = on_n + (v(xpa.xc0_0.gn) gt 0.4)
let on_n = on_n + (v(xpa.xc1_0.gn) gt 0.4)
let on_n = on_n + (v(xpa.xc2_0.gn) gt 0.4)
let on_n = on_n + (v(xpa.xc3_0.gn) gt 0.4)
let on_p = on_p + (v(xpa.xc0_0.gp) lt vsup-0.4)
let on_p = on_p + (v(xpa.xc1_0.gp) lt vsup-0.4)
let on_p = on_p + (v(xpa.xc2_0.gp) lt vsup-0.4)
let on_p = on_p + (v(xpa.xc3_0.gp) lt vsup-0.4)
let both = (on_n gt 0) * (on_p gt 0)
let dt = time[1] - time[0]
let npts = length(time)
let run_len = 0
let run_max = 0
let i = 0
while i < npts
  if both[i] > 0
    let run_len = run_len + 1
    if run_len > run_max
      let run_max = run_len
    end
  else
    let run_len = 0
  end
  let i = i + 1
end

* carrier from the zero crossings inside the half-peak envelope
let vr = v(rfout)
let half = 0.5*vecmax(abs(vr))
let i = 0
let t_in = -1
let t_out = -1
while i < npts
  if abs(vr[i]) > half
    if t_in < 0
      let t_in = time[i]
    end
    let t_out = time[i]
  end
  let i = i + 1
end
let ncross = 0
let t_c1 = 0
let t_cn = 0
let i = 1
while i < npts
  if time[i] > t_in
    if time[i] < t_out
      if vr[i-1]*vr[i] < 0
        let tc = time[i-1] + dt*vr[i-1]/(vr[i-1]-vr[i])
        if ncross eq 0
          let t_c1 = tc
        end
        let t_cn = tc
        let ncross = ncross + 1
      end
    end
  end
  let i = i + 1
end

let fc_ghz = (ncross-1)/(2*(t_cn-t_c1))/1e9
let crossings = ncross
let overlap_ps = run_max*dt*1e12
print fc_ghz crossings overlap_ps
.endc
.end
