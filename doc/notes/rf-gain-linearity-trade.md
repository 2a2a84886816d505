# Gain against linearity in the gain stage and follower

The first cut gave 24.3 dB at 3.7 GHz and compressed near -31 dBm of input, with Y swinging 1 V and the follower's output held near its sink current times the load. The gain stage and the buffer now split the gain differently.

| Part | First cut | Now | Reason |
|---|---|---|---|
| M3, M4 | 64 fingers of 1 um, 32 fingers of 5 um | 48 fingers of 1 um, 24 fingers of 5 um | less capacitance on D1 and D2 widens the band, at the same current density |
| gain stage current | 64 DAC units (2.7 mA at tt) | 48 DAC units (2.0 mA at tt) | follows the width |
| load at Y | none | 0.75 pF MIM to VSS (xcy) | takes about 11 dB out of Y without noise, and its Miller conductance damps the drain tanks |
| follower M6 | 12 fingers of 5 um, drain at VDD | 24 fingers of 5 um, drain through 39 ohm (xrd1 to xrd4) | the drain senses the follower current for the sink |
| sink M5 | 75 fingers, gate on the DAC copy ib5 (3.1 mA at tt) | 100 fingers, gate on a fixed 64 uA copy of IREF through 20 kohm and on the follower's drain through 1 pF (xcf), 5.7 mA at tt | the sink no longer falls with the code at ff_cold, and it takes the negative half of the load current |
| DAC copy xm5p, xm5c | one output unit | removed | ib5 comes from xmp5 in the bias block |
| L2, L4 | 18 nH, 8 nH | 21 nH, 9.5 nH | retuned for the lighter drains |
| L1, L3 | 10 nH, 10 nH | 9 nH, 9 nH | the lighter drains raise the pair's input resistance near 4.2 GHz, and the smaller source coils bring S11 at ff_hot back by about 0.6 dB |

The coupling capacitors C4 and C7 are unchanged, so the weights of D1 and D2 at Y, and with them the pair's noise, stay close to the first cut.

## Buffer

When the output swings down, the load returns current into OUT and the follower's current falls. Its drain (d6) then rises by that change times 39 ohm, and xcf carries the rise to the gate of M5, which sinks more. The follower's current therefore swings less than the load current, and M6 no longer cuts off at a negative peak near the sink current. The same loop lowers the output resistance, so the follower passes 0.70 of its gate to OUT against 0.56 with its drain at VDD (tt, -40 dBm). In the positive half the loop shares the load current between a rising M6 and a falling M5. With the drain sense the sink could drop from 6.8 to 5.7 mA at the same P1dB. d6 sits 0.22 V below VDD at 5.7 mA, and M6 keeps about 1 V between drain and source at ss_cold.

## Results

Figures from `taskset -c 2,3 signoff sim signoff/jolcg.toml whole --corner C --samples 0` and the same for rf, on the schematic with the estimated wire loads, each at the code that the corner's calibration reached. The codes are those of the DAC before it was re-centred (cal-dac-range-mismatch.md). Calibration sets the same pair current with the new DAC, so the figures stand, with the codes 17, 17, 27, 6 and 16 (rf on the schematic at tt after the merge: S21 band minimum 13.87 dB, NF 4.28 dB). The gain is that of the -40 dBm tone in the whole bench. The P1dB is the bench's p1db_dbm, from the level sweep that follows the tone (-30 to -13 dBm). The same bench gives -31.4 dBm for the first cut at tt.

| Corner | Code | Gain (dB) | S21 at 3.7 GHz (dB) | S21 band minimum (dB) | S21 ripple (dB) | S11 max (dB) | NF (dB) | Power (mW) | P1dB (dBm) | Limiting node |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 16.91 | 16.97 | 13.92 | 3.42 | -14.26 | 4.27 | 16.20 | -18.89 | Y |
| ss_cold | 9 | 17.77 | 17.83 | 14.81 | 3.27 | -16.46 | 3.72 | 14.37 | -21.30 | Y, then D2 |
| ss_hot | 16 | 17.03 | 17.09 | 13.83 | 3.44 | -16.11 | 5.30 | 17.67 | -19.24 | Y |
| ff_cold | 3 | 16.09 | 16.14 | 13.25 | 3.53 | -12.04 | 3.36 | 14.35 | -18.90 | output |
| ff_hot | 9 | 15.00 | 15.05 | 12.33 | 3.19 | -11.13 | 5.16 | 17.97 | -18.05 | Y and output |

S11 at ff_hot is 1.8 dB worse than the first cut's -12.97 dB, which leaves less room for the drain-source coupling of the drawn core. The least mu over 0.1 to 20 GHz is 1.051 (ss_hot), still set by S22 at 0.1 GHz, and above 1 GHz it stays over 1.4 (ss_hot and ff_hot). The later stages hold 4.5 to 9.6% of the output noise (ff_hot the most). Settle and startup stay at 2.35 us. The whole bench took 39 to 44 s of CPU a corner with the level sweep, against 16 s before it.

