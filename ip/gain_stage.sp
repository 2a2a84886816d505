* gain_stage: current-reuse inverter, both gates ac-coupled from the pair drains

.subckt gain_stage d1 d2 y ib3 vdd vss

* m3 bias mirror
* one 1 um finger of m3, so m3 runs at 48 times the dac unit current
xm3d ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 kohm keeps the bias path off the d1 tank
xr3 g3 ib3 vss sky130_fd_pr__res_high_po w=0.35 l=19.13

* inverter
* 48 fingers of 1 um for about 2 ma at 1 ma pair current, small gate on d1
xm3 y g3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=48 ad=6.96 as=7.25 pd=61.92 ps=64.5
* 24 fingers of 5 um, sized with c4 and c7 so that d1 and d2 reach y in phase, for the lowest nf
xm4 y g4 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* 50 kohm self-bias from y, large against the miller-divided load it puts on d2
xr4 g4 y vss sky130_fd_pr__res_high_po w=0.35 l=49.29

* drain coupling
* 0.1 pf in series with the gate of m3 keeps d1 near 0.1 pf and sets its weight
xc4 d1 g3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* 1.5 pf, several times the gate of m4
xc7 d2 g4 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* load at y
* 0.75 pf takes about 11 db of gain out of y. a capacitor adds no noise, and through the
* gate-drain capacitance of m3 and m4 it damps the drain tanks, which a resistor here would not
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19

.ends gain_stage
