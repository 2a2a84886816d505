# Drain coils on the extracted core

With the coils chosen on the schematic (L1 = L3 = 9 nH, L2 = 21 nH, L4 = 9.5 nH), the rf bench on the extracted core gave a band minimum of S21 of 8.4 dB at tt and 6.6 dB at ss_hot, below the 7 dB row, with a ripple of 7.5 to 9.4 dB and NF of 6.4 dB at ss_hot and 6.1 dB at ff_hot (`signoff sim signoff/jolcg.toml rf --corner C --samples 0`, the drawn core of that revision). S21 peaked near 3.3 GHz, so the drain tanks sat too low in frequency.

The cause is the capacitance that the drawing adds on D1 and D2 and on the gates behind them. The pair's fingers have their own diffusion (1.45 um2 of drain a finger, against the 0.73 um2 that the schematic assumed for shared diffusion), and the wiring of D2, G3 and G4 adds some tens of fF (doc/core_layout.md). The schematic of the pair and the replica now carries the drawn junctions.

The coils were chosen again on the extracted core with a development deck (not kept) that holds each corner's code, sweeps S parameters over the band and runs .noise at 3.7 GHz, over a grid of L1 (8.5 to 9.5 nH), L3 (8.5 and 9 nH), L2 (17 to 20 nH) and L4 (6.5 to 8 nH), scored on the least S21 over the five corners with NF beside it. NF is the sharper constraint, because the weight of D2 at Y moves with the tuning of L4: with L2 = 17 nH and L4 = 8 nH the band minimum held 9.0 dB but NF reached 6.8 dB at ss_hot, and with L4 = 6.5 nH it reached 6.3 dB. L2 = 19 nH and L4 = 7 nH gave the best worst-case S21 (9.25 dB) with NF at most 5.31 dB. L1 and L3 move S11 by a few tenths of a dB and S21 by less than 0.05 dB, so they stay at 9 nH.

With L2 = 19 nH and L4 = 7 nH the rf bench on the extracted core gives, at tt, ss_cold, ss_hot, ff_cold and ff_hot: S21 band minimum 10.91, 10.54, 9.38, 10.48 and 9.56 dB, S11 at most -13.91, -15.54, -15.14, -12.53 and -11.50 dB, NF 4.32, 3.68, 5.31, 3.43 and 5.23 dB, and mu at least 1.052. The ripple is 3.5 to 5.1 dB, above the 3 dB aim, because the tanks are set for the band minimum and NF at the worst corner rather than for flatness. benches/core.sp uses the same coils.

These coils were chosen again once the routes to the coils were carried in every run and the rows were redrawn (rf-route-loads-coils.md).
