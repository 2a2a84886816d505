* jolcg gm bench: the whole circuit again from EN, with OVR high and TRIM at the calibrated code

* corner, supplies and the logic with its override, written into the run folder by jolcg_bench.tcl
.include "common.spice"
.include "override_logic.spice"

rsource rfin 0 50
rload rfout 0 50
xdut vdd vss rfin rfout iref rref en lg_code0 lg_code1 lg_code2 lg_code3 lg_code4 lg_half lg_cal lg_track lg_rst lg_step lg_strobe cmp jolcg

.control
save @m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_01v8[gm] v(lg_done)
tran 20p 0.65u 0 1n
wrdata override.txt @m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xpair.xm2.msky130_fd_pr__pfet_01v8[gm] v(lg_done)
.endc
.end
