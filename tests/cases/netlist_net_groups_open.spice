* the core is never closed
.subckt core a vss
X0 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
