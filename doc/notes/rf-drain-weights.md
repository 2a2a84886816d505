# Gain stage loading of the drain tanks

The first cut coupled D1 and D2 to the gain stage through 1 pF each, with M3 at 90 um and L2 = L4 = 8 nH. NF was 4.99 dB at tt with 1.0 mA in the pair (dev noise deck, tt). A current injected into D1 saw only 380 ohm at resonance (3.6 GHz), against about 700 ohm of parallel resistance with the gain stage disconnected, and the transimpedances to Y from D1 and D2 differed by 0.83 and 34 degrees at 3.7 GHz.

The loading comes from the Miller path of M3 and M4. Y has a capacitive load, so the current through Cgd has a real part at the gate, and with 1 pF of coupling it lands on the tank whole. The weight of D1 was also too large for the pair noise to cancel as intended.

C4 is now 0.1 pF in series with a 64 um M3, which leaves about 0.115 pF on D1 (L2 = 18 nH), and C7 is 1.5 pF into a 160 um M4, with about 0.22 pF on D2 (L4 = 8 nH). The values come from a grid over C4, C7, L2, L4, M3 and M4 scored on NF at tt and ss_hot. At the chosen point the transimpedance ratio from D2 and D1 to Y is 0.73 at 2 degrees at 3.7 GHz, and NF is 4.09 dB at tt (1.0 mA) and 5.16 dB at ss_hot (20 mS). Raising the weight of D2 further, with a 240 um M4 or L4 = 10 nH, detuned the D2 tank and gave 5.35 to 7.85 dB at tt, so the phase of the two paths matters more than their magnitude.

Because D1 is light, its resonance moves by about 8% for each 20 fF added there. L2 should be chosen again once the core is extracted.
