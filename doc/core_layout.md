# Layout of the core

The core of ip/core.sp (input pair, replica, gain stage and buffer, with their MIM capacitors and poly resistors) is drawn by layout/core.tcl, a Tcl script for Magic that places the kit's device generators and wires them with straight metal. `make layout` runs it in batch and writes build/layout/core.gds. The sizes of every device stand in one block at the top of the script, each group under the ip/ file it mirrors, and the rows and lanes follow from them, so a resized device is drawn again by running the script; LVS then shows any size that disagrees with the schematic.

![The drawn core](core_layout.png)

## Floorplan

From left to right the cell holds the input capacitors C1 and C2 with RIN below them, the rows of the pair and the replica with their lanes and C7 above them, C4, CVB1, C5A and C5B, the gain stage (M3 low, M4 high, R4, R3 and the diode M3D), the buffer (M5 low, M6 above it, the diode M5D, R6 and C8) and the output capacitors COUTA and COUTB with ROUT. VSS runs along the bottom edge and VDD along the top edge, each as a 3 um met1 rail. C7 sits beside the pair rather than in the gain stage, so that D2 stays short and G4 takes the long run to M4.

M3, M4, M5, M6 and the two mirror diodes are rows of at most 32 fingers from the kit's multi-finger generator, sharing their diffusion, with drains up and sources down in the same way as the pair rows, each row in its own guard ring. Below the length at which the generator contacts every gate on both ends (0.26 um), it contacts them alternately above and below, so those rows strap their gates on both sides. The drain buses reach a lane right of the rows, the gate straps a met3 lane beyond it and the source buses a lane left of the rows; where the source is the body, the source lane sits on the ring's met1 strip and is tied to it through a via array.

## Matched rows

M1 and M1R form one nfet row of unit fingers in the order D A B A A B A A B A A B A A B A D, where A is a finger of M1, B a finger of M1R and D a dummy. M2 and M2R form three such pfet rows, and the middle one is flipped, so that drain buses face drain buses and source buses face source buses. Every unit is a single 5 um finger from the kit's generator with contacts on both gate ends. The dummies have drain, source and gate tied to the guard ring in local interconnect, so LVS drops them. Each row has its own guard ring: a p+ ring on VSS for the nfet row and an n-tap ring on VDD for the pfet rows.

Drains of the core device leave each row on one side and its sources on the other. The replica is turned round: its drains reach an outer met3 bus beyond the source bus, and its sources reach the guard ring on the drain side. Successive A units are mirrored, so that neighbouring fingers face drain to drain or source to source. The met1 strap of each contact column covers the half at its bus end, which keeps the straps of drain and source apart while the local interconnect carries the current over the other half.

## Straps

Every branch of 1 mA and more (the pair, M3 and M4, M5 and M6) runs on met2 buses and lanes 3 um wide, and where its current changes layer it passes a via array of the same width (S1 into C1, S2 into C2, D2 into C7, the source ties of M3, M4 and M5, and VDD of M6). The ring strips that carry these sources to the rails are met1, a little wider than the lanes. A contact column shared by two fingers carries a via array along its strap. D1 leaves its bus through a 3 um stub to the edge and reaches C4 through a 0.5 um run.

## Ports

Every port is labelled on metal at the cell's edge in the top cell.

| Port | Edge | Layer |
|---|---|---|
| rfin | left | met4 |
| rfout | right | met3 |
| vdd | left, on the top rail | met1 |
| vss | left, on the bottom rail | met1 |
| s1 | bottom | met3 |
| d1 | bottom | met2 |
| vb1, g1r, xr | bottom | met3 |
| ib3, ib5 | bottom | met3 |
| s2 | top | met3 |
| d2, x | top | met4 |
| g2r | top | met3 |
| vb6 | top | met2 |

## Figures

| Figure | Value | Run |
|---|---|---|
| area | 28068 um² (238.8 um by 117.5 um) | `signoff run signoff/core.toml` |
| D1 to S1 | 4.23 fF | `make coupling` |
| D2 to S2 | 13.05 fF | `make coupling` |
| wiring on D1 | 22.8 fF, of which 4.9 fF is C4's plate overlap | `tclsh tools/coupling.tcl build/extracted/core.spice d1` |
| wiring on D2 | 120.4 fF, of which 65.8 fF is C7's plate overlap | the same, `d2` |
| wiring on S1 | 119.7 fF, of which 79.5 fF is C1's plate overlap | the same, `s1` |
| wiring on S2 | 165.3 fF, of which 79.3 fF is C2's plate overlap | the same, `s2` |
| wiring on RFIN | 164.6 fF, of which 158.8 fF is the plate overlap of C1 and C2 | the same, `rfin` |
| core_s21 | 15.66 dB at tt, 15.82 dB at ss_cold, 14.08 dB at ss_hot, 17.93 dB at ff_cold, 14.95 dB at ff_hot | `signoff run signoff/core.toml` |

The plate overlaps are met4 over met3 inside the MIM capacitors, which the extraction counts beside each device (doc/notes/layout-mim-overlap.md). The coupling between drain and source is mostly that of the fingers' own contacts (doc/notes/layout-contact-coupling.md), and the loss of S21 against the schematic is traced in doc/notes/layout-extracted-s21.md.

## Targets

| Target | Does |
|---|---|
| `make layout` | draws the core into build/layout/core.gds |
| `make layout-picture` | draws doc/core_layout.png from the GDS with KLayout's Python ($PYTHON_EXE) |
| `make coupling` | extracts the core and prints the capacitance from D1 to S1 and from D2 to S2 |
| `make coupling-test` | runs the tcltest cases of tools/coupling.tcl |

tools/coupling.tcl takes the extracted netlist and one net (its total capacitance) or two nets (the capacitance between them, in both orders), prints "name = number" in fF, and fails on a missing file, a netlist without capacitors, an unknown net or a value it cannot read.
