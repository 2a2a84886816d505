# Layout of the core

The core of ip/core.sp (input pair, replica, gain stage and buffer, with their MIM capacitors and poly resistors) is drawn by layout/core.tcl, a Tcl script for Magic that places the kit's device generators and wires them with straight metal. `make layout` runs it in batch and writes build/layout/core.gds. The sizes of every device stand in one block at the top of the script, each group under the ip/ file it mirrors, and the rows and lanes follow from them, so a resized device is drawn again by running the script; LVS then shows any size that disagrees with the schematic.

![The drawn core](core_layout.png)

## Floorplan

From left to right the cell holds the input capacitors C1 and C2 with RIN below them, the rows of the pair and the replica with their lanes and C7 above them, C4, CVB1, C5A and C5B, the gain stage (M3 low, M4 high, the Y load CY between them, R4, R3 and the diode M3D), the buffer and the output capacitors COUTA and COUTB with ROUT. VSS runs along the bottom edge and VDD along the top edge, each as a met1 rail doubled on met5 (section Rails). C7 sits beside the pair rather than in the gain stage, so that D2 stays short and G4 takes the long run to M4. That run leaves C7 through the gap between C5A and C5B, because under a bottom plate it would carry about twice its capacitance to VSS. G3 runs from C4's bottom plate along the bottom edge to the gate lane of M3 on met4, 1 um above the VSS rail, so that the met5 rail does not cover it.

The buffer holds M5 in four rows at the bottom and M6 above it, with R5, the diode M5D and CF right of M5. The four drain resistors RD1 to RD4 stand in a row under the VDD rail, left of R6 and C8. Each of them reaches the rail on its own met1 strip nearly as wide as the resistor, and their lower ends share a met1 bus 3 um wide that the source lane of M6 (D6) meets through a via array, so the 5.7 mA of the follower runs on metal at least 3 um wide from the rail to M6. CF takes its bottom plate (G5) straight from the gate lane of M5, and its top plate (D6) from the source bus of M6 on met4. OUT reaches COUTA on met4 at the height of COUTA, below CF.

M3, M4, M5, M6 and the two mirror diodes are rows of at most 32 fingers from the kit's multi-finger generator, sharing their diffusion, with drains up and sources down in the same way as the pair rows, each row in its own guard ring. Below the length at which the generator contacts every gate on both ends (0.26 um), it contacts them alternately above and below, so those rows strap their gates on both sides. The guard rings of these rows keep their long sides in local interconnect, so that the gate straps do not run beside a met1 rail, and they are tied to their strip through met1 on their left side only. The drain buses reach a lane right of the rows, the gate straps a met3 lane beyond it and the source buses a lane left of the rows; where the source is the body, the source lane sits on the ring's met1 strip and is tied to it through a via array.

## Matched rows

M1 and M1R form one nfet row of unit fingers in the order D A B A A B A A B A A B A A B A D, where A is a finger of M1, B a finger of M1R and D a dummy. M2 and M2R form three such pfet rows, and the middle one is flipped, so that drain buses face drain buses and source buses face source buses. Every unit is a single 5 um finger from the kit's generator with contacts on both gate ends. The dummies have drain, source and gate tied to the guard ring in local interconnect, so LVS drops them. Each row has its own guard ring: a p+ ring on VSS for the nfet row and an n-tap ring on VDD for the pfet rows, with met1 on its left side, where it is tied to the rails, and along both long sides.

Successive A units are mirrored, so that neighbouring fingers of M1 or M2 face drain to drain or source to source, and successive B units are mirrored in the same way. Each orientation of either device then lies symmetric about the row's centre: of the five replica fingers of a row, the first, third and fifth have their drain on the right and the second and fourth on the left.

Drains of the core device leave each row on one side and its sources on the other. The replica is turned round: its drains reach an outer met3 bus beyond the source bus, and its sources cross the drain bus on met3 to a met3 bus of their own beyond it. Each contact column carries a met1 strap over its whole length, and each strap changes to met2 through two vias at the end where its terminal leaves the row, so drain and source meet only on different metals. The replica's sources change from met2 to met3 through a via array of three cuts, which keeps their series resistance within about 2 ohm of that of the pair's sources.

## Straps

