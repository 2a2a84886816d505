* a core without the routes to the coils
.subckt core rfin rfout s1 s2 d1 d2 x vb1 ib3 ib5 vb6 g1r g2r xr vdd vss
Cw0 d1 vss 2f
.ends
