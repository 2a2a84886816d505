* model bench: the extracted chain's s-parameters at the held code

* corner, supplies and the held levels, written into the run folder by model.tcl
.include "common.spice"
.include "held_logic.spice"

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut vdd vss rfin rfout iref rref en lg_code0 lg_code1 lg_code2 lg_code3 lg_code4 lg_half lg_cal lg_track lg_rst lg_step lg_strobe cmp jolcg

.control
sp lin 401 0.1g 20.1g
wrdata chain_sp.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
