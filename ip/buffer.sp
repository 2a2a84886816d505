* buffer: nmos source follower into 50 ohm

.subckt buffer y rfout ib5 vb6 vdd vss

* follower
* 1 pf passes 0.9 of y to the follower gate
xc8 y g6 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* vb6 draws no current through the 20 kohm
xr6 g6 vb6 vss sky130_fd_pr__res_high_po w=0.35 l=19.13
* 24 fingers of 5 um, about 50 ms at 6.8 ma
xm6 vdd g6 out vss sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* sink mirror
* l = 0.3 because out sits 0.4 v below the diode, and at l = 0.15 the ratio fell by a quarter
xm5d ib5 ib5 vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 120 fingers of the diode, 6.8 ma from the fixed 64 ua, 1.4 times the peak load current at -18 dbm
xm5 out ib5 vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=360 nf=120 ad=52.2 as=53.07 pd=394.8 ps=401.38

* output coupling
* 3.6 pf, 12 ohm at 3.7 ghz
xcouta out rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcoutb out rfout sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* dc reference of the pin, which also keeps |s22| below 0.94 at 0.1 ghz
xrout rfout vss vss sky130_fd_pr__res_high_po w=0.69 l=3.13

.ends buffer
