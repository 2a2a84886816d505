* replica of the stacked pair, scaled down by n = 2

.subckt replica g1 g2 xr vdd vss
* half of m1: same 5 um fingers, so the current density and vth match the core
xm1r xr g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* half of m2: same 5 um fingers
xm2r xr g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=75 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
.ends replica
