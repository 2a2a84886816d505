# Full-length straps and core_s21 with wire resistance

A resistance extraction of the core (a copy of the analog configuration with parasitics = "rc") put the finger terminals of M1 about 107 ohm from S1 and those of M2 about 215 ohm from S2, and core_s21 at 6.14 dB at tt and 2.94 dB at ss_hot (`signoff sim` of that copy, core bench, with the route loads of ip/route_loads.sp). The met1 straps of the pair and replica rows covered only the half of each contact column at its bus end, so local interconnect carried the current over the other half.

Every contact column now has a met1 strap over its whole length, with two vias to met2 at the end where its terminal leaves the row. The terminals then sit 95 ohm from S1 and 201 ohm from S2, and no lower: the extraction lumps each finger's terminal at one point and joins it to the metal through the nearest two or three diffusion contacts (185 ohm each for n+ and 585 ohm for p+ in Magic's tech file), which is the floor that its netlist keeps whatever the metal above. On the rows as they were, full straps alone gave core_s21 of 6.03 dB at tt with resistance and 9.41 dB on the capacitance extraction, against 6.14 and 9.66 dB with half straps, because they double the coupling from drain to source (4.25 to 8.79 fF for D1 to S1, 12.94 to 26.60 fF for D2 to S2, `make coupling`).

The target of at least 7 dB at every corner on the resistance extraction stays missed. Recorded attempts, each core_s21 at tt from `signoff sim benches/core_rc.toml core --corner tt` on the capacitance and resistance extractions:

| Attempt | Capacitance only | With resistance |
|---|---|---|
| full straps on the rows as they were | 9.41 dB | 6.03 dB |
| full straps, replica source buses and met5 rails, guard rings with met1 on the drain side only | 8.57 dB | 5.11 dB |
| the same with met1 along both long sides of each ring, which ties the wells of the rows on metal | 8.43 dB | 5.07 dB |

The ring metal matters only with resistance, where a ring left in local interconnect puts a few hundred ohm between the wells and the rails (4.74 dB with no met1 on the long sides). The layout keeps the last row of the table. Its record is doc/rc_record.txt: core_s21 with resistance is 5.07 dB at tt, 5.21 dB at ss_cold, 1.85 dB at ss_hot, 8.44 dB at ff_cold and 4.58 dB at ff_hot, so only ff_cold meets 7 dB. The truth lies between the two extractions, and the coils, to be chosen again on the capacitance extraction, decide both.

On the resistance extraction the whole circuit's search also ends at code 31, the top of the DAC, at tt and at ss_hot (17 and 27 on the capacitance extraction, `signoff sim benches/jolcg_rc.toml rf --corner tt`), since the same contact floor lowers the replica's gm as much as the pair's. The rf rows there are in doc/rc_record.txt.

With the coils chosen again on the redrawn core (rf-route-loads-coils.md), `make rc-record` gives core_s21 with resistance of 5.47 dB at tt, 6.71 dB at ss_cold, 4.08 dB at ss_hot, 6.90 dB at ff_cold and 3.97 dB at ff_hot, and the search on the resistance extraction ends at code 31 at tt and ss_hot again. The gm ratio of pair to replica with resistance is 2.0033 for the nfets, 2.0116 for the pfets and 2.0070 for the sum, within 1% of 2.
