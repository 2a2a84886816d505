* core drawn and flat; input_pair is named only outside it
.SUBCKT core rfin vss
X0 rfin a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
C0 rfin vss 1f
.ENDS
.subckt top rfin vss
xcore rfin vss core
xother rfin vss input_pair
.ends
