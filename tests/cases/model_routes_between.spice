* a core and a route load that joins two nodes of the model rather than a node and vss
.subckt core rfin rfout s1 s2 d1 d2 x vb1 ib3 ib5 vb6 g1r g2r xr vdd vss
Cw0 d1 vss 2f
.ends
.subckt route_loads s1 s2 d1 d2 x vss
cr_d1 d1 x 20f
.ends
