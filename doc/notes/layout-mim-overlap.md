# MIM plate overlap counted twice by the extraction

The extraction of the drawn core (`signoff extract signoff/core.toml core`) puts a capacitor beside every MIM capacitor: 79.5 fF from RFIN to S1 beside C1, 79.3 fF from RFIN to S2 beside C2, 165.9 fF from X to VSS beside C5a and C5b, 87.2 fF from VB1 to VSS beside CVB1, 158 fF from OUT to RFOUT beside COUTA and COUTB, 65.8 fF from D2 to G4 beside C7, 44.3 fF from Y to G6 beside C8 and 4.9 fF from D1 to G3 beside C4. The later capacitors show the same: 44.1 fF from D6 to G5 beside CF, and about 29 fF of the capacitance from Y to VSS beside CY.

Magic's sky130A extraction rules count the overlap of met4 over met3 (84 aF per um²) across the whole MIM, although the capm top plate between the two metals is tied to met4 and stands in the way. The MIM device already carries its area and perimeter capacitance, so about 4 % of every MIM is counted twice.

The extra capacitors lie in parallel with the MIMs they belong to and do not load any node to ground. Removing them from the extracted netlist moved core_s21 at tt by 0.01 dB (15.66 dB with, 15.64 dB without). They do swell the wiring figures of the nets on a top plate, so the report of the core gives each net's wiring capacitance both with and without them. Nothing in the layout changes this.
