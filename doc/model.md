# Behavioural model

model/jolcg.va describes the LNA from RFIN to RFOUT as the small-signal circuit of its signal path, with the compression of the pair and of the gain stage. It is compiled by OpenVAF (`make model`, build/model/jolcg.osdi) and loaded through the [spice] osdi key of signoff/jolcg.toml. An instance is an N element with two terminals (`nlna rfin rfout lna`), and every parameter is on its .model card. The model is continuous-time only: it uses ddt and tanh, and tests/model.test checks that none of cross, timer, transition, idtmod, absdelay or last_crossing appears in it.

## Equations

The nodes of the model are those of the schematic: S1, S2, D1, D2, X, the gates G3, G4 and G6, Y, the follower's drain D6, the sink's gate G5, OUT and RFOUT. Each coil is a branch whose current is carried as the voltage of a node of its own, with its loss as a parallel resistance 8 w0 L (Q = 8 at f0 = 3.7 GHz), as in ind_q8.

| Section | Elements |
|---|---|
| input | C1 and C2 from RFIN to S1 and S2, the 2 kohm input resistor, L1 from S1 and L3 from S2 to AC ground |
| M1 | i(D1 to S1) = -ipair tanh((gm1 + gmb1) v(S1) / ipair) + gds1 v(D1, S1), gate and bulk at AC ground, Cgs1 + Csb1 on S1, Cgd1 + Cdb1 on D1 |
| M2 | i(S2 to D2) = ipair tanh((gm2 v(S2, X) + gmb2 v(S2)) / ipair) + gds2 v(S2, D2), Cgs2 from S2 to X, Cgd2 from D2 to X, Csb2 and Cdb2 to AC ground |
| LC-T | L2 from D1 to X, L4 from X to D2, C5 on X |
| gain stage | C4 from D1 to G3 with R3 and Cgs3, C7 from D2 to G4 with R4 to Y and Cgs4, Cgd3 and Cgd4 to Y, i(Y) = isat tanh((gm3 v(G3) + gm4 v(G4)) / isat) + (gds3 + gds4) v(Y), CY with Cdb3 and Cdb4 on Y |
| follower | C8 from Y to G6 with R6, i(D6 to OUT) = gm6 v(G6, OUT) - gmb6 v(OUT) + gds6 v(D6, OUT), Cgs6, Cgd6 and Cgb6, RD from D6 to AC ground |
| sink | CF from D6 to G5 with R5 and Cgs5, i(OUT) = gm5 v(G5) + gds5 v(OUT), Cgd5 and Cdb5 |
| output | COUT from OUT to RFOUT, the 2 kohm output resistor |
| wiring | cw_N from each node N to AC ground and cw_A_B between nodes A and B, from the extracted core and the routes to the coils |

## Parameters

The model bench (benches/model.tcl, bench model of signoff/jolcg.toml) takes every parameter from runs at the corner and at the code that the whole circuit holds there, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

1. The calibration of the whole circuit from EN, with the extracted core and the logic in d_cosim, gives the held code (the search of the rf bench).
2. The signal-path blocks on the schematic (input_pair, gain_stage, buffer, with bias and idac holding the code through the kit inverters, benches/model_blocks.sp) are run with the extracted core's wiring capacitors placed on their nets. Their operating point gives gm, gmb, gds and the capacitances of M1 to M6 (BSIM4's intrinsic entries with the overlaps and junctions added) and the branch current. A copy of each resistor and capacitor of the three blocks, taken from the netlist, gives its value at the corner. An AC run of the blocks from 50 ohm into 50 ohm gives the amplitudes of D1 and D2 at 3.7 GHz.
3. The wiring capacitors of the extracted core, and the estimated routes to the coils (ip/route_loads.sp) on S1, S2, D1, D2 and X, give the cw_ parameters. A capacitor between two nodes of the model that has no parameter stops the bench.
4. The gain stage and follower (benches/model_output.sp) are driven on D1 and D2 with the amplitudes and phase of step 2, level by level (-40 dBm, then -26 to -10 dBm of equivalent input, 20 cycles each), into 50 ohm. isat is set so that the model's output stage, with the pair made linear, compresses at the same output power. ipair is three times the branch current: a square-law common-gate device cuts off at twice its bias, and tanh falls by 1 dB at 0.66 of its limit (doc/notes/model-pair-compression.md).