Every branch of 1 mA and more (the pair, M3 and M4, M5 and M6) runs on met2 buses and lanes 3 um wide, and where its current changes layer it passes a via array of the same width (S1 into C1, S2 into C2, D2 into C7, D1 up to its met4 port stub, the source ties of M3, M4 and M5, and D6 of M6). Each pfet row of the pair carries a third of the pair current, so its drain and source buses are 1 um wide, while the lanes that collect them stay 3 um wide. The ring strips that carry the sources of the gain stage and buffer to the rails are met1, a little wider than the lanes. A contact column of M3 to M6 shared by two fingers carries a via array along its strap. D1 reaches C4 through a 0.5 um run, and its port stub, right of the last replica finger, crosses the VSS rail on met4.

The replica's source buses are as wide for each finger as the pair's, on met3: 1.5 um for the five fingers of the nfet row and 0.5 um for each pfet row. The nfet bus overlaps the VSS rail and is joined to it along its length and through a via array at its left end. The pfet buses cross the S2 lane on met3 to a VDD spine left of it, 3 um of met1 and met2 with met3 where S2 and C7 leave room, which runs up to the VDD rail. The spine is as wide as the S2 lane for half the fingers, because its run to the VDD pin is about twice that of S2, which turns to met3 at C2. With these paths the gm of the pair lies within 1% of twice that of the replica on the resistance extraction (doc/rc_record.txt).

## Rails

Each rail is a 4.5 um met1 strip along its edge with a 4.5 um met5 strip over it, and the two are joined by via stacks of 4 um by 4.5 um every 6 um wherever no stub or lane crosses the rail (33 stacks along VSS, 38 along VDD). Met5 leaves a gap over the D1 and D2 stubs, where it would add about 1 fF to each, and met1 alone carries the current of the pair rows' side there. The pins lie on met5 over the gain stage and buffer, which draw most of the supply current.

The rails are sized for the largest supply current at 125 C, 12.4 mA: the mean over one clock cycle during calibration at ff_hot, from i(vdd) of `signoff sim signoff/jolcg.toml whole --corner ff_hot` (9.9 mA after calibration, 11.7 mA at ss_hot). That current is the whole circuit's, which bounds the current of either rail. The kit gives average current limits only at a junction temperature of 90 C, in its tech LEF (sky130_fd_sc_hd__nom.tlef, DCCURRENTDENSITY, under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef), and none of its tech files under $PDK_ROOT gives a figure at 125 C. The limits are therefore derated to 125 C by Black's equation with a current exponent of 2 and an activation energy of 0.9 eV, which keeps the lifetime of 90 C at 0.28 of the current.

| Layer | Limit at 90 C (tech LEF) | At 125 C (x 0.28) | Drawn | Capacity at 125 C |
|---|---|---|---|---|
| met1 | 2.8 mA/um | 0.78 mA/um | 4.5 um | 3.5 mA |
| met5 | 10.17 mA/um | 2.85 mA/um | 4.5 um | 12.8 mA |
| via1 | 0.29 mA | 0.081 mA | 144 a stack | 11.7 mA a stack |
| via2 | 0.48 mA | 0.134 mA | 90 a stack | 12.1 mA a stack |
| via3 | 0.48 mA | 0.134 mA | 81 a stack | 10.9 mA a stack |
| via4 | 2.49 mA | 0.70 mA | 4 a stack | 2.8 mA a stack |

Together a rail carries 16.3 mA at 125 C, 1.32 times the largest current. Met5 has a quarter of the sheet resistance of met1 and takes 81% of the current along the rail (10.1 mA, 79% of its limit), met1 the rest (2.3 mA, 66%). A stack is limited by its four via4 cuts to 2.8 mA, and 13 stacks along VSS and 14 along VDD lie under the pins. The largest single loads, the drain resistors RD (5.7 mA from VDD) and the sink M5 (5.7 mA into VSS), each have at least four stacks within 10 um of their ties, 11 mA at 125 C.

## Ports

Every port is labelled on metal at the cell's edge in the top cell.

| Port | Edge | Layer |
|---|---|---|
| rfin | left | met4 |
| rfout | right | met3 |
| vdd | top, over the gain stage and buffer | met5 |
| vss | bottom, over the gain stage and buffer | met5 |
| s1 | bottom | met3 |
| d1 | bottom | met4 |
| vb1, g1r, xr | bottom | met3 |
| ib3, ib5 | bottom | met3 |
| s2 | top | met3 |
| d2, x | top | met4 |
| g2r | top | met3 |
| vb6 | top | met2 |

