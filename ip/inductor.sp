* ind_q8: lumped inductor, Q = 8 at 3.7 GHz
* the loss is a parallel resistance rp = 8 w0 l, so the coil has no dc drop
* and the replica sees its sources at the rails

.subckt ind_q8 a b l=7.6n
l1 a b {l}
r1 a b {8*2*3.14159265*3.7e9*l}
.ends ind_q8
