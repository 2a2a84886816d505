.subckt gm_sense vb1 g1r g2r xr rref istep_ref istep_xr vcm inp inn track track_b rst rst_b step step_b cal cal_b vdd vss

* gate switches, half-size dummies on the held side
* at ss_cold both halves of the vb1 gate are near threshold, so the gate is wide to settle in two cycles
xmt1n vb1 track g1r vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; settles g1r to 1.2 mv at ss_cold
xmt1p vb1 track_b g1r vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; settles g1r to 1.2 mv at ss_cold
xmd1n g1r track_b g1r vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of xmt1n
xmd1p g1r track g1r vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of xmt1p
xmt2n xr track g2r vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; m2r is a diode while tracking, so a small gate suffices
xmt2p xr track_b g2r vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; conducts where xr is above 1 v
xmd2n g2r track_b g2r vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of xmt2n
xmd2p g2r track g2r vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of xmt2p

* replica off after the search
xmg1off g1r cal_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current
xmg2off g2r cal vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current

* coupling from rref
* k near 0.98 keeps the corner spread of the gate capacitance under 1% of k
xcc1 rref g1r sky130_fd_pr__cap_mim_m3_1 w=37.6 l=37.6 ; 2.8 pf, k = 0.980 at tt against m1r and the switches
xcc2 rref g2r sky130_fd_pr__cap_mim_m3_1 w=45.6 l=45.6 ; 4.2 pf, k = 0.980 at tt against m2r and the switches

* step into rref through a level diode, dump to vss
* the diode lifts the drain of this copy to about the level of xr, so both cascoded copies see nearly the same drain voltage
xmlvl istep_ref istep_ref level vss sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; same as xmdump
xmsr1 level step rref vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 0.68 ma at 50 mv
xmsr0 level step_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 0.68 ma at 50 mv

* step into xr, dump near the level of xr
xmsx1n istep_xr step xr vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; wide, so the drop keeps the cascode saturated at code 31
xmsx1p istep_xr step_b xr vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; wide, so the drop keeps the cascode saturated at code 31
xmsx0n istep_xr step_b dump vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; same as the path into xr
xmsx0p istep_xr step dump vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; same as the path into xr
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; near xr at tt, at the density of the first cut's 6 um at 4 units

* comparator coupling and reset
* inn couples from a copy of the network on xr, so the kickback of the latch lands equally on both inputs
xcx xr vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pf makes xr quiet at the latch edge, 5 ns with the replica output resistance
xcq quiet vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; same as xcx
xrq quiet vss vss sky130_fd_pr__res_high_po w=2 l=7 ; 1.2 kohm, near the 1.3 kohm output resistance of the held replica at tt
* each side has 2 pf, because the latch's kickback on 1 pf met the mismatch of these capacitors as about 2 mv of offset
xcap1 xr inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pf
xcap2 xr inp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pf
xcan1 quiet inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; same as xcap1
xcan2 quiet inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; same as xcap2
xmrpn inp rst vcm vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; resets 2 pf in a cycle
xmrpp inp rst_b vcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries vcm at 1.2 v
xmrnn inn rst vcm vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as inp
xmrnp inn rst_b vcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as inp
.ends gm_sense
