* route_loads: estimated routes from the core's edge to the coils
* the routes belong to no drawn cell, so every run of the circuit carries them, extracted or schematic

.subckt route_loads s1 s2 d1 d2 x vss
* the estimate of each route, as for the schematic wire loads
cr_s1 s1 vss 20f
cr_s2 s2 vss 20f
cr_d1 d1 vss 20f
cr_d2 d2 vss 20f
cr_x x vss 20f
.ends route_loads
