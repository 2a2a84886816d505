# S21 of the extracted core

The band minimum of core_s21 is 11.23 dB on the extracted core at tt against 10.67 dB on the schematic core (`signoff sim signoff/core.toml core --corner tt`, with and without `--schematic`; neither run includes the estimated wire loads). With the bench's coils the schematic core peaks above the band (16.6 dB at 4.45 GHz, the same deck swept from 2 to 6 GHz), and the wiring capacitance on the drain tanks moves the peak into the band (15.9 dB at 3.55 GHz), so the extracted core comes out higher at tt and at the fast corners:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 10.67 dB | 11.23 dB |
| ss_cold | 11.78 dB | 11.12 dB |
| ss_hot | 8.67 dB | 8.53 dB |
| ff_cold | 12.76 dB | 14.04 dB |
| ff_hot | 9.44 dB | 10.50 dB |

The extracted column is from `signoff run signoff/core.toml`, the schematic column from `signoff sim signoff/core.toml core --corner CORNER --schematic`.

Removing the parasitic capacitors to VSS and VDD of one net at a time from the extracted netlist, and running the core bench's deck at tt from `signoff run signoff/core.toml` on what is left, shows where the wiring still costs gain:

| Rail capacitors removed | core_s21 at tt |
|---|---|
| none | 11.23 dB |
| on G3 (24.9 fF) | 12.22 dB |
| on G4 (36.9 fF) | 12.17 dB |
| on D2 (28.4 fF) | 12.16 dB |
| on D1 (9.8 fF) | 11.74 dB |
| on Y (78.8 fF, of which about 29 fF is CY's plate overlap) | 11.86 dB |
| on G6 (19.0 fF) | 11.49 dB |
| on S1, S2 and RFIN | 11.31 dB |
| on G3, G4, G6, D1 and D2 together | 11.37 dB |

Each net alone is worth up to 1 dB, but all five together are worth only 0.14 dB, because the band minimum sits at a band edge and every change of capacitance on the drain tanks also moves their peak. The largest single parts left are bottom plates that the schematic fixes: C7's bottom plate is G4 and carries about 15 fF to the substrate, C8's is G6 with about 9 fF, and C1 and C2 put about 17 fF each on S1 and S2. By Magic's capacitance rules, G3 carries about 12 fF in the gate poly and gate straps of M3's 48 fingers and about 10 fF in its run from C4 along the bottom edge and up its gate lane.

Part of the loss is not wiring. Each unit finger of the pair rows has its own diffusion, so that the replica's fingers see the same surroundings as the core's, and the extraction gives every unit of M1 and M2 ad = as = 1.45 um² and pd = ps = 10.58 um, where the schematic gives about 0.73 um² and 5.3 um per finger (ad = 7.25 for the ten fingers of M1). The extra junction lies on D1, S1, D2 and S2. Setting the schematic's values on the 40 extracted devices of M1 and M2 raises core_s21 at tt from 11.23 dB to 11.83 dB. Shared drains between neighbouring units of M1 and M2 would recover most of it, but the shared units would then no longer see the same diffusion as the replica's, so the pair rows were left as they are. The schematic's ad, as, pd and ps of M1 and M2 could instead be raised to the drawn values, so that schematic runs see the junction that the layout has.

Six changes of the drawing, each measured at tt on core_s21, took it from 10.94 dB to 11.23 dB:

| Change | core_s21 at tt |
|---|---|
| the core redrawn on the current sizes | 10.94 dB |
| no met1 on the long sides of the gain stage and buffer rings (G3 to VSS 26.8 fF to 25.4 fF, G4 to VDD 10.4 fF to 9.1 fF) | 11.02 dB |
| D1's port stub on met4 over the VSS rail instead of met2 (D1 to VSS 11.1 fF to 10.3 fF) | 11.08 dB |
| 1 um buses in the pfet rows of the pair (D2 to the rails 30.9 fF to 29.5 fF, S2 to XR 19.6 fF to 14.3 fF) | 11.12 dB |
| the G4 run between C5A and C5B instead of under C5B (G4 to VSS 29.2 fF to 28.0 fF) | 11.14 dB |
| G3's bottom channel on met4 instead of met2, with R3 joined to the gate lane of M3 (G3 to VSS 25.4 fF to 24.9 fF) | 11.16 dB |
| no met1 on the source side of the pair rings, and 0.29 um in place of 0.5 um on their drain side, where it carries the replica's sources (D2 to VDD 17.0 fF to 15.9 fF, D1 to VSS 10.2 fF to 9.8 fF, S2 to VDD 14.4 fF to 12.0 fF) | 11.23 dB |

The drain-source coupling of the pair stayed at 4.25 fF (D1-S1) and 12.94 fF (D2-S2).

The top shows the same shift of the drain tanks. With the drawn core listed as the core cell of the rf bench (its layout build/layout/core.gds), `signoff sim signoff/jolcg.toml rf --corner tt --samples 0` gives s21_min_db = 8.47, s11_max_db = -13.03 and nf_db = 5.18 on the extracted core, against 12.10, -15.49 and 4.33 on the schematic (`--schematic`). S21 peaks at 3.29 GHz, well below the band centre. With L2 at 17 nH and L4 at 8 nH in place of 21 nH and 9.5 nH, the same run gives 10.48 dB, -14.46 dB and 5.42 dB, with the peak at 3.59 GHz. L2 at 16 nH and L4 at 7.5 nH give 10.00 dB, -15.57 dB and 5.30 dB with the peak at 3.69 GHz. At the other corners the same runs give:

| Corner | s21_min_db | s11_max_db | nf_db | s21_min_db, L2 17 nH, L4 8 nH | nf_db, L2 17 nH, L4 8 nH |
|---|---|---|---|---|---|
| tt | 8.47 | -13.03 | 5.18 | 10.48 | 5.42 |
| ss_cold | 7.85 | -14.37 | 4.32 | 10.15 | 4.50 |
| ss_hot | 6.66 | -14.28 | 6.46 | 9.04 | 6.88 |
| ff_cold | 9.67 | -11.77 | 4.00 | 10.26 | 4.26 |
| ff_hot | 8.49 | -11.02 | 6.11 | 9.84 | 6.28 |

With the shorter drain coils S21 holds 7 dB at every corner, but the noise figure of the extracted core exceeds 6 dB at ss_hot and ff_hot with either set of coils. With the schematic's junction values on the pair devices of the extracted netlist, the ss_hot deck gives 8.60 dB and 6.32 dB with the present coils, so the pair's diffusion explains most of the loss of S21 there but little of the noise. L1 to L4 should be chosen again on the extracted core at every corner.
