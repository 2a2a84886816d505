* jolcg: the whole lna with its calibration path
* the lg_ ports come from the calibration logic, cmp goes back to it

.subckt jolcg vdd vss rfin rfout iref rref en lg_code0 lg_code1 lg_code2 lg_code3 lg_code4 lg_half lg_cal
+ lg_track lg_rst lg_step lg_strobe cmp

* logic drivers
* two kit inverters a signal give both polarities with real edges
xinv_en_b en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_2
xinv_en en_b vss vss vdd vdd en_i sky130_fd_sc_hd__inv_2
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
xinv_half_b lg_half vss vss vdd vdd half_b sky130_fd_sc_hd__inv_2
xinv_half half_b vss vss vdd vdd half sky130_fd_sc_hd__inv_2
xinv_cal_b lg_cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xinv_cal cal_b vss vss vdd vdd cal sky130_fd_sc_hd__inv_2
xinv_track_b lg_track vss vss vdd vdd track_b sky130_fd_sc_hd__inv_2
xinv_track track_b vss vss vdd vdd track sky130_fd_sc_hd__inv_2
xinv_rst_b lg_rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_2
xinv_rst rst_b vss vss vdd vdd rst sky130_fd_sc_hd__inv_2
xinv_step_b lg_step vss vss vdd vdd step_b sky130_fd_sc_hd__inv_2
xinv_step step_b vss vss vdd vdd step sky130_fd_sc_hd__inv_2
xinv_strobe_b lg_strobe vss vss vdd vdd strobe_b sky130_fd_sc_hd__inv_2
xinv_strobe strobe_b vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2

* bias and dac
xbias iref en_i en_b cal_b nbias vb6 ib5 vcm vdd vss bias
xidac code0 code0_b code1 code1_b code2 code2_b code3 code3_b code4 code4_b half half_b cal cal_b en_i en_b
+ nbias vb1 ib3 istep_ref istep_xr vdd vss idac

* gm sensing and comparator
xsense vb1 g1r g2r xr rref istep_ref istep_xr vcm inp inn track track_b rst rst_b step step_b cal cal_b vdd vss gm_sense
xcomparator inp inn strobe cmp vdd vss strongarm

* signal path
xcore rfin rfout s1 s2 d1 d2 x vb1 ib3 ib5 vb6 g1r g2r xr vdd vss core

* routes from the core to the coils
xroutes s1 s2 d1 d2 x vss route_loads

* coils, outside the drawn core
xl1 s1 vss ind_q8 l=8n
xl3 vdd s2 ind_q8 l=8n
xl2 d1 x ind_q8 l=15.5n
xl4 x d2 ind_q8 l=6.25n

* wire load estimate
* rref and iref reach the pads
cw_rref rref vss 100f
cw_iref iref vss 50f
cw_vb1 vb1 vss 30f
cw_xr xr vss 20f

.ends jolcg
