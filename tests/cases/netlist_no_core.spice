* a cell whose name starts like the core's
.subckt core_s21 rfin vss
xpair rfin vss input_pair
.ends
