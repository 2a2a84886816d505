# Systematic offset of the balance against the reported gm

At the code where the X_r step crosses zero, gm1r + gm2r read from the device operating point (@m...[gm]) was 1.4% above 1/(k Rext) at tt, 2.4% at ss_cold and 1.5% at ff_hot with the replica at M1r w = 20 um (decks sw_tt, sw_ssc, sw_ffh with op_tt_27, op_ss_-40, op_ff_125, Rext = 102.0 ohm). With M1r at w = 25 um the same runs give +0.5%, +1.0% and +0.5%.

A DC check on the replica alone (deck nl2, tt, M1r at w = 20 um, both gates stepped with X_r held) shows that the current change is 0.980 of (gm1r + gm2r) times the step for a 5.4 mV step and 0.987 for a 21.6 mV step. The first figure is the drop across the source and drain series resistance of the kit model, which the reported gm does not include. The second is the curvature of the pair over the step used here (about 22 mV on each gate at tt).

The calibration trims the gm seen at the terminals, which is what sets the input match. A bench that reports the core's gm from @m...[gm] will read about 2% above the terminal value, so the gm bench should take the input conductance at the terminals (or state the difference). The half step that is held after the search adds half a code, so the held gm is within 1.3% of target by @m...[gm] at the three corners that were run.
