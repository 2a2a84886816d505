# Replica source paths and the gm ratio

With wire resistance, the gm of the pair at one fixed bias was 2.32 (nfet) and 2.41 (pfet) times that of the replica (`signoff sim benches/core_rc.toml gm_ratio --corner tt`, benches/gm_ratio.sp), against exactly 2 on the capacitance extraction. The replica's sources returned through the guard ring's 0.29 um met1 line and 0.5 um ties, while the pair's left on buses of 1 to 3 um.

Each replica row then got its own source bus beyond the drain bus, with the pair's metal for each finger, and the ratios became 2.04 and 2.11. Two causes remained. Each replica source crossed the drain bus through a single via2 at each end, 7 ohm in series with every replica finger and none with the pair's, and the pfet rows reached VDD through a 1.5 um met2 spine about 80 um long. A via array of three cuts where the sources leave met2, the bus itself on met3, a 3 um spine of met1 and met2 with met3 where S2 and C7 leave room, and the nfet bus joined to the VSS rail along its length gave 2.003 (nfet), 2.011 (pfet) and 2.007 for the sum, within the 1% target (doc/rc_record.txt).

The first place of the D1 port stub, at the right end of the drain bus, shorted D1 to VSS through the last replica source, whose met3 crossing ran through the stub's via stack (LVS: "the ports d1 and vss are shorted"). The stub now stands just right of the bus, on a short extension of it.
