* replica of the stacked pair, scaled down by n = 2

.subckt replica g1 g2 xr vdd vss
* half of m1: same 5 um fingers, so the current density and vth match the core
xm1r xr g1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* half of m2
xm2r xr g2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends replica
