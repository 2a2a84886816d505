# S21 of the extracted core

The band minimum of core_s21 at tt falls from 21.04 dB on the schematic core to 15.66 dB on the extracted core (`signoff sim signoff/core.toml core --corner tt`, with and without `--schematic`; neither run includes the estimated wire loads). The response peaks at 25.3 dB near 3.9 GHz on the schematic and at 22.9 dB near 3.2 GHz when extracted (the same deck swept from 2 to 6 GHz), so the band edge at 4.2 GHz sets the minimum. At every corner the row holds with margin: 15.66 dB at tt, 15.82 dB at ss_cold, 14.08 dB at ss_hot, 17.93 dB at ff_cold and 14.95 dB at ff_hot (`signoff run signoff/core.toml`).

The devices themselves cost little. The extracted netlist with its parasitic capacitors removed gives 22.20 dB, with its peak at 3.7 GHz. Keeping only the parasitic capacitors on chosen nets of the extracted netlist at tt gives:

| Capacitors kept | core_s21 at tt |
|---|---|
| none | 22.20 dB |
| on G3, G4 and G6 | 18.32 dB |
| on G4 alone | 20.19 dB |
| on Y | 19.30 dB |
| on D1, S1, D2, S2 and RFIN | 20.29 dB |
| on OUT and RFOUT | 22.00 dB |
| all | 15.66 dB |

G4 carries 41 fF to the rails, most of it on the run from C7, which sits beside the pair so that D2 stays short, to the gate lane of M4. Y carries 52 fF to the rails from the 3 um straps of M3 and M4 and the lane between them. Both weaken the coupling of the drain tanks into the gain stage, and the loads on D1 and D2 detune L2 and L4.

Three changes of the layout recovered part of the loss at tt. Moving C7 from the gain stage to the pair raised core_s21 by 0.15 dB, as the wiring capacitance of D2 outside C7's plate overlap fell from 64 fF to 50 fF and that of G4 to the rails rose from 40 fF to 52 fF. Turning R4 round, so that its G4 end meets the gate lane near M4, added 0.14 dB. Drawing M3, M4, M5 and M6 as rows of fingers that share their diffusion, in place of single fingers, halved the drain and source areas on Y and OUT, shortened their buses, and raised core_s21 from 14.82 dB to 15.66 dB.

L2 and L4, and then L1 and L3, should be chosen again on the extracted core, as the architecture foresees.
