# Balance between codes when every trial has one sign

In the 20-sample mismatch run of the gm bench at ff_cold (`signoff sim signoff/jolcg.toml gm --corner ff_cold --samples 20`, schematic), sample 14 gave no value, because the comparator inputs at the strobe of all five trials had one sign. The comparator had kept the trial at code 8 on an input of -1.0 mV, so the search never tried a code below 8, and the balance (near trial code 7.8) lay outside the trials.

measure.balance_point now interpolates between the two trials around the change of sign and, where the steps keep one sign, extends the line through the two trials at the end nearer zero by at most one code. More than one change of sign, or a crossing further out, still fails the bench. The bench also holds five codes around the trimmed one for the interpolation of gm, so a balance just outside the trials still has held codes on both sides.
