* buffer: nmos source follower into 50 ohm, its sink driven from the follower's drain

.subckt buffer y rfout ib5 vb6 vdd vss

* follower
* 1 pf passes 0.9 of y to the follower gate
xc8 y g6 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* vb6 draws no current through the 20 kohm
xr6 g6 vb6 vss sky130_fd_pr__res_high_po w=0.35 l=19.13
* 24 fingers of 5 um, about 45 ms at 5.7 ma
xm6 d6 g6 out vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* drain sense
* 48 ohm turns a fall of the follower current into a rise at d6, which cf passes to the sink,
* so the sink takes the negative half of the load current and m6 no longer cuts off.
* the strips are 1.4 times as long as for 3 um sink fingers (39 ohm), which holds the
* loop gain with the narrower sink.
* four strips keep the density near 0.25 ma/um, and d6 stays 1.0 v above out at ss_cold
xrd1 vdd d6 vss sky130_fd_pr__res_high_po w=5.73 l=2.1
xrd2 vdd d6 vss sky130_fd_pr__res_high_po w=5.73 l=2.1
xrd3 vdd d6 vss sky130_fd_pr__res_high_po w=5.73 l=2.1
xrd4 vdd d6 vss sky130_fd_pr__res_high_po w=5.73 l=2.1
* 1 pf, larger than the gate of m5, so that most of the swing at d6 reaches it
xcf d6 g5 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* sink mirror
* l = 0.3 because out sits 0.4 v below the diode, and at l = 0.15 the ratio fell by a quarter
xm5d ib5 ib5 vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 kohm carries the mirror's dc to m5 and keeps cf off the diode
xr5 g5 ib5 vss sky130_fd_pr__res_high_po w=0.35 l=19.13
* 100 fingers of the diode, 5.7 ma from the fixed 64 ua. 2 um fingers rather than 3 um lower
* gm/id by a fifth, and with it the sink's noise current, at 25 mv more vdsat
xm5 out g5 vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=200 nf=100 ad=29 as=29.58 pd=229 ps=233.58

* output coupling
* 3.6 pf, 12 ohm at 3.7 ghz
xcouta out rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcoutb out rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* dc reference of the pin, which also keeps |s22| below 0.94 at 0.1 ghz
xrout rfout vss vss sky130_fd_pr__res_high_po w=0.69 l=3.13

.ends buffer
