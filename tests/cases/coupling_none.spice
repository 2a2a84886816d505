* extracted netlist without capacitors
.subckt core d1 s1 vss
X0 s1 vb1 d1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends core