## Limiting node

The node amplitudes come from a development deck at each corner with the bench's code held through the logic ports and the same stepped tone (levels from -40 to -8 dBm, 20 cycles each, amplitude fitted over the last 12). The table gives the compression of each stage at -18 dBm, that is the change of its output-to-input ratio from the -40 dBm value, in dB.

| Corner | RFIN | D1, D2 over RFIN | M3, M4 gates over D1, D2 | Y over M4 gate | follower output over its gate |
|---|---|---|---|---|---|
| tt | +0.7 | -0.7, -0.9 | +0.1, -0.2 | -0.6 | -0.3 |
| ss_cold | +0.5 | -0.6, -1.2 | +0.1, +0.1 | -1.1 | -0.1 |
| ss_hot | +0.5 | -0.6, -0.8 | +0.1, +0.1 | -1.0 | -0.1 |
| ff_cold | +0.9 | -1.2, -1.3 | -0.1, +0.2 | -0.2 | -0.7 |
| ff_hot | +1.1 | -1.2, -1.2 | +0.1, -0.2 | -0.3 | -0.2 |

The pair compresses by about 1 dB, but its input conductance falls with it, so RFIN rises by nearly as much and D1 and D2 stay within 0.75 dB of linear against the source (D2 at ss_cold the most). The loss is in the gain stage and, at the fast corners, the follower. At -18 dBm at tt the gates of M3 and M4 swing 330 and 370 mV, about their overdrive, so the stage's output current clips on alternate half cycles while Y (0.41 V) is well inside its swing. Raising Y's bias by 0.11 to 0.15 V with a divider in M4's self-bias did not move the P1dB (tt and ss_cold, plain follower), so Y's level is not the limit, the drive of M3 and M4 is. At ff_hot a further 0.3 dB is lost between OUT and RFOUT.

## Trade

Rows marked bench come from the whole and rf benches at all five corners (the first two with a level sweep from -26 dBm), the others from the development deck at tt (code 10).

| Variant | Source | Gain at tt (dB) | P1dB at tt (dBm) | Power at tt (mW) | Other effect |
|---|---|---|---|---|---|
| full-width gain stage, 0.68 pF at Y, L2 20 nH, L4 8.5 nH, plain follower with 6.2 mA | bench | 17.08 | -20.43 | 18.44 | ripple 4.0 and 4.2 dB at ss_cold and ss_hot, NF 5.15 dB at ss_hot |
| narrower gain stage, 0.54 pF, L2 21 nH, L4 9.5 nH, L1 and L3 9 nH, plain follower with 6.8 mA | bench | 17.13 | -20.57 | 18.20 | ripple at most 3.4 dB, NF 5.30 dB at ss_hot |
| the above with the drain-sensed follower at 5.7 mA and 0.75 pF (the design) | bench | 16.91 | -18.89 | 16.20 | ripple at most 3.5 dB, NF 5.30 dB at ss_hot |
| design with the sink at 6.8 mA and 50 ohm at the drain | dev | 17.1 | -19.1 | 18.3 | |
| design with the gain stage current 1.5 times (ib3), 50 ohm at the drain, 0.92 pF at Y | dev | 17.0 | -18.8 | 18.0 | |
| first row with the sink at 7.3 mA | dev | 17.0 | -19.7 | 20.5 | |
| first row with VB6 0.1 V higher | dev | 17.1 | -20.2 | 18.7 | |
| first row with the gate drive of M3 and M4 halved by capacitors to the rails, 0.3 pF at Y, L4 8.25 nH, sink 7.3 mA | dev | 16.9 | -18.5 | 20.5 | NF 5.50 dB at ss_hot and ff_hot, ripple 7.1 dB at ss_hot |
| design with the gate drive cut by a fifth the same way, 50 ohm at the drain, 0.6 pF at Y | dev | 16.0 | -17.3 | 16.3 | NF 4.77 dB at tt |
| first row with M4 degenerated by 20 ohm, 0.41 pF at Y | dev | 17.1 | -20.3 | 18.4 | NF 5.13 dB at tt |

With the follower fixed, the drive of M3 and M4 sets the P1dB at tt and at the slow corners. Cutting that drive with capacitors from the gates to the rails reaches -18 dBm, but the weights of D1 and D2 at Y then move apart (NF) and the capacitance on D2 comes to rest on a MIM capacitor in series with the gate of M4, which moves apart from it over the corners. More gain stage current buys 0.2 dB for 1.8 mW. The design therefore stops at -18.9 dBm at tt, 0.9 dB short of the stretch row, at 16.2 mW.
