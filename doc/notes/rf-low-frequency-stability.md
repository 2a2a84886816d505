# Negative stability factor at 0.1 GHz

The first cut of the signal path showed an Edwards-Sinsky mu of -1.02 at 0.1 to 0.11 GHz at tt, while every frequency above 0.5 GHz stayed above 1.3 (dev S-parameter deck, `sp dec 100 0.1g 20g`, tt, L1 = 7.6 nH, L3 = 12 nH).

The cause is the input below about 0.3 GHz. There the source coils short S1 and S2, and RFIN sees only C1 and C2 in series, so its real part is a few milliohm and its sign follows small feedback terms of the pair. |S11| then sits at 1.000004, and mu changes sign with it. The same configuration with L1 = L3 = 10 nH gave +1.02, which shows how fragile the margin was. RFIN and RFOUT also had no DC path of their own on chip.

The fix is a 2 kohm res_high_po from RFIN to VSS (input_pair) and another from RFOUT to VSS (buffer). The least mu is now 1.07 at 0.1 GHz, set by |S22| = 0.935 there, at all five corners. The input resistor adds 0.026 to F at tt (under 0.05 dB) and the output resistor takes about 0.1 dB of S21 as its share of the 50 ohm load.
