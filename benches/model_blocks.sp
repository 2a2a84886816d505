* model bench: signal-path blocks on the schematic at the held code
* setup.sp holds the corner's models, the cells and the parameters vdd, code0 to code4,
* wiring.sp the extracted core's wiring capacitors on the blocks' nets, and passives.sp a copy of
* each resistor and capacitor of the blocks with a source across it

.include setup.sp

.include model_bias.sp
.include wiring.sp

* signal path, driven from 50 ohm and loaded by 50 ohm
vsource source 0 dc 0 ac 2
rsource source rfin 50
xpair rfin s1 s2 d1 d2 x vb1 vdd vss input_pair
xgain d1 d2 y ib3 vdd vss gain_stage
xbuffer y rfout ib5 vb6 vdd vss buffer
xl1 s1 vss ind_q8 l=8n
xl3 vdd s2 ind_q8 l=8n
xl2 d1 x ind_q8 l=15.5n
xl4 x d2 ind_q8 l=6.25n
xroutes s1 s2 d1 d2 x vss route_loads
rload rfout 0 50

* passives of the path, each alone as the netlist gives it
.include passives.sp

.control
op
print all
show m.xpair.xm1.msky130_fd_pr__nfet_01v8 : id gm gmbs gds cgs cgd cgb cgso cgdo capbs capbd cbs cbd
show m.xpair.xm2.msky130_fd_pr__pfet_01v8 : gm gmbs gds cgs cgd cgb cgso cgdo capbs capbd cbs cbd
show m.xgain.xm3.msky130_fd_pr__nfet_01v8 : gm gmbs gds cgs cgd cgb cgso cgdo capbs capbd cbs cbd
show m.xgain.xm4.msky130_fd_pr__pfet_01v8 : gm gmbs gds cgs cgd cgb cgso cgdo capbs capbd cbs cbd
show m.xbuffer.xm5.msky130_fd_pr__nfet_01v8 : gm gmbs gds cgs cgd cgb cgso cgdo capbs capbd cbs cbd
show m.xbuffer.xm6.msky130_fd_pr__nfet_01v8 : gm gmbs gds cgs cgd cgb cgso cgdo capbs capbd cbs cbd
ac lin 1 3.7g 3.7g
print all
.endc
.end
