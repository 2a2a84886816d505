# VB1 diode with a narrow finger

The first development bench set VB1 with a 1/20 copy of M1 made as one 2.5 um finger (M1 has 5 um fingers). At tt the pair carried 23.7 times the diode current instead of 20, and at ff_cold 56 times, because the narrow-width shift of the threshold differs between the two finger widths and between corners (gm sweep deck, all five corners).

The bench now uses one 5 um finger of M1 (1/10) as the diode. The ratio of pair to diode current at 20 mS is then 10.8 at tt and runs from 9.4 (ss_cold) to 14.5 (ff_hot). What remains is the drain-voltage difference, because X sits between 0.19 V below VB1 (ss_cold) and 0.52 V above it (ff_hot). The calibration measures gm directly, so this ratio only sets the DAC span.
