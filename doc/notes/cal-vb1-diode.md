# VB1 diode finger width

The first VB1 diode was an nfet_01v8 of w = 2 um, nf = 1, l = 0.15 um, 1/20 of M1. In the operating-point sweep at ff_cold (deck op_ff_-40, ff 1.9 V -40 C) code 0 gave a replica current of 0.67 mA and 13.5 mS, so the target of 10 mS lay below the bottom of the DAC range. At tt the replica carried 12.4 times the diode current instead of 10.

The narrow-width shift of the threshold differs strongly between a 2 um and a 5 um finger. At ff_cold and equal bias a 5 um finger carries 4.9 times the current of a 2 um finger, not 2.5 times (deck nw, ff -40 C). The drain of M1r also sits at X_r rather than at its gate voltage, which adds about 15% through DIBL.

The diode is now one 5 um finger of M1, fed with a mirror copy scaled so that the pair carries 20 DAC units, and ib3 and ib5 each carry one unit (I_pair/20). With M1 at 10 fingers the diode is 1/10 of M1 and gets 2 units. The base is 14 units, which puts the end of the search at code 10 at tt, 9 at ss_cold and 9 at ff_hot (decks sw_tt, sw_ssc, sw_ffh). The operating points put ff_cold near code 3 and ss_hot near code 16.
