# Follower sink noise and its loop gain

The follower's sink M5 makes 1.2% to 2.8% of the output noise power of the extracted core (rf-noise-shares-extracted.md), and the drain-sensed loop through RD and CF returns part of its noise current to it. A quieter sink was sought by a lower gm/Id at the same current, with the mirror diode M5d scaled with it, so that the bias stays a 100 to 1 copy of ib5.

## Longer sink fingers

A longer M5 at the same 3 um fingers lowered S21 at every length tried, with or without a larger RD to restore the loop gain. The runs were `tclsh benches/jolcg_bench.tcl rf` with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER set to a copy of the run folder of `signoff sim signoff/jolcg.toml rf --corner C`, with the lengths of M5, M5d and RD edited in its extracted netlist. The loop figures are those of the follower_loop row (rf-follower-loop-margin.md), and |T| is the loop gain at 3.7 GHz.

| Variant | Corner | S21 min (dB) | NF (dB) | M5 share (%) | loop peak (dB) | abs(T) at 3.7 GHz |
|---|---|---|---|---|---|---|
| l = 0.3, w = 3 um, RD 1.5 um long (before) | ss_hot | 6.558 | 5.329 | 2.30 | 0.65 | 0.60 |
| l = 0.3, w = 3 um, RD 1.5 um long (before) | ss_cold | 7.815 | 3.684 | 1.39 | 2.34 | |
| l = 0.5 | ss_hot | 5.966 | 5.341 | 2.80 | -3.25 | |
| l = 0.4, RD 2.0 um | ss_hot | 6.315 | 5.334 | 2.49 | -0.01 | |
| l = 0.5, RD 2.4 um | ss_hot | 6.018 | 5.343 | 2.78 | -0.81 | 0.43 |
| l = 0.5, RD 2.4 um | ss_cold | 7.524 | 3.690 | 1.72 | 1.50 | |
| l = 0.5, RD 3.0 um | ss_hot | 6.022 | 5.346 | 2.80 | 0.50 | 0.46 |
| l = 0.6, RD 3.0 um | ss_hot | 5.659 | 5.357 | 3.15 | -1.16 | |
| l = 0.3, RD 1.95 um (drain sense alone) | ss_hot | 6.655 | 5.327 | 2.17 | 1.96 | 0.66 |
| l = 0.3, w = 2 um, RD 2.1 um (design) | ss_hot | 6.568 | 5.312 | 1.72 | 1.06 | 0.62 |
| l = 0.3, w = 2 um, RD 2.1 um (design) | ss_cold | 7.868 | 3.675 | 1.06 | 2.96 | |
| l = 0.3, w = 1.5 um, RD 2.4 um | ss_hot | 6.454 | 5.303 | 1.47 | 0.48 | 0.58 |

S21 follows the loop gain at 3.7 GHz, which lowers the follower's output resistance. A longer gate adds capacitance at g5 in proportion to its area (two thirds more at l = 0.5), against the 1 pF of CF, so the loop gain falls in the band even where a larger RD restores its peak at a few tens of MHz. The sink's noise share then rises rather than falls, because less of its noise current is returned by the loop.

## Narrower sink fingers

Narrower fingers at the same length lower gm/Id and the gate area together. M5 now has 100 fingers of 2 um (200 um) and M5d one finger of 2 um, both at l = 0.3. At ss_cold gm falls from 0.53 to 0.41 mS a finger at 53.5 uA, and vdsat rises from 0.139 to 0.164 V, with OUT at 0.40 V (operating point of the rf bench's held code). RD has strips 1.4 times longer (2.1 um), 48 ohm against 39 ohm at tt (its heads do not scale with length), which holds the loop gain at 3.7 GHz. d6 falls from 1.46 to 1.42 V at ss_cold, and M6 keeps 1.0 V from drain to source. The same strip width keeps the current density of RD near 0.25 mA/um. With 1.5 um fingers the loop gain in the band fell again (S21 6.454 dB at ss_hot), so 2 um was kept.

## Results

rf figures from `signoff sim signoff/jolcg.toml rf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --samples 0` on the drawn and extracted core with the route loads, whole-circuit figures from `signoff sim signoff/jolcg.toml whole --corner tt,ss_cold -j 2 --samples 0`, before and after the change.

| Corner | S21 min before (dB) | S21 min after (dB) | NF before (dB) | NF after (dB) | S11 max after (dB) | mu min after |
|---|---|---|---|---|---|---|
| tt | 8.3256 | 8.3836 | 4.3086 | 4.2969 | -12.53 | 1.057 |
| ss_cold | 7.8147 | 7.8708 | 3.6840 | 3.6753 | -13.92 | 1.053 |
| ss_hot | 6.5579 | 6.5749 | 5.3294 | 5.3113 | -13.62 | 1.052 |
| ff_cold | 9.6659 | 9.7144 | 3.4123 | 3.4062 | -11.14 | 1.064 |
| ff_hot | 8.3760 | 8.4132 | 5.1504 | 5.1308 | -10.40 | 1.062 |

| Figure | Before | After |
|---|---|---|
| power at tt (mW) | 16.157 | 16.058 |
| p1db_transistors at tt (dBm) | -16.50 | -16.52 |
| p1db_transistors at ss_cold (dBm) | -18.12 | -18.15 |
| core_s21 at ss_hot (dB, `signoff sim signoff/core.toml core --corner ss_hot`) | 6.472 | 6.491 |

NF stays at most 5.5 dB at every corner, and S21 rises by 0.02 to 0.06 dB. The least S21 at ss_hot stays below 7 dB, as the route loads left it, and core_s21 at ss_hot likewise. The whole-circuit P1dB moves by less than 0.03 dB. The gain at NF is small because the sink is a small part of the output noise.
