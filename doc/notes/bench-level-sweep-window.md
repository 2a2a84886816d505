# Last window of the level sweep outside the run

The first run of the whole bench with the tone-level sweep stopped with "window 3.05892e-06 to 3.06216e-06 s lies outside the run" (`signoff sim signoff/jolcg.toml whole --corner tt`, schematic). The transient stopped exactly at the end of the last level, and the stop time went into the deck with seven significant digits, so the simulated run ended a fraction of a picosecond before the window that the bench computed for that level.

The transient now runs a quarter cycle past the last level, and each window is computed from whole cycle counts rather than from a running sum of times. The check in tone_amplitude that a window lies inside the run stays as it is, because a window that is cut short must fail.
