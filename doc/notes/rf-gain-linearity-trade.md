# Gain against linearity in the gain stage and follower

The first cut gave 24.3 dB at 3.7 GHz and compressed near -31 dBm of input, with Y swinging 1 V and the follower's output held near its sink current times the load. The gain stage and the buffer now split the gain differently.

| Part | First cut | Now | Reason |
|---|---|---|---|
| M3, M4 | 64 fingers of 1 um, 32 fingers of 5 um | 48 fingers of 1 um, 24 fingers of 5 um | less capacitance on D1 and D2 widens the band, at the same current density |
| gain stage current | 64 DAC units (2.7 mA at tt) | 48 DAC units (2.0 mA at tt) | follows the width |
| load at Y | none | 0.54 pF MIM to VSS (xcy) | takes about 7 dB out of Y without noise, and its Miller conductance damps the drain tanks |
| follower M6 | 12 fingers of 5 um | 24 fingers of 5 um | about 50 mS at the larger current |
| sink M5 | 75 fingers, DAC copy ib5 (3.1 mA at tt) | 120 fingers, fixed 64 uA copy of IREF (6.8 mA at tt) | 1.4 times the peak load current at -18 dBm, and the sink no longer falls with the code at ff_cold |
| DAC copy xm5p, xm5c | one output unit | removed | ib5 comes from xmp5 in the bias block |
| L2, L4 | 18 nH, 8 nH | 21 nH, 9.5 nH | retuned for the lighter drains |
| L1, L3 | 10 nH, 10 nH | 9 nH, 9 nH | the lighter drains raise the pair's input resistance near 4.2 GHz, and the smaller source coils bring S11 at ff_hot back from -10.8 to -11.4 dB |

The coupling capacitors C4 and C7 are unchanged, so the weights of D1 and D2 at Y, and with them the pair's noise, stay close to the first cut.

## Results

Figures from `taskset -c 2,3 signoff sim signoff/jolcg.toml whole --corner C --samples 0` and the same for rf, on the schematic with the estimated wire loads, each at the code that the corner's calibration reached. The gain is that of the -40 dBm tone in the whole bench. The P1dB is the bench's p1db_dbm, from the level sweep that follows the tone (-30 to -13 dBm). The same bench gives -31.4 dBm for the first cut at tt.

| Corner | Code | Gain (dB) | S21 at 3.7 GHz (dB) | S21 band minimum (dB) | S21 ripple (dB) | S11 max (dB) | NF (dB) | Power (mW) | P1dB (dBm) | Limiting node |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 17.13 | 17.19 | 14.31 | 3.20 | -14.63 | 4.27 | 18.20 | -20.57 | Y, then output |
| ss_cold | 9 | 17.58 | 17.64 | 14.86 | 2.99 | -16.81 | 3.73 | 16.21 | -21.91 | Y |
| ss_hot | 16 | 16.95 | 17.01 | 13.98 | 3.17 | -16.41 | 5.30 | 19.59 | -20.27 | Y, then output |
| ff_cold | 3 | 16.91 | 16.96 | 14.17 | 3.39 | -12.30 | 3.36 | 16.38 | -20.98 | output |
| ff_hot | 9 | 15.63 | 15.68 | 13.05 | 3.08 | -11.38 | 5.15 | 20.18 | -19.20 | output |

S11 at ff_hot is 1.6 dB worse than the first cut's -12.97 dB, which leaves less room for the drain-source coupling of the drawn core. The least mu over 0.1 to 20 GHz is 1.057 (ss_hot), still set by S22 at 0.1 GHz. The later stages hold 5 to 9% of the output noise (ff_hot the most). Settle and startup stay at 2.35 us. The whole bench took 40 s of CPU at ff_cold on an idle core, and up to 47 s at other corners while the machine was loaded.

## Limiting node

The node amplitudes come from a development deck at each corner with the bench's code held through the logic ports and the same stepped tone (levels from -40 to -8 dBm, 20 cycles each, amplitude fitted over the last 12). The table gives the compression of each stage at -18 dBm, that is the change of its output-to-input ratio from the -40 dBm value, in dB.

| Corner | RFIN | D1, D2 over RFIN | M3, M4 gates over D1, D2 | Y over M4 gate | follower output over its gate |
|---|---|---|---|---|---|
| tt | +0.7 | -0.6, -1.0 | -0.1, +0.1 | -0.8 | -0.6 |
| ss_cold | +0.5 | -0.5, -1.2 | +0.2, +0.1 | -1.0 | -0.4 |
| ss_hot | +0.5 | -0.5, -0.9 | -0.1, +0.1 | -0.9 | -0.7 |
| ff_cold | +0.7 | -1.1, -1.1 | +0.3, +0.2 | -0.4 | -1.3 |
| ff_hot | +1.1 | -1.0, -1.5 | -0.1, +0.2 | -0.3 | -0.6 |

The pair compresses by about 1 dB, but its input conductance falls with it, so RFIN rises by nearly as much and D1 and D2 stay within 0.75 dB of linear against the source (D2 at ss_cold the most). The loss is in the gain stage and the follower. At -18 dBm at tt the gates of M3 and M4 swing 320 and 370 mV, about their overdrive, so the stage's output current clips on alternate half cycles while Y (0.51 V) is still well inside its swing. Raising Y's bias by 0.11 to 0.15 V with a divider in M4's self-bias did not move the P1dB (tt and ss_cold), so Y's level is not the limit. The follower compresses as its output current approaches the sink current (0.7 of it at -18 dBm at tt). The slow corners are limited by the gain stage and the fast corners by the follower.

## Trade

The first design of this stage kept the gain stage at full width (64 and 32 fingers) with 0.68 pF at Y, L2 at 20 nH, L4 at 8.5 nH and a 6.2 mA sink. On the same benches it gave -20.43 dBm at tt with 18.44 mW and NF 4.14 dB (5.15 dB at ss_hot), but the ripple was 4.0 and 4.2 dB at ss_cold and ss_hot (whole and rf, all five corners, level sweep from -26 dBm). The narrower stage, with 0.6 mA more in the sink and the smaller source coils, costs 0.13 to 0.15 dB of NF and 0.1 to 0.4 dB of P1dB for a ripple of at most 3.4 dB at every corner, at 0.2 mW less.

The variants below were run in the development deck at tt (code 10) on top of that first design.

| Variant | Gain (dB) | P1dB (dBm) | Power (mW) | Other effect |
|---|---|---|---|---|
| first design of this stage | 17.1 | -20.3 | 18.5 | |
| sink 7.3 mA (130 fingers) | 17.0 | -19.7 | 20.5 | |
| gain stage current 1.5 times (ib3) | 17.0 | -19.9 | 20.7 | |
| VB6 0.1 V higher | 17.1 | -20.2 | 18.7 | |
| M3 and M4 gate drive halved by capacitors to the rails, Y load 0.3 pF, L4 8.25 nH, sink 7.3 mA | 16.9 | -18.5 | 20.5 | NF 4.30 at tt, but 5.50 at ss_hot and ff_hot, ripple 7.1 dB at ss_hot |
| M4 degenerated by 20 ohm, Y load 0.41 pF | 17.1 | -20.3 | 18.4 | NF 5.13 at tt |

Halving the gate drive reached the -18 dBm aim within 0.5 dB, but it makes the capacitance on D2 depend on a MIM capacitor in series with the gate of M4, and the two move apart over the corners. It is not used. More sink current buys about 0.6 dB per mA, at 1.8 mW per mA, so the sink stays at 6.8 mA to hold power near 18 mW. The P1dB at tt is therefore about 2.6 dB short of the -18 dBm stretch row.
