# StrongARM hysteresis from the SR latch load

The first strongarm drove a NAND SR latch straight from its two latch outputs. In the code sweep at tt (deck sw_tt, tt 1.8 V 27 C, codes 11 and 12 in both orders), the comparator repeated its previous decision with 2.5 mV and 3.1 mV of the opposite sign at its inputs.

The input capacitance of a NAND gate depends on the bit it holds. An nfet whose drain sits at 0 V shows its whole channel capacitance, while the one whose drain sits at VDD does not. The latch output that fed the held low side was therefore slower, and every decision leaned towards the last one.

Each latch output now drives an equal minimum inverter, and a NOR SR latch sits behind the inverters. Both outputs see the same load whatever is held. The same sweep then decided correctly at +2.5 mV and -3.0 mV in either order.
