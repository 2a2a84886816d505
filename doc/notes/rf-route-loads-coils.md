# Routes to the coils, and the coils chosen again

The extracted runs carried no load for the routes from the core's edge to L1 to L4, although the schematic runs carried 20 fF on each of S1, S2, D1, D2 and X. With those 20 fF back in every run (ip/route_loads.sp, instantiated by the top and by the core bench), the rf bench on the extracted core gave a least S21 of 6.56 dB at ss_hot against 9.38 dB before, with the peak below 3.7 GHz and a ripple of 7.6 dB (`signoff sim signoff/jolcg.toml rf --corner ss_hot`, coils of 9, 19, 9 and 7 nH). core_s21 at ss_hot fell to 6.47 dB. The full-length straps, the replica's source buses and the met5 rails then took about 1.3 dB more (layout-full-straps.md), leaving 5.29 dB at ss_hot and 7.09 dB at tt.

The cause is the same as in rf-coils-extracted.md: the capacitance on D1 and D2 sets the drain tanks, D1's resonance moves about 8% for 20 fF, and the gain stage's load at Y tilts S21 down by about 2.4 dB across the band, so the tanks must peak above the middle of the band. At ss_hot the least S21 lay at 4.2 GHz (7.6 dB against 9.4 dB at 3.2 GHz for the best coils below).

The coils were chosen again on the redrawn, extracted core with the route loads, with a development deck (not kept) that holds each corner's code from the rf bench's run folder, sweeps S parameters over the band at 21 points and runs .noise at 3.7 GHz. A first grid of L1 = L3 (8 and 9 nH), L2 (13 to 16 nH) and L4 (5 to 6.5 nH) over the five corners showed NF as the binding constraint once more: L4 below 6 nH moves D2's tank off 3.7 GHz and NF at ss_hot reaches 7 to 9.7 dB, and L2 = 16 nH with L4 = 6 nH held a least S21 of 7.88 dB but NF 5.86 dB. A finer grid of L1 and L3 (7 to 9 nH each), L2 (14.5 to 15.5 nH) and L4 (6.25 to 6.75 nH) gave a flat optimum near 7.7 dB with NF at most 5.4 dB. L1 and L3 move S11 by about 1 dB and S21 by under 0.05 dB. L1 = L3 = 8 nH, L2 = 15.5 nH and L4 = 6.25 nH were chosen.

With these coils the rf bench on the extracted core gives, at tt, ss_cold, ss_hot, ff_cold and ff_hot: least S21 9.31, 9.00, 7.70, 9.11 and 7.99 dB, S11 at most -14.88, -15.04, -14.52, -13.52 and -12.29 dB, NF 4.43, 3.75, 5.40, 3.56 and 5.37 dB, and mu at least 1.052 (`signoff sim signoff/jolcg.toml rf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`). core_s21 is 10.49, 10.63, 7.61, 11.97 and 8.86 dB (`signoff sim signoff/core.toml core`). benches/core.sp and the model's block deck use the same coils.

The margin at ss_hot rests on the route estimate. `make route-loads` (doc/route_loads.txt) runs the rf bench at ss_hot with the routes at half and twice their estimate: the least S21 is 8.52, 7.70 and 5.31 dB and NF 5.47, 5.40 and 5.46 dB. Routes of twice the estimate would miss the S21 row, so the routes from the drawn macro's edge to the coils must stay within the estimate (about 20 fF a net), which the macro's own extraction will check once it replaces the estimate.
