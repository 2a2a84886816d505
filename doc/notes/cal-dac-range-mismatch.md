# DAC range under mismatch at ff_cold

The first 20-sample mismatch run of the gm bench at ff_cold after the DAC was re-centred (`signoff sim signoff/jolcg.toml gm --corner ff_cold --samples 20`, schematic, summing diode of 1.75 output units, base of 27 units, ff_cold nominally at code 4) gave no value in two samples. In sample 1 the search ended at code 0, and the bench could not interpolate between codes. The worst of the other 18 samples was 9.1% (code 2 held).

Replica mismatch moves the balance at ff_cold by up to 5.5% of gm and the comparator offset by up to about 2% more, so at 3.3% a code the trimmed code spreads by about three codes either side of nominal. With ff_cold at code 4 that reaches the bottom of the range.

The summing diode of the DAC is now 1.5 output units and the base 17 units, which puts ff_cold at code 6 (trial balance 6.5) and ss_hot at code 26, with tt at 17, ss_cold at 16 and ff_hot at 16. One code moves gm by 3.6% to 4.2% at ff_cold and by 1.6% to 2.8% elsewhere. The bench also holds five codes around the trimmed one, clamped inside 0 to 31, so that it can interpolate at either end of the range.

With the final circuit (this DAC, RREF 101.6 ohm, the comparator of cal-comparator-offset.md), the same 20-sample run at ff_cold held codes 3 to 8 and its worst sample was 6.73% (sample 4, balance 7.0% low, rounding and comparator +0.3%). The codes of the corners are 6 (ff_cold), 16 (ss_cold), 17 (tt), 26 (ss_hot) and 16 (ff_hot), and of the crossings 13 (ss, 1.9 V, -40 C), 22 (ff, 1.7 V, 125 C) and 25 (tt, 1.7 V, 125 C), from the gm bench with `--at`.
