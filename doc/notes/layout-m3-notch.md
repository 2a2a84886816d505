# Met3 notch at the IB5 run

The first drawing of the buffer with R5 (`signoff run signoff/core.toml --only drc,lvs,pex`) failed DRC in both decks: Magic gave six "Metal3 spacing < 0.3um (met3.2)" and KLayout one "m3.2 : min. m3 spacing : 0.3um", all near (193.9, 8.2).

The met3 run from the lower end of R5 to the gate lane of the diode M5D ends on that lane 0.15 um below the met3 pad of the diode's gate via. Both are IB5, but the notch between them is narrower than the spacing rule, which applies within a net as well.

A met3 rectangle now fills the notch between the run and the pad.
