* a core with a few wiring capacitors, for the model's wiring test
.subckt input_pair rfin s1 s2 d1 d2 x vb1 vdd vss
Cw9 d1 vss 5f
.ends
.subckt core rfin rfout s1 s2 d1 d2 x vb1 ib3 ib5 vb6 g1r g2r xr vdd vss
X0 d1 vb1 s1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
Cw0 d1 vss 2f
Cw1 vdd d1 3f
Cw2 d1 s1 1.5f
Cw3 s1 d1 0.5f
Cw4 vdd vss 100f
Cw5 xgain_g3 y 4e-15
Cw6 d2 d2 7f
.ends
.subckt route_loads s1 s2 d1 d2 x vss
cr_s1 s1 vss 20f
cr_x vss x 7f
.ends
