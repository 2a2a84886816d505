# Ratio of the two step currents

The two Istep copies must agree to 0.5% while one drives RREF (20 to 45 mV) and the other drives X_r (0.55 to 1.2 V). With l = 0.15 um cascodes and the RREF copy switched straight into the pin, the ratio was 0.977 at tt and code 7 (deck op_tt_27, operating point with step high). A first attempt with longer cascodes also failed, because the X_r copy dropped 0.42 V across its 4 um transmission gate and its cascode left saturation.

The copies now have l = 0.5 um cascodes biased to leave about 0.3 V across each top device, the RREF copy passes through a diode-connected nfet that lifts its drain to about the level of X_r, and the switches into X_r and into the dump node are 8 um nfet and 16 um pfet gates. The ratio is then 0.9996 at tt, 0.9999 at ss_cold and 0.9987 at ff_hot over the whole code range (decks op_tt_27, op_ss_-40, op_ff_125).
