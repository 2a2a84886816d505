.subckt idac code0 code0_b code1 code1_b code2 code2_b code3 code3_b code4 code4_b half half_b cal cal_b en en_b nbias vb1 ib3 istep_ref istep_xr vdd vss

* current cells
* a cell that is off is steered to vdd, so its mirror node does not move with the code
xmbase pg nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=17 nf=17 ad=2.61 as=2.61 pd=23.22 ps=23.22 ; 17 units, so ff_cold trims near code 6 and ss_hot near code 26
xmhalf chalf nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit, half a step
xmh1 chalf half pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 1.3 ua
xmh0 chalf half_b vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 1.3 ua
xmb0 cb0 nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 2 units
xms0a cb0 code0 pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 2.7 ua
xms0b cb0 code0_b vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 2.7 ua
xmb1 cb1 nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; 4 units
xms1a cb1 code1 pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 5.3 ua
xms1b cb1 code1_b vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 5.3 ua
xmb2 cb2 nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; 8 units
xms2a cb2 code2 pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 11 ua with 10 mv drop
xms2b cb2 code2_b vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 11 ua with 10 mv drop
xmb3 cb3 nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=16 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 ; 16 units
xms3a cb3 code3 pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 21 ua with 10 mv drop
xms3b cb3 code3_b vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 21 ua with 10 mv drop
xmb4 cb4 nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=32 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 ; 32 units
xms4a cb4 code4 pg vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 43 ua with 10 mv drop
xms4b cb4 code4_b vdd vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 43 ua with 10 mv drop

* summing mirror, low-voltage cascode
xmpd ptop pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 1.5 output units, so one code moves the pair current by 4% to 7%
xmpc pg vcp ptop vdd sky130_fd_pr__pfet_01v8 l=0.5 w=96 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 ; twice the width for a small drop, long for output resistance
xmoff pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the pfet line off

* cascode bias
xmcs vcp nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=22 nf=22 ad=3.19 as=3.48 pd=28.38 ps=30.96 ; 22 units, 29 ua, so vcp slews onto 4.8 pf of cascode gates within 0.1 us at ss_cold
* vcp sits a cascode gate-source voltage and a triode drop below vdd, both from the same current,
* so the drop follows the vdsat of the top devices over the corners
xmct vcpt vcp vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; in triode, 0.2 to 0.3 v across it, which leaves the top devices 0.1 to 0.16 v over vdsat
xmcd vcp vcp vcpt vdd sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; the density of the cascodes
xmcoff vcp en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the cascode line off

* vb1 diode
* the diode is one 5 um finger of m1 (1/10) fed with 2 output units, so the pair carries 20 units
* a 2 um finger does not track m1, because its narrow-width shift of vth differs by corner (2.2x at ff_cold)
xmv1p v1top pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; 2 output units
xmv1c vb1 vcp v1top vdd sky130_fd_pr__pfet_01v8 l=0.5 w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 ; 2 cascode units
xmv1 vb1 vb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger of m1
xmv1off vb1 en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds m1 and m1r off

* gain stage bias, one unit
xm3p b3top pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; one output unit
xm3c ib3 vcp b3top vdd sky130_fd_pr__pfet_01v8 l=0.5 w=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; one cascode unit

* step currents, 6 units each, on only while the search runs
xmsgn pg cal pgs vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes a gate voltage only
xmsgp pg cal_b pgs vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes a gate voltage only
xmsoff pgs cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the step line off
xmrp rtop pgs vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=192 nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5 ; 6 output units for 1.5 times the x_r signal of 4 units, since a larger step grows the step nonlinearity of the replica
xmrc istep_ref vcp rtop vdd sky130_fd_pr__pfet_01v8 l=0.5 w=384 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42 ; 6 cascode units
xmxp xtop pgs vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=192 nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5 ; 6 output units
xmxc istep_xr vcp xtop vdd sky130_fd_pr__pfet_01v8 l=0.5 w=384 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42 ; 6 cascode units
.ends idac
