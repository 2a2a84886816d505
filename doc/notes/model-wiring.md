# Model parameters from the schematic blocks alone

The first model took its device parameters from an operating point of the schematic blocks at the held code and nothing from the layout. At tt (code 17) the schematic chain of those blocks gave 12.33 dB of S21 at 3.7 GHz, the schematic with the estimated wire loads of ip/wire_loads.sp 13.38 dB (`signoff sim signoff/jolcg.toml rf --schematic --corner tt --samples 0`), and the extracted chain 14.42 dB (the same bench without --schematic). A model built on the blocks alone would therefore miss the extracted chain by about 2 dB.

The cause is the wiring of the drawn core. The coils were chosen on the extracted core (rf-coils-extracted.md), whose wiring adds 12 to 80 fF on D1, D2, Y and the gates behind them, so the tanks of the schematic sit higher in frequency.

The model bench now reads the wiring capacitors of the extracted core from the netlist that signoff gives it. It places them on the nets of the block runs, so that the operating points, the chain's drain amplitudes and the output stage's compression are taken with that loading, and passes them to the model as its cw_ parameters, one to AC ground a node and one a pair of nodes. A capacitor between two nodes of the model that has no parameter stops the bench. With the wiring the blocks' chain gives 14.10 dB and the model 14.77 dB at tt, against 14.43 dB extracted.
