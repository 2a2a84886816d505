.subckt bias iref en en_b cal_b nbias vb6 ib5 vcm vdd vss

* reference diode
* the bench keeps pushing iref with en low, so the diode is never gated and sinks it without supply current
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 l=2 w=15 nf=15 ad=2.32 as=2.32 pd=20.64 ps=20.64 ; 15 unit fingers at 1.33 ua, long for matching

* gated mirror line
xmgn iref en nbias vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes a gate voltage only
xmgp iref en_b nbias vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes a gate voltage only
xmoff nbias en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls every nfet mirror off

* pfet reference
xmsink pbias nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; 8 units, 10.7 ua
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; low overdrive leaves 0.5 v for the copies at 1.7 v
xmpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the pfet line off

* vb6 line
* a low-density diode of its own gives the copy a small vdsat, so it stays saturated under vb6 at 1.7 v
xmsink6 pbias6 nbias vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; 4 units, 5.3 ua
xmpd6 pbias6 pbias6 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; an eighth of the density of xmpd
xmpoff6 pbias6 en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the vb6 line off

* vb6
* a narrow m6 over a resistor drop, so out follows that drop rather than the whole of vb6, and m5 keeps its room at low resistance
xmp6 vb6 pbias6 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 ; 4 copies, 21 ua
xm6r vb6 vb6 vbr vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the current density of m6
xr6 vbr vss vss sky130_fd_pr__res_high_po w=0.35 l=17 ; 18 kohm gives 1.38 v at tt

* buffer sink reference
* fixed rather than a dac unit, because the follower needs its full current at the small codes of ff_cold
xmp5 ib5 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 ; 6 copies, 64 ua

* vcm, on only while the search runs
* vcm starts with cal, 170 ns before the first reset release, so its time constant against 3.8 pf is held to 27 ns
xmpc vcmsrc pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 ; 171 ua copy
xmsw vcmsrc cal_b vcm vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; drop under 20 mv
xrc vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=6.65 ; 7.1 kohm gives 1.21 v at tt
xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pf holds vcm while the reset switches recharge the coupling capacitors
.ends bias
