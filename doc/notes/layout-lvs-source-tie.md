# Sources of M4 off VDD

The first LVS of the drawn core (`signoff extract signoff/core.toml core`) failed: "port vdd lacks 1 pfet_01v8 source/drain; unmatched nets of the layout: net@(112.305,101.55)". All 32 fingers of M4 had their sources on one net of their own.

The sources of a transistor whose source is its body are tied by met1 from the source lane to the met1 strip over the left side of the guard ring, at the middle of each source bus. For the pfet M4 that strip ran from the ring up to the VDD rail, while the source bus lies below the ring, so the ties ended short of it.

The strip of a pfet block now starts at the bottom of the block, below its lowest source bus. The nfet blocks were not affected, since their strips run down to the VSS rail past every source bus.
