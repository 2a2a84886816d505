* extracted netlist with a broken value
.subckt core d1 s1 vss
Cw0 d1 s1 1.25e-15
Cw1 s1 d1 0.5x-15
.ends core
