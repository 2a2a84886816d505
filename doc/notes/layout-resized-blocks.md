# Shorts when the gain stage and buffer are resized

Because the gain stage and the buffer are being resized, layout/core.tcl was run on two sets of sizes other than the current ones, each in a copy of the project with ip/gain_stage.sp and ip/buffer.sp changed to match (`make layout` and `signoff extract signoff/core.toml core` there): M3 at 48 fingers, M4 at 24, M5 at 90, M6 at 40, C7 at 20 um and R4 at 30 um in the first, and M3 at 32 fingers, M4 at 48, M5 at 20, M6 at 40 and C8 at 28 um in the second. Magic's DRC passed on both, but LVS failed three times.

In the first set, M3 and M4 differed in width, so their drain lanes did not line up, and the met3 pad of the via stack that takes Y up to C8 landed on the gate lane of M4: Y and G4 were one net. In the second set, M6 was wider than M5, so M6's source bus (VDD) overlapped the jog of OUT between the two blocks, and the met4 strap from OUT to the output capacitors ran through C8's top plate, which had grown down beside M6.

Both blocks of the gain stage now place their drain lanes right of the wider one, so that Y runs straight and the gate lanes keep their distance; M4 stays in one row, so that G4 can pass below it, and the script stops with an error if the G4 run from C7 would cross the rows of M3 or M4. The jog of OUT sits below the top of M5, clear of M6's source bus, and OUT reaches COUTA through a met4 strap at the height of that jog, below M6 and C8. Both sets then pass DRC and LVS, as does the current one. Since CF was placed right of M5, OUT reaches COUTA at the height of COUTA instead, below CF and clear of its strap from D6.
