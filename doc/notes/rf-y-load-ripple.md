# Resistive load at Y and the band ripple

The first attempt to take gain out of Y was 65 ohm (two res_high_po in parallel) in series with 3.6 pF from Y to VSS, with the follower sink raised to 5.7 mA. S21 at 3.7 GHz fell from 24.4 to 16.8 dB as intended, but the band peaked at 3.89 GHz and fell to 11.3 dB at 3.2 GHz, a ripple of 5.8 dB against 2.9 dB before (development S-parameter deck, tt, code 10).

In the first cut Y carried a gain of about 15 from the gate of M3, so the gate-drain capacitances of M3 and M4 appeared multiplied at their gates and loaded D1 and D2, which set their resonance and part of their damping. With a resistive load the stage gain fell to about 3, that Miller capacitance shrank, the two drains resonated higher, and their tanks were left with the coils' own Q of 8. Retuning L2 alone to 24 nH flattened the band to 2.5 dB but raised NF from 4.3 to 5.0 dB at tt, because the weights of D1 and D2 at Y moved apart.

A capacitor at Y behaves better. Its load current leads Y by 90 degrees, so the Miller path through the gate-drain capacitance has a real part (about gm Cgd / C_Y) that damps the drain tanks, and it adds no noise. With 0.68 pF at Y, L2 at 20 nH and L4 at 8.5 nH the ripple was 3.1 dB and NF 4.14 dB at tt (rf bench, schematic), and with the narrower gain stage that followed the ripple is at most 3.5 dB at every corner (rf-gain-linearity-trade.md).
