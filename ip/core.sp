* core: the drawn part of the signal path

.subckt core rfin rfout s1 s2 d1 d2 x vb1 ib3 ib5 vb6 g1r g2r xr vdd vss

xpair rfin s1 s2 d1 d2 x vb1 vdd vss input_pair
xreplica g1r g2r xr vdd vss replica
xgain d1 d2 y ib3 vdd vss gain_stage
xbuffer y rfout ib5 vb6 vdd vss buffer

.ends core
