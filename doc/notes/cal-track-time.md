# Replica gate settling within the track cycles

With VCM fixed, the first trial at ss_cold still read about 5 mV more positive at X_r than the line through the later trials (gm bench at ss_cold, schematic, search deck rerun with g1r and VB1 saved). At the hold edge g1r was 1.4 mV below VB1 in the first trial and 2.3 mV below it in the second, after the code moved by 8. The later trials, with code steps of 1 or 2, ended within 0.25 mV.

The transmission gate from VB1 to g1r conducts weakly at ss_cold (VB1 at 0.87 V), and with the 2.8 pF coupling capacitor on g1r its time constant is about 55 ns. Two track cycles (125 ns) leave e^-2.3, about 10%, of a VB1 step of 17 mV (eight codes) or of the 26 mV gate step of the previous trial. In the first trial g1r starts at VSS, since it is held off while cal is low. A wider gate does not help (cal-gate-switch.md).

cal_fsm now tracks for three cycles (c0 to c2), releases the comparator reset in the middle of c3, and steps in c4 and c5 with the strobe in c5. The BIAS cycle also tracks and resets, so the first trial gets four cycles. The trial still takes six cycles and DONE still rises on edge 38. X_r settles within 40 ns of the step at ss_cold, so one cycle before the strobe is enough. After the change the gm bench at ss_cold ended at code 15 with gm 0.09% from target (before the DAC was re-centred a second time), and the balance interpolated from the comparator inputs of all trials agreed with the line through the last three.