The bench then runs the model: S-parameters from 0.1 to 20.1 GHz, the same tone-level sweep from 50 ohm (p1db_dbm), and two tones of -30 dBm each at 3.70 and 3.71 GHz, whose products at 3.69 and 3.72 GHz are read over 100 ns after 20 ns (iip3_dbm, from the weaker tone and the stronger product). For the comparison it runs the extracted chain at the held code with the logic's outputs held: S-parameters (s21_err_db is the model's S21 at 3.7 GHz less the chain's, in absolute value) and the same tone-level sweep (p1db_vs_transistors_db). It writes compression.txt (input power, the model's and the transistors' output power) for the datasheet's curve.

## Accuracy

Run of `make signoff` on revision 3720fb8, with the routes to the coils in the chain and in the model. S21 is at 3.7 GHz. "blocks" is the chain of the schematic blocks with the extracted wiring of step 2.

| Corner | Code | S21 blocks (dB) | S21 model (dB) | S21 extracted (dB) | s21_err_db | P1dB model (dBm) | P1dB transistors (dBm) | IIP3 model (dBm) | isat (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17 | 13.41 | 13.93 | 13.72 | 0.20 | -15.66 | -16.54 | -6.72 | 13.4 |
| ss_cold | 17 | 14.58 | 15.12 | 14.53 | 0.59 | -18.82 | -19.09 | -9.93 | 10.6 |
| ss_hot | 27 | 13.43 | 14.19 | 13.65 | 0.54 | -16.61 | -16.97 | -7.71 | 13.1 |
| ff_cold | 6 | 12.39 | 12.73 | 13.27 | 0.54 | -11.95 | -16.01 | -2.89 | 19.9 |
| ff_hot | 16 | 11.41 | 11.89 | 12.02 | 0.14 | -14.29 | -16.39 | -5.19 | 12.6 |

The model stays within 0.59 dB of the extracted chain's S21 (row model_s21, at most 1 dB). It lies 0.5 to 0.9 dB above the blocks' chain whose parameters it takes, because it leaves out the transcapacitances of the BSIM4 devices. Its P1dB follows the transistors within 0.9 dB at tt and at the slow corners against the 20-cycle readings of step 4 and of the chain's sweep, to which its output-stage limit is fitted. At the fast corners it is 2.1 to 4.1 dB optimistic against them, because the drain swing of the pair, which the model does not limit, compresses the chain first there. Those readings are taken before the self-bias of the gain stage and follower settles (R4 with C7, about 80 ns by hand from their sizes in ip/gain_stage.sp) and lie above the settled compression point, so the model's P1dB lies above the settled transistor figure too. The stretch row p1db (-18 dBm) is missed at ss_cold only. The transistors miss that aim at tt, ss_cold and ss_hot with each level held until the bias settles. iip3 holds its -11 dBm at every corner.

The model bench takes 53 s of CPU at tt (`signoff sim signoff/jolcg.toml model --corner tt --samples 0`), of which the calibration search and the extracted chain's tone sweep take most.

## Planted fault

tests/faults/gain_stage_cap_unit.patch enters the side of C7 in millimetres in ip/gain_stage.sp, so that C7 falls from 1.5 pF to about 1.5 aF. The drawn core keeps the intended size, so the extracted rows do not see the slip. The model takes C7 from the schematic, so its S21 at tt falls from 13.93 to 8.04 dB while the chain keeps 13.72 dB, and s21_err_db reaches 5.68 dB against 1 dB (doc/fault_gain_stage_cap_unit.txt, `make fault-record` on revision 3720fb8). signoff/jolcg.toml plants it against row model_s21, and signoff/core.toml against LVS, which finds the schematic and the drawn C7 apart.
