* a source inside the core has nets that no group rule knows
.subckt core a vss
X0 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
vbad a vss 0
.ends core
