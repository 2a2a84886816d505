* input_pair: stacked nmos/pmos common-gate match

.subckt input_pair rfin s1 s2 d1 d2 x vb1 vdd vss

* stacked pair
* 10 fingers of 5 um, about 11.5 mS at the trimmed pair current
* each finger has its own diffusion in the drawn rows, where the replica's fingers stand between them
xm1 d1 vb1 s1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=50 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
* 30 fingers of 5 um, about 9 mS, and vsg low enough to leave m1 headroom at ss_cold
xm2 d2 x s2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=150 nf=30 ad=43.5 as=43.5 pd=317.4 ps=317.4

* input coupling
* largest single mim square, 24 ohm at 3.7 ghz in series with each source
xc1 rfin s1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 rfin s2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ac grounds
* 3.6 pf holds x, the gate of m2 and the middle of the lc-t, about 12 ohm at 3.7 ghz
xc5a x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5b x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pf against the dac diode, 4 ns settling at 2 kohm
xcvb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* rfin has no other dc path, and below 0.3 ghz c1, c2 and the source coils leave the input
* lossless, so |s11| can reach 1 there and the stability factor turns negative.
* 2 kohm fixes both and costs under 0.05 db of nf.
xrin rfin vss vss sky130_fd_pr__res_high_po w=0.69 l=3.13

.ends input_pair
