# Replica gate switch at ss_cold

With a 1 um transmission gate from VB1 to g1r, g1r ended the two track cycles 19 mV below VB1 at ss_cold (deck b1_ssc, ss 1.7 V -40 C, code 10). At 0.9 V both halves of the gate are near threshold, the pfet through its body effect as well. The replica then ran at the wrong current, and the X_r step drifted from one trial to the next.

The gate is now an 8 um nfet with an 8 um pfet (two fingers each) and 4 um half-size dummies. The parasitic capacitance of the larger gate lowered k on g1r, so the coupling capacitor to g1r was enlarged to keep k equal on both gates. At the end of the second track cycle g1r is now within 0.03 mV of VB1 at ss_cold (deck b1_ssc2, code 10). A still wider gate would not help much, since its own capacitance sets the size of the coupling capacitor and the settling time constant grows with both.
