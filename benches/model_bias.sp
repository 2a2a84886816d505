* supplies, bias reference and the logic holding its code, for the model bench's block decks

vdd vdd 0 {vdd}
vss vss 0 0
iiref 0 iref 20u
riref iref 0 1meg

* logic levels through the kit inverters, as in the top
ven lg_en 0 {vdd}
vcal lg_cal 0 0
vhalf lg_half 0 {vdd}
vcode0 lg_code0 0 {vdd*code0}
vcode1 lg_code1 0 {vdd*code1}
vcode2 lg_code2 0 {vdd*code2}
vcode3 lg_code3 0 {vdd*code3}
vcode4 lg_code4 0 {vdd*code4}
xinv_en_b lg_en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_2
xinv_en en_b vss vss vdd vdd en sky130_fd_sc_hd__inv_2
xinv_cal_b lg_cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xinv_cal cal_b vss vss vdd vdd cal sky130_fd_sc_hd__inv_2
xinv_half_b lg_half vss vss vdd vdd half_b sky130_fd_sc_hd__inv_2
xinv_half half_b vss vss vdd vdd half sky130_fd_sc_hd__inv_2
xinv_code0_b lg_code0 vss vss vdd vdd code0_b sky130_fd_sc_hd__inv_2
xinv_code0 code0_b vss vss vdd vdd code0 sky130_fd_sc_hd__inv_2
xinv_code1_b lg_code1 vss vss vdd vdd code1_b sky130_fd_sc_hd__inv_2
xinv_code1 code1_b vss vss vdd vdd code1 sky130_fd_sc_hd__inv_2
xinv_code2_b lg_code2 vss vss vdd vdd code2_b sky130_fd_sc_hd__inv_2
xinv_code2 code2_b vss vss vdd vdd code2 sky130_fd_sc_hd__inv_2
xinv_code3_b lg_code3 vss vss vdd vdd code3_b sky130_fd_sc_hd__inv_2
xinv_code3 code3_b vss vss vdd vdd code3 sky130_fd_sc_hd__inv_2
xinv_code4_b lg_code4 vss vss vdd vdd code4_b sky130_fd_sc_hd__inv_2
xinv_code4 code4_b vss vss vdd vdd code4 sky130_fd_sc_hd__inv_2

* bias and dac
* the step copies run into resistors near the voltage that rref gives them
xbias iref en en_b cal_b nbias vb6 ib5 vcm vdd vss bias
xidac code0 code0_b code1 code1_b code2 code2_b code3 code3_b code4 code4_b half half_b cal cal_b en en_b
+ nbias vb1 ib3 istep_ref istep_xr vdd vss idac
rstep_ref istep_ref vss 1k
rstep_xr istep_xr vss 1k
