# Buffer sink current below its mirror ratio

With M5 and its diode at l = 0.15 (70 fingers of 2 um against one) and VB6 at 1.25 V, the buffer carried 2.52 mA instead of 3.5 mA at tt with 50 uA into ib5 (dev S-parameter deck, operating point, tt).

The follower output sits at 0.35 V while the diode sits at 0.85 V, and the channel-length modulation of a 0.15 um device takes about a quarter of the current at that difference. The gain stage mirror did not show this, because Y sits within 0.15 V of VB3.

M5 and its diode now use l = 0.3 (75 fingers of 3 um against one), and VB6 is raised to 1.40 V, so the output sits at 0.44 V at tt and 0.36 V at ss_hot with 0.23 V of vdsat. M5 then carries 3.49 mA at tt. With VB6 at 1.20 V, M5 falls into triode at ss_hot, its current drops from 4.28 to 3.78 mA and S21 loses about 1.3 dB, so VB6 must stay at or above 1.35 V at every corner (dev decks at ss_hot with VB6 swept).
