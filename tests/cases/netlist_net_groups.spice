* flat core with a buffer sink, a follower and a pair finger
.subckt core rfin out g5 d6 vdd vss
X0 out g5 vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.3
X1 vss g5 out vss sky130_fd_pr__nfet_01v8 w=3
+ l=0.3
X2 vdd d6 vss sky130_fd_pr__res_high_po_5p73 l=1.5
X3 d6 g5 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X4 d6 g6 out vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 g5 ib5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X6 rfin vss vss sky130_fd_pr__res_high_po_0p69 l=3.13
Cw0 g5 vss 1.2e-15
.ends core
.subckt other g5 vss
X0 vss g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
