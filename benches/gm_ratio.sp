* replica against pair: gm of each device at one fixed dc bias

* gates and drains of the pair and the replica at the same voltages, about 1 ma in m1 and
* m2 at tt, and the gain stage and buffer at the currents of the core bench
.param vgate_n = 0.8
.param vgate_p = {vdd - 0.85}
.param vdrain = 0.9
.param iib3 = 60.37u
.param iib5 = 61.15u
.param ivb6 = 9.24u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* pair sources on the rails
vs1 s1 0 0
vs2 s2 0 {vdd}

* gates
vg1 vb1 0 {vgate_n}
vg1r g1r 0 {vgate_n}
vg2 x 0 {vgate_p}
vg2r g2r 0 {vgate_p}

* drains
vd1 d1 0 {vdrain}
vd2 d2 0 {vdrain}
vxr xr 0 {vdrain}

* gain stage and buffer
iib3 vdd ib3 {iib3}
iib5 vdd ib5 {iib5}
xr6 vb6 vss vss sky130_fd_pr__res_high_po w=0.35 l=139
ivb6 vdd vb6 {ivb6}

rin rfin 0 50
rout rfout 0 50

xdut rfin rfout s1 s2 d1 d2 x vb1 ib3 ib5 vb6 g1r g2r xr vdd vss core

.control
set num_threads=1
op
let id1_ma = -i(vd1) * 1e3
let id2_ma = i(vd2) * 1e3
echo "id_m1_ma = $&id1_ma"
echo "id_m2_ma = $&id2_ma"

* each gate alone carries the ac drive, and each gm is the drain current per volt of it
alter @vg1[acmag] = 1
ac lin 1 1k 1k
let gm1 = -real(i(vd1))
alter @vg1[acmag] = 0
alter @vg1r[acmag] = 1
ac lin 1 1k 1k
let gm1r = -real(i(vxr))
alter @vg1r[acmag] = 0
alter @vg2[acmag] = 1
ac lin 1 1k 1k
let gm2 = -real(i(vd2))
alter @vg2[acmag] = 0
alter @vg2r[acmag] = 1
ac lin 1 1k 1k
let gm2r = -real(i(vxr))

let gm_m1_ms = ac1.gm1 * 1e3
let gm_m1r_ms = ac2.gm1r * 1e3
let gm_m2_ms = ac3.gm2 * 1e3
let gm_m2r_ms = gm2r * 1e3
echo "gm_m1_ms = $&gm_m1_ms"
echo "gm_m1r_ms = $&gm_m1r_ms"
echo "gm_m2_ms = $&gm_m2_ms"
echo "gm_m2r_ms = $&gm_m2r_ms"
.endc
.end
