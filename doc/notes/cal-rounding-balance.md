# Held code one away from the nearest at ff_cold

With the step at 6 units and the DAC re-centred so that ff_cold trimmed near code 4, the gm bench at ff_cold (`signoff sim signoff/jolcg.toml gm --corner ff_cold --samples 0`, schematic, RREF 102.0 ohm) held code 3 with gm 1.9% low, while code 4 gave 1.2% high, and gm_rounding read 1.56 against a limit of 1.

The half-step search puts the held current within half a code of the balance, not of the target. The bench now interpolates the comparator's input difference at the strobe of each trial to find the balance between codes, and the balance at ff_cold lay at trial code 3.93 with gm 0.57% below target there. A balance off target by e moves the held code away from the nearest one whenever the balance lies within e / s of a whole code, where s is the gm step of one code. The balance error is the sum of the replica's step nonlinearity (-1.3% at ss_cold to -3.2% at ff_cold at 6 units, from the bench's two step sizes), the reading of the core's gm from the model's operating point (cal-gm-intrinsic.md), the Istep copy ratio and the gate switch residue, and it differs by corner, so one RREF cannot null it everywhere.

RREF is now 101.6 ohm, which raises the target of the balance by 0.4%. With the DAC as it now stands (1.5 output units in the summing diode, base of 17 units) and the 2 pF comparator coupling, the bench's balance error is -0.17% at ff_cold, +0.82% at ss_cold, +0.32% at tt, +0.22% at ss_hot and +0.08% at ff_hot, and gm_rounding holds at all five corners (0.07, 0.28, 0.46, 0.75 and 0.11). Any RREF from about 101.0 to 101.8 ohm keeps every corner nearest. ss_hot has the least margin, set by where its balance falls between codes rather than by RREF.
