# S21 of the extracted core

The band minimum of core_s21 at tt falls from 21.04 dB on the schematic core to 14.68 dB on the extracted core (`signoff sim signoff/core.toml core --corner tt`, with and without `--schematic`; neither run includes the estimated wire loads). The response peaks at 25.3 dB near 3.9 GHz on the schematic and at 21.9 dB near 3.2 GHz when extracted (the same deck swept from 2 to 6 GHz), so the band edge at 4.2 GHz sets the minimum. At every corner the row holds with margin: 14.68 dB at tt, 14.80 dB at ss_cold, 12.72 dB at ss_hot, 17.22 dB at ff_cold and 13.99 dB at ff_hot (`signoff run signoff/core.toml`).

The devices themselves cost little. The extracted netlist with its parasitic capacitors removed gives 21.43 dB, although each finger is drawn with its own diffusion and so has larger drain and source areas than the schematic's shared ones. Keeping only the parasitic capacitors on chosen nets of the extracted netlist at tt gives:

| Capacitors kept | core_s21 at tt |
|---|---|
| none | 21.43 dB |
| on G3, G4 and G6 | 17.86 dB |
| on G4 alone | 19.55 dB |
| on Y | 18.90 dB |
| on D1, S1, D2, S2 and RFIN | 19.77 dB |
| on OUT and RFOUT | 21.22 dB |
| all | 14.68 dB |

G4 carries 51 fF to the rails over the run from C7, which sits beside the pair so that D2 stays short, to the gate lane of M4. Y carries about 78 fF to the rails from the 3 um straps of M3 and M4 and the lane between them. Both weaken the coupling of the drain tanks into the gain stage, and the loads on D1 and D2 detune L2 and L4. Moving C7 from the gain stage to the pair raised core_s21 at tt by 0.15 dB, as the wiring capacitance of D2 outside C7's plate overlap fell from 64 fF to 50 fF and that of G4 to the rails rose from 40 fF to 52 fF.

L2 and L4, and then L1 and L3, should be chosen again on the extracted core, as the architecture foresees.
