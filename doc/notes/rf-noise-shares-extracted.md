# Noise shares of the extracted core

The extracted core is flat and its devices are renumbered (X0, X1, ...), so the rf bench's name patterns of the schematic groups (xcore.xpair.xm1 and so on) matched nothing there, and the bench printed no shares on the extracted core. The bench now reads the core subcircuit from the netlist in the run folder (`measure::subckt_devices`) and groups its devices by the nets that they connect (`measure::net_groups`). A device joins the first group that names one of its nets, and the extraction keeps the schematic's net names with the instance path folded in (xbuffer/g5 becomes xbuffer_g5).

| Group | Nets | Devices |
|---|---|---|
| pair | s1, s2, d1, d2, x, vb1 | M1 and M2 fingers |
| tanks | (by name, outside the core) | the loss resistors of L2 and L4 |
| later | y, xgain_*, xbuffer_*, ib3, ib5, rfout | gain stage, buffer, their bias resistors and mirror diodes, the output resistor |
| rest | | replica, dummies, input resistor, source coils and the blocks outside the core |

The later stages are split once more, in this order: m3 (xgain_g3, ib3: M3, its diode, R3), m4 (xgain_g4: M4, R4), m5 (xbuffer_g5, ib5: M5, its diode, R5), m6 (xbuffer_g6: M6, R6) and rd (xbuffer_d6: the drain resistors). The schematic keeps name patterns for the same groups. A group that no device reaches, or whose devices make no noise, still fails.

## Shares against the design review

DR-25 gives M5 14%, M6 10% and M3 8% of the output noise at ss_hot on the extracted netlist, 37% for the later stages. The same rf run (`signoff sim signoff/jolcg.toml rf --corner ss_hot`, before the sink change) gives 2.30%, 4.86% and 2.05%, and 11.06% for the later stages, as shares of the output noise power. Summing the printed densities (V/sqrt(Hz)) of the devices instead of their squares reproduces the review's figures from that run (M5 14.0%, M6 10.2%, M3 9.6%, pair 45.5%). A sum of densities weights a device of many small fingers, such as the 100 fingers of M5, by about the square root of its finger count, so the review's shares overstate the later stages. Uncorrelated sources add in power, which is what `measure::noise_shares` sums, and the shares add up to the printed output noise within 2%.

The schematic shares in doc/noise_shares.txt before this change gave 6.6% for the later stages at ss_hot. The extracted core gives 10.5% to 11.8% at the hot corners. The coils were chosen on the extracted core, so the schematic's tanks sit higher in frequency and weight the pair differently, and the extracted shares are the ones that the NF rows stand on.

## Figures

From `make noise-shares` (`signoff sim signoff/jolcg.toml rf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, extracted core with the route loads). "Before" is the sink of 3 um fingers with 39 ohm at its drain, "after" the design (rf-buffer-sink-noise.md).

| Corner | NF before (dB) | NF after (dB) | pair (%) | tanks (%) | later (%) | M3 (%) | M4 (%) | M5 before (%) | M5 after (%) | M6 (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.3086 | 4.2969 | 71.91 | 13.22 | 8.78 | 2.31 | 1.47 | 1.72 | 1.30 | 3.46 |
| ss_cold | 3.6840 | 3.6753 | 72.06 | 14.15 | 8.10 | 2.06 | 1.28 | 1.39 | 1.06 | 3.43 |
| ss_hot | 5.3294 | 5.3113 | 71.38 | 12.80 | 10.52 | 2.07 | 1.46 | 2.30 | 1.71 | 4.95 |
| ff_cold | 3.4123 | 3.4062 | 70.32 | 13.33 | 9.13 | 2.96 | 1.96 | 1.22 | 0.95 | 3.11 |
| ff_hot | 5.1504 | 5.1308 | 70.07 | 11.71 | 11.81 | 3.22 | 1.95 | 2.82 | 2.15 | 4.25 |

The shares other than M5 are those after the change. A silent M5 would lower NF at ss_hot by about 0.07 dB, so the pair and the drain tanks, not the later stages, set the NF margin.
