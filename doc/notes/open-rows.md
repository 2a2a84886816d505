# Rows still open at release

These items stay on signoff/pending with their best figures from the run of `make signoff` on revision 3720fb8, and `make coupling`, `make crossings` and `make rc-record` for the layout, crossing and resistance records.

## P1dB at ss_cold (p1db_transistors, p1db_model)

The transistors reach -19.04 dBm and the model -18.82 dBm at ss_cold, against the -18 dBm stretch aim, on levels of 20 cycles read before the self-bias of the gain stage and follower settles. Those readings lie above the settled compression point, and with each level held until the bias settles the transistors miss the aim at tt and ss_hot as well. At -18 dBm the gates of M3 and M4 swing about their overdrive, so the gain stage's current clips while Y is well inside its swing, and ss_cold has the least overdrive (rf-gain-linearity-trade.md, Limiting node). Three variants were run against it there and at tt, all recorded in rf-gain-linearity-trade.md:

1. A load capacitor at Y with the full-width gain stage and a plain follower of 6.2 mA: -20.43 dBm at tt.
2. Y's bias raised by 0.11 to 0.15 V with a divider in M4's self-bias: no change of P1dB at tt or ss_cold.
3. The drain-sensed follower at 5.7 mA (the design): -18.89 dBm at tt on the schematic, -19.23 dBm at ss_cold extracted. The gain stage at 1.5 times its current with 0.92 pF at Y gave -18.8 dBm at tt, for 1.8 mW more.

More drive of M3 and M4 means more current or more gain at Y, which the power at tt and the noise figure at ss_hot leave little room for, so the aim is left open.

## S21 ripple (s21_ripple)

The ripple over 3.2 to 4.2 GHz is 4.35 to 5.95 dB on the extracted core with the route loads (worst at ss_hot; 3.46 to 5.07 dB before the routes were carried), against a 3 dB aim. Recorded attempts: a resistive load at Y (5.8 dB, rf-y-load-ripple.md), L2 retuned to 24 nH on that load (2.5 dB, but NF 5.0 dB at tt), a capacitor at Y (3.1 to 3.5 dB on the schematic, rf-gain-linearity-trade.md), and the coils chosen again on the extracted core over a grid of L1 to L4 (rf-coils-extracted.md), scored on the least S21 with NF beside it, where other drain coils raised NF at ss_hot to 6.3 to 6.8 dB against the 6 dB row. The binding rows (S21 at least 7 dB and NF at most 6 dB) are met, so the tanks stay set for them.

## Drain-source coupling of the pair (pair_drain_source_coupling)

8.8 fF from D1 to S1 and 26.6 fF from D2 to S2 against the 1 fF aim of DR-17, since every contact column carries a full-length met1 strap (4.3 and 12.9 fF with the straps over half of each column, doc/notes/layout-full-straps.md). Recorded attempts in layout-contact-coupling.md: drains and sources at opposite ends of each row, neighbouring units mirrored drain to drain, and straps shortened to 30% (3.95 fF for D1-S1 in a row of M1 alone). The contacts of each 5 um finger couple by 0.33 fF on their own, so ten and thirty fingers set a floor of 3.3 and 9.9 fF, above the aim. S11 holds at every corner on the extracted core (-11.50 dB at worst).

## Rounding at one crossing (crossing_gm_rounding)

This is a listed crossing case, not a row of the corners. At ff, 1.7 V and 125 C the held code is one above the nearest, with a gm error of 0.82% against -0.74% one code below (gm_nearest_ratio 1.11, doc/crossings.txt), while gm_sum holds with a large margin. The step nonlinearity of the replica differs by corner (-1.3 to -3.2%), and RREF (101.6 ohm) was chosen from 102.0 ohm so that every corner of the specification holds its nearest code, which leaves this crossing just past the edge.

## core_s21 with wire resistance (core_s21_rc)

On the resistance extraction (`make rc-record`, doc/rc_record.txt, with the coils chosen on the redrawn core) core_s21 is 5.47 dB at tt, 6.71 dB at ss_cold, 4.08 dB at ss_hot, 6.90 dB at ff_cold and 3.97 dB at ff_hot, against the 7 dB aim. The rf rows there are S21 6.05 and 4.67 dB and NF 7.62 and 9.11 dB at tt and ss_hot. The extraction joins each finger's lumped terminal to the metal through two or three diffusion contacts, which keeps the finger terminals 95 and 201 ohm from S1 and S2 whatever the straps, so this extraction bounds the loss from above. Recorded attempts, with full-length straps, guard ring metal and the rails, are in layout-full-straps.md.
