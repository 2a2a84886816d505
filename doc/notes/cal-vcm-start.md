# VCM still rising at the first trial

After the step currents grew to 6 units and the DAC was re-centred, the gm bench at ss_cold (`signoff sim signoff/jolcg.toml gm --corner ss_cold --samples 0`, schematic) ended at code 16 with gm 2.2% high, and gm_rounding read 24.9 against a limit of 1. The comparator input difference at the first reset release was 13 mV, against 0.2 mV in every later trial, and the first trial (code 16, the MSB) was decided with the wrong sign. The balance at ss_cold lay at trial code 15.6, close enough to 16 that the first trial's error decided the MSB.

VCM comes on with cal, one cycle before the search. It was set by 21 uA into 57 kohm, and with the 1.8 pF hold capacitor and both 1 pF coupling capacitors on it during the reset its time constant was about 216 ns. At the first reset release, 170 ns after cal rose, VCM was still rising at about 2 mV/ns, and the two inputs lagged it by different amounts through the reset switches.

VCM is now 171 uA into 7.1 kohm (ip/bias.sp), which keeps the level and cuts the time constant to 27 ns. In the same run the input difference at the first release fell to 0.25 mV. The short resistor was trimmed to l = 6.65 um, since its end resistance put VCM at 1.34 V at tt with the length scaled from the first cut. VCM then sits at 1.21 V at tt, 1.05 V at ff_cold and 1.38 V at ss_hot (operating points with cal high). The extra 150 uA flows only while the search runs.
