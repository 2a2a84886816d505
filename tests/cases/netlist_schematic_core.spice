* core on its blocks
.subckt input_pair rfin vss
r1 rfin vss 50
.ends
.subckt core rfin vss
xpair rfin vss input_pair
.ends
