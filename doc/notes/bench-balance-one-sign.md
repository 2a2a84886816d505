# Balance between codes when every trial has one sign

In the 20-sample mismatch run of the gm bench at ff_cold (`signoff sim signoff/jolcg.toml gm --corner ff_cold --samples 20`, schematic), sample 14 gave no value, because the comparator inputs at the strobe of all five trials had one sign. The comparator had kept the trial at code 8 on an input of -1.0 mV, so the search never tried a code below 8, and the balance (near trial code 7.8) lay outside the trials.

measure.balance_point now interpolates between the two trials around the change of sign and, where the steps keep one sign, extends the line through the two trials at the end nearer zero by at most one code. More than one change of sign, or a crossing further out, still fails the bench. The bench also holds five codes around the trimmed one for the interpolation of gm, so a balance just outside the trials still has held codes on both sides.

The 20-sample run at tt (`signoff sim signoff/jolcg.toml gm --corner tt --samples 20`) then lost sample 15 to the same cause in the half-step search. Its comparator kept trials at -3.9 mV (full step) and -3.7 mV (half step), and the half-step balance lay 1.04 codes below the lowest trial. One sample's comparator offset had voided the gm_sum_mismatch row, although its gm figures were sound (code 15, 3.8%). The bench now extends by up to two codes, and where the balance is still out of reach it prints balance_found = 0 with a note and leaves out the balance terms, while the gm figures stand. Every sample with a balance prints balance_found = 1.
