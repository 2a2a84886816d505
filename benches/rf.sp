* jolcg S-parameters from 0.1 to 20 GHz and noise at 3.7 GHz and over the band, logic held at the calibrated code

* corner, supplies and the held levels, written into the run folder by jolcg_bench.tcl
.include "common.spice"
.include "held_logic.spice"

* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut vdd vss rfin rfout iref rref en lg_code0 lg_code1 lg_code2 lg_code3 lg_code4 lg_half lg_cal lg_track lg_rst lg_step lg_strobe cmp jolcg

.control
sp lin 399 0.1g 20g
wrdata sp.txt S_1_1 S_1_2 S_2_1 S_2_2
noise v(rfout) vport1 lin 1 3.7e9 3.7e9 1
setplot noise1
print all
* the band's noise for the datasheet, after the summary that the figures read
noise v(rfout) vport1 lin 21 3.2e9 4.2e9
setplot noise2
wrdata noise.txt inoise_spectrum
.endc
.end
