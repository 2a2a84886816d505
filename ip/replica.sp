* replica of the stacked pair, scaled down by n = 2

.subckt replica g1 g2 xr vdd vss
* half of m1: same 5 um fingers, so the current density and vth match the core
xm1r xr g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9
* half of m2: same 5 um fingers
xm2r xr g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=75 nf=15 ad=21.75 as=21.75 pd=158.7 ps=158.7
.ends replica
