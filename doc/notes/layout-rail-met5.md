# Met5 rails over the gate of M3

The first met5 rails were 6 um wide, to carry the supply current at 125 C on met5 alone. The capacitance extraction then put 41.8 fF on G3 against 35.4 fF without them (`tclsh tools/coupling.tcl build/extracted/core.spice xgain_g3` after `signoff extract signoff/core.toml core`), because the met4 run of G3 lay 4.5 um above the bottom edge, under the rail. G3 sits behind C4 (0.1 pF), so its load comes straight off the D1 path, and core_s21 fell by 0.18 dB at tt.

The rails are now 4.5 um of met1 with 4.5 um of met5 over them, sized for both layers together, and G3 runs 1 um above the VSS rail, where it carries 37.8 fF. Where the replica bus of the nfet row reaches into the VSS rail, the rail has no via stacks, since their met3 pads came 0.1 um from the replica sources' met3 (met3.2 and met3.3d in Magic's rules, m3.3cd in KLayout's).
