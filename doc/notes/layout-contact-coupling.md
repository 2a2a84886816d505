# Drain-source coupling of the pair rows

The drawn core shows 4.23 fF between D1 and S1 and 13.04 fF between D2 and S2 (`make coupling` on the extraction of `signoff extract signoff/core.toml core`), against the 1 fF that the design review (DR-17) allows for each pair.

Most of it lies inside the transistors. A single 5 um finger from the kit's generator, extracted by Magic on its own with nothing connected, shows 0.331 fF from drain to source: the local-interconnect columns over the two diffusion contacts face each other across the gate, 0.27 um apart, for the whole finger width, and Magic's sidewall rule for local interconnect gives about 62 aF per um there. Ten fingers of M1 carry 3.3 fF and thirty of M2 9.9 fF before any wiring is drawn, so the limit cannot be met with 5 um fingers and contacts along their full width.

The rows keep the wiring's share small. Drains and sources leave at opposite ends of each row, successive units of M1 and M2 are mirrored so that neighbours face drain to drain and source to source, and the met1 strap of each contact column covers only the half at its bus end. The wiring then adds 0.9 fF to D1-S1 and 3.1 fF to D2-S2. Shorter straps lower the coupling a little further (3.95 fF for D1-S1 with 30 % straps, a row of M1 extracted on its own), but the local interconnect (75 ohm per um of column) then carries the finger current along more of its length. Its distributed resistance grows as the cube of the unstrapped length, from about 16 ohm a finger with half straps to 43 ohm with 30 % straps, and it appears in series with S1 and S2, so the straps were left at half.

The review's limit needs to be restated against this floor, or the coupling of the fingers' own contacts left out of it. The Miller effect that DR-17 describes is present: at tt the 4.2 fF and 13 fF together moved core_s21 of the schematic core by +0.2 dB when added there alone, while the full extraction costs 5.4 dB (see layout-extracted-s21.md).
