* core alone between 50 ohm ports, with its four coils and fixed bias currents

* bias that ss_hot's calibration holds at code 16, from an operating point of the rf bench's
* deck (signoff sim signoff/jolcg.toml rf --corner ss_hot --samples 0 --schematic): the vb1
* diode, ib3 from the dac, ib5 from the fixed copy of iref and vb6 from the bias block
.param ivb1 = 120.8u
.param iib3 = 60.37u
.param iib5 = 61.15u
.param ivb6 = 9.24u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* vb1 from a diode like the dac's, one 5 um finger of m1
xmv1 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ivb1 vdd vb1 {ivb1}

* gain stage and buffer currents, into the core's own mirror diodes
iib3 vdd ib3 {iib3}
iib5 vdd ib5 {iib5}

* vb6 from the bias block's resistor
xr6 vb6 vss vss sky130_fd_pr__res_high_po w=0.35 l=139
ivb6 vdd vb6 {ivb6}

* replica held off, as after calibration, with a leakage path for xr
rxr xr vss 1meg

* routes to the coils, as in the top
xroutes s1 s2 d1 d2 x vss route_loads

* coils, placed as in the top
xl1 s1 vss ind_q8 l=8n
xl3 vdd s2 ind_q8 l=8n
xl2 d1 x ind_q8 l=15.5n
xl4 x d2 ind_q8 l=6.25n

* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout s1 s2 d1 d2 x vb1 ib3 ib5 vb6 vss vdd xr vdd vss core

.control
sp lin 101 3.2g 4.2g
let s21_db = db(S_2_1)
let s21_min = vecmin(s21_db)
echo "s21_min_db = $&s21_min"
.endc
.end
