* sonedge PA: phases merged per bit, cells repeated by weight, park
.subckt se_pa dn0_0 dn0_1 dn0_2 dn0_3 dn1_0 dn1_1 dn1_2 dn1_3 up0_0 up0_1 up0_2 up0_3 up1_0 up1_1 up1_2 up1_3 park drain vpwr vss
xpark park parkb drain vpwr vss se_pa_park
* bit 0
xmdn0 dn0_0 dn1_0 park dn0 vpwr vss se_pa_merge
xmup0 up0_0 up1_0 park up0 vpwr vss se_pa_merge
xc0_0 dn0 up0 drain vpwr vss se_pa_cell
* bit 1
xmdn1 dn0_1 dn1_1 park dn1 vpwr vss se_pa_merge
xmup1 up0_1 up1_1 park up1 vpwr vss se_pa_merge
xc1_0 dn1 up1 drain vpwr vss se_pa_cell
xc1_1 dn1 up1 drain vpwr vss se_pa_cell
* bit 2
xmdn2 dn0_2 dn1_2 park dn2 vpwr vss se_pa_merge
xmup2 up0_2 up1_2 park up2 vpwr vss se_pa_merge
xc2_0 dn2 up2 drain vpwr vss se_pa_cell
xc2_1 dn2 up2 drain vpwr vss se_pa_cell
xc2_2 dn2 up2 drain vpwr vss se_pa_cell
xc2_3 dn2 up2 drain vpwr vss se_pa_cell
* bit 3
xmdn3 dn0_3 dn1_3 park dn3 vpwr vss se_pa_merge
xmup3 up0_3 up1_3 park up3 vpwr vss se_pa_merge
xc3_0 dn3 up3 drain vpwr vss se_pa_cell
xc3_1 dn3 up3 drain vpwr vss se_pa_cell
xc3_2 dn3 up3 drain vpwr vss se_pa_cell
xc3_3 dn3 up3 drain vpwr vss se_pa_cell
xc3_4 dn3 up3 drain vpwr vss se_pa_cell
xc3_5 dn3 up3 drain vpwr vss se_pa_cell
xc3_6 dn3 up3 drain vpwr vss se_pa_cell
xc3_7 dn3 up3 drain vpwr vss se_pa_cell
* estimated wiring; the smaller bits carry dummy load so every merge sees eight cells
cw_dn0 dn0 vss 11.1f
cw_up0 up0 vss 24.4f
cw_dn1 dn1 vss 9.8f
cw_up1 up1 vss 21.2f
cw_dn2 dn2 vss 7.2f
cw_up2 up2 vss 14.8f
cw_dn3 dn3 vss 2.0f
cw_up3 up3 vss 2.0f
.ends se_pa
