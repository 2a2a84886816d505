.subckt strongarm inp inn clk out vdd vss

* tail and input pair
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; a quarter of the input pair width
xmin1 xp inp tail vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 32 um2 per side, since 16 um2 left an offset sigma near 2 mv, and l = 1 um matches better than w = 64 um
xmin2 xn inn tail vss sky130_fd_pr__nfet_01v8 l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; same as xmin1

* cross-coupled pair
xmln1 outa outb xp vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 4 um2, since a 0.3 um2 latch pair added as much offset as the input pair
xmln2 outb outa xn vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; same as xmln1
xmlp1 outa outb vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; restores the high side, four times the first cut's area for matching
xmlp2 outb outa vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same as xmlp1

* precharge
xmpa outa clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharges the output within the low phase
xmpb outb clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharges the output within the low phase
xmpx xp clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the memory of the last decision
xmpy xn clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the memory of the last decision

* output inverters
* both latch outputs carry the same load whatever bit is held, because a state-dependent load gives hysteresis
xmia ia outa vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum load on outa
xmian ia outa vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum load on outa
xmib ib outb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as outa
xmibn ib outb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as outa

* nor latch holds the decision while clk is low
xmq1 q1 ib vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked pull-up, twice the nfet
xmq2 q qb q1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; stacked pull-up, twice the nfet
xmq3 q ib vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmq4 q qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmqb1 qb1 ia vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xmq1
xmqb2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xmq2
xmqb3 qb ia vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmqb4 qb q vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* output buffer
xmop out qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives one inverter cell
xmon out qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inverter cell
.ends strongarm