## Figures

The figures below come from the layout as drawn now. The wiring capacitance of a net is the total that `tclsh tools/coupling.tcl build/extracted/core.spice NET` prints on the extraction of `signoff extract signoff/core.toml core`, with the net names of that netlist (xgain_g3 for G3, and so on).

| Figure | Value | Run |
|---|---|---|
| area | 29316 um² (249.5 um by 117.5 um) | `signoff run signoff/core.toml` |
| D1 to S1 | 8.79 fF | `make coupling` |
| D2 to S2 | 26.60 fF | `make coupling` |
| wiring on D1 | 30.8 fF, of which 4.9 fF is C4's plate overlap | `tclsh tools/coupling.tcl build/extracted/core.spice d1` |
| wiring on D2 | 136.9 fF, of which 65.8 fF is C7's plate overlap | the same, `d2` |
| wiring on S1 | 127.7 fF, of which 79.5 fF is C1's plate overlap | the same, `s1` |
| wiring on S2 | 183.1 fF, of which 79.3 fF is C2's plate overlap | the same, `s2` |
| wiring on RFIN | 164.6 fF, of which 158.8 fF is the plate overlap of C1 and C2 | the same, `rfin` |
| wiring on X | 200.1 fF, of which about 166 fF is the plate overlap of C5A and C5B | the same, `x` |
| wiring on Y | 134.9 fF, of which 44.3 fF is C8's plate overlap and about 29 fF CY's | the same, `y` |
| wiring on G3 | 37.8 fF, of which 4.9 fF is C4's plate overlap | the same, `xgain_g3` |
| wiring on G4 | 116.7 fF, of which 65.8 fF is C7's plate overlap | the same, `xgain_g4` |
| wiring on G6 | 71.4 fF, of which 44.3 fF is C8's plate overlap | the same, `xbuffer_g6` |
| wiring on OUT | 239.9 fF, of which 158.4 fF is the plate overlap of COUTA and COUTB | the same, `xbuffer_out` |
| core_s21 | 10.48 dB at tt, 10.63 dB at ss_cold, 7.61 dB at ss_hot, 11.97 dB at ff_cold, 8.86 dB at ff_hot, with L1 = L3 = 8 nH, L2 = 15.5 nH, L4 = 6.25 nH and the route loads of ip/route_loads.sp (run of `make signoff` on revision 3720fb8) | `signoff sim signoff/core.toml core --corner X` |
| core_s21 on the resistance extraction, rf rows there, gm ratio of pair to replica | doc/rc_record.txt | `make rc-record` |

The plate overlaps are met4 over met3 inside the MIM capacitors, which the extraction counts beside each device (doc/notes/layout-mim-overlap.md). The coupling between drain and source is mostly that of the fingers' own contacts (doc/notes/layout-contact-coupling.md), and the loss of S21 against the schematic is traced in doc/notes/layout-extracted-s21.md. The full-length straps double the drain-source coupling (4.25 and 12.94 fF with half straps) and, with the replica buses and the rails, cost 1.1 to 1.3 dB of core_s21 on the capacitance extraction (9.66 dB at tt and 6.47 dB at ss_hot before them), as doc/notes/layout-full-straps.md records.

## Targets

| Target | Does |
|---|---|
| `make layout` | draws the core into build/layout/core.gds |
| `make layout-picture` | draws doc/core_layout.png from the GDS with Magic on a virtual display (xvfb-run) |
| `make coupling` | extracts the core and prints the capacitance from D1 to S1 and from D2 to S2 |
| `make rc-record` | extracts the core with wire resistance and writes core_s21, the rf rows at tt and ss_hot and the gm ratio of pair to replica into doc/rc_record.txt |
| `make tcl-test` | runs the tcltest cases of tools/coupling.tcl with the other Tcl tests |

tools/rc_record.tcl computes the ratios and verdicts of the record. tools/coupling.tcl takes the extracted netlist and one net (its total capacitance) or two nets (the capacitance between them, in both orders), prints "name = number" in fF, and fails on a missing file, a netlist without capacitors, an unknown net or a value it cannot read.
