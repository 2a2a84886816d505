# Phase margin of the follower's sink loop

The follower's drain current is sensed by RD, and CF carries the swing at d6 to the gate of the sink M5, whose current returns to OUT and the follower's source. The loop is AC-coupled by CF and R5 (20 kohm), so its gain is a band-pass from a few MHz to about 1 GHz, with its phase near 0 degrees in the middle (negative feedback).

## Probe

The rf bench breaks the loop at the gate of M5 in a copy of the netlist of the run folder (cells_loop.spice). `measure::move_gates` moves the gate of every transistor of the core that sits on xbuffer_g5 (xbuffer/g5 on the schematic) to a net of its own, so that the gate capacitance of M5 stays on the forward side of the probe, while CF, R5 and the wiring of g5 stay on the return side. A 0 V source vprobe joins the two, and a current source iprobe feeds the return side. The deck rf_loop.sp holds the calibrated code and terminates RFIN and RFOUT in 50 ohm. It runs `ac dec 20 1meg 100g` twice: first with 1 V in vprobe (Tv = -v(return) / v(forward)), then with 1 A into the return side (Ti = i(return) / i(forward), both currents flowing from the probe). `measure::loop_gain` combines them by Middlebrook's formula T = (Tv Ti - 1) / (Tv + Ti + 2), which equals Tian's and is y21 / (y11 + y22) for a loop with no reverse path.

`measure::phase_margin` finds every crossing of abs(T) = 1, interpolates log abs(T) and the phase of T linearly in log frequency between the two samples around it, and takes 180 degrees less the angle of T from the positive real axis there. The least over the crossings is printed as follower_loop_pm_deg, and the peak of abs(T) as follower_loop_peak_db.

Where abs(T) stays below 1 at every frequency, the Nyquist curve of T lies inside the unit circle and cannot reach -1 at any phase, so the margin is printed as 180 degrees, the largest that a crossing can have. The peak beside it then gives the gain margin (its negative in dB). A sweep that starts or ends with abs(T) at or above 1 fails, since a crossing could lie outside it.

## Figures

From `signoff sim signoff/jolcg.toml rf --corner C --samples 0` on the extracted core with the route loads. "Before" is the sink of 3 um fingers with RD of 1.5 um strips, taken at 40 points a decade, "after" the design (rf-buffer-sink-noise.md) at 20 points a decade, from `make noise-shares`.

| Corner | Margin before (deg) | Peak before (dB) | Margin after (deg) | Peak after (dB) |
|---|---|---|---|---|
| tt | 167.54 | 0.19 | 154.42 | 0.88 |
| ss_cold | 139.73 | 2.34 | 135.18 | 2.97 |
| ss_hot | 157.91 | 0.65 | 151.86 | 1.08 |
| ff_cold | 180 (no crossing) | -0.38 | 161.02 | 0.47 |
| ff_hot | 180 (no crossing) | -2.09 | 180 (no crossing) | -1.36 |

At ss_cold, the least margin, the loop gain crosses 1 near 4 MHz with its phase leading by about 41 degrees and near 0.9 GHz lagging by about 23 degrees before the change (the figures above are the least of the two). The row follower_loop_pm (at least 45 degrees) stands in signoff/jolcg.toml on this figure. The sweep at 20 points a decade changes the margin by under 0.05 degrees against 40 points, and the loop deck costs about 1 s of CPU of the rf bench's 23 s at one corner.
