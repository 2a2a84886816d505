# Slow start of the DAC cascode line at ss_cold

In the first full run of the gm bench at ss_cold (ss, 1.7 V, -40 C) the search ended at code 16 with gm 21% high, against code 10 at tt. VB1 was still at 0 V when the first trial began, 210 ns after EN. The replica therefore tracked with M1r off, X_r went to the rail in the first step, and the MSB was kept wrongly. Every later trial then read "too high".

The DAC's cascode gate line vcp was biased by 5.3 uA into a weak pfet diode. That current has to slew about 3.5 pF of cascode gates (832 um of pfet at l = 0.5 um) from VDD down to about 0.3 V, which took about 0.5 us at ss_cold. Until vcp came down the summing mirror had no path and the VB1 diode got no current.

The vcp sink and its diode are now four times wider at the same current density, so vcp sits at the same voltage and slews four times faster. VB1 is then settled 140 ns after EN, before the first trial, and the search at ss_cold ends at code 10 with gm 0.7% high (gm bench search deck at ss_cold, rerun with the new sizes).
