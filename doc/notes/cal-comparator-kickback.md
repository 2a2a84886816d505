# Unequal kickback on the AC-coupled comparator inputs

With inn coupled from VSS and inp coupled from X_r, the strobe edge kicked inp by -47 mV and inn by -41 mV (deck b1, tt 1.8 V 27 C, code 11). The latch resolved during this 6 mV transient and returned 0 with +1.5 mV of real signal.

The kickback charge of the input pair sees 1 pF to ground on the inn side. On the inp side it sees 1 pF in series with the small capacitance of X_r, whose 1.2 kohm output resistance is far too slow to help within the latch decision.

X_r now carries 4 pF to VSS, and inn is coupled from a node that copies this network (4 pF to VSS in parallel with 1.2 kohm of res_high_po). Both inputs see the same impedance at the edge, so the kick is common mode. In the same run the input difference stayed between 2.5 and 2.8 mV through the strobe edge, and the decision was correct. The 4 pF adds about 5 ns to the settling of X_r, which is small next to the half cycle before the reset is released and the two step cycles before the strobe.
