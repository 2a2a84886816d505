* extracted netlist with capacitors in both orders
.subckt core d1 s1 d2 s2 vss
X0 s1 vb1 d1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
Cw0 d1 s1 1.25e-15
Cw1 s1 d1 0.5e-15
Cw2 d1 vss 8.0e-15
Cw3 s2 d2 3.0f
Cw4 d2 s2 400a
Cw5 d2 vss 2e-14
.ends core
