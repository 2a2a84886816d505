# jolcg datasheet

jolcg is a 3.2 to 4.2 GHz low-noise amplifier hard macro for SKY130 (sky130A) that trims its own input match after enable. The input stage is a stacked current-reuse common-gate pair, an NMOS M1 and a PMOS M2 that share one branch current and whose input conductances add at RFIN, so each device needs only about 10 mS for a 50 ohm match. Once after EN rises, a half-size replica of the pair, a StrongARM comparator and a 5-bit successive-approximation search set the pair current so that gm1 + gm2 is 20 mS at every corner. A current-reuse inverter stage gives the gain and an NMOS source follower drives 50 ohm. The gain stage is biased from a copy of the trimmed DAC current, and the follower's sink from a fixed copy of IREF.

The RF input and output are AC-coupled on chip and need no external coupling capacitors. An external current reference on IREF and a precision resistor on RREF set the bias and the gm target. The calibration logic is clocked by CLK, runs for 38 clock cycles and reports its result on DONE and CODE[4:0].

Note that the coils L1 to L4 are not drawn. Every figure in this datasheet uses lumped models of them (Q = 8 at 3.7 GHz) outside the core, with L1 and L3 at 8 nH, L2 at 15.5 nH and L4 at 6.25 nH, and with an estimated 20 fF on each route from the core to a coil (S1, S2, D1, D2 and X).

## Block diagram

```
         +-------------------------------------------------------------------+
RFIN ----| C1, C2 --> input pair ----> gain stage ----> follower --> COUT    |---- RFOUT
         |            M1, M2           M3, M4           M6, sink M5          |
         |              ^ VB1            ^ ib3            ^ VB6, ib5         |
         |              |                |                |                  |
IREF --->| bias --> idac, 5 bits and half step            |                  |
         |  |           ^ code, half   | Istep            |                  |
         |  +-----------|--------------|------------------+                  |
         |              |              v                                     |
RREF ----|----------------------> gm_sense <---> replica M1r, M2r            |
         |              |              | inp, inn                            |
         |              |              v                                     |
         |              |          StrongARM --- cmp ---> cal_fsm <----------|---- CLK, EN, OVR, TRIM[4:0]
         |              +------------------------------------+  +------------|---> DONE, CODE[4:0]
         +-------------------------------------------------------------------+
```

cal_fsm also drives the gate switches and step switches of gm_sense and the strobe of the StrongARM, through kit inverters. The core (input pair, replica, gain stage and follower) is drawn. The bias, DAC, gm sensing, comparator and logic are so far on the schematic only.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RFIN | analog input | 50 ohm, AC-coupled on chip |
| RFOUT | analog output | 50 ohm, AC-coupled on chip |
| IREF | input | reference current of 20 uA, sourced into the pin |
| RREF | analog | precision resistor to VSS, 101.6 ohm (0.1%) |
| CLK | input | 16 MHz calibration clock |
| EN | input | enable, asynchronous to CLK, low is power-down and reset. EN must stay low until VDD is within 1.7 to 1.9 V and IREF is applied. |
| OVR | input | high loads TRIM[4:0] instead of searching |
| TRIM[4:0] | input | override code |
| DONE | output | calibration finished, high until EN falls |
| CODE[4:0] | output | trial code during the search, code in use after it |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 125 | C |
| IREF | | 20 | | uA |
| RREF (0.1%) | | 101.6 | | ohm |
| CLK frequency | | 16 | | MHz |
| source and load impedance | | 50 | | ohm |

The corners of the results below combine these ranges as follows.

| Corner | Devices | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.7 | -40 | high |
| ss_hot | ss | 1.7 | 125 | high |
| ff_cold | ff | 1.9 | -40 | low |
| ff_hot | ff | 1.9 | 125 | low |

## Calibration

The search runs once after EN rises. EN must stay low until VDD is within 1.7 to 1.9 V and IREF is applied: the logic has no power-on reset, and the search runs on whatever supply and reference are present when EN rises. EN clears a two-flop reset synchronizer, which releases the logic on the second rising edge of CLK after EN rises (the third if EN rises inside the recovery window of the first edge). Edges below are counted from the first rising edge of CLK after EN rises.

| Edge | State | Outputs |
|---|---|---|
| 2 | reset released | all low |
| 3 | BIAS | calibration path on, replica gates tracking |
| 4 to 33 | SEARCH, bits 4 down to 0 | six cycles a bit, trial code on CODE |
| 34 | SETTLE | final code loaded, half step on |
| 38 | HOLD | DONE high, calibration path off |

Each bit takes six clock cycles: three of tracking with the replica gates on VB1 and X_r, one of hold, and two of step, in which Istep (6 DAC output units) flows into RREF and an equal copy into X_r. The StrongARM is strobed in the second step cycle. It returns 1 while the replica's gm is below target, and the bit is then kept. The half-step cell of the DAC is off during the trials and on whenever a code is held, so the search ends within half a step of the target. The balance that it finds is gm1r + gm2r = 1 / (k RREF), where k = 0.98 is the share of the RREF step that the coupling capacitors carry to the replica gates.

DONE rises on edge 38, which lies 2.31 to 2.38 us after EN at 16 MHz depending on the phase of EN, or one cycle later when EN rises inside the recovery window. The code and the pair current are final within 3 us of EN at every corner (settle row below). The code suits the temperature and supply at which the search ran, and it is held while EN stays high. To calibrate again, after either moves, EN is taken low and high again. With OVR high the logic loads TRIM[4:0] on release, keeps the calibration path off and asserts DONE on edge 7. OVR and TRIM[4:0] pass through two synchronizing flops and must be stable before EN rises.

With EN low the macro is powered down and draws at most 1.21 uA from VDD at 125 C (pd_current row, extracted core, run of `make signoff` on revision 3720fb8). The reference diode stays connected, so a reference that is left on keeps sinking its 20 uA from IREF to VSS. doc/cal_fsm.md describes the logic, its ports and its testbench.

## Electrical characteristics

The figures come from the run of `make signoff` (`signoff run signoff/core.toml` and `signoff run signoff/jolcg.toml`, both ending SIGNOFF PASS) on revision 3720fb8 (tables in build/signoff/jolcg/spec/table.md and build/signoff/core/spec/table.md). The column "From" says what each figure was simulated on. "extracted" is the drawn core after extraction (capacitance only) with the rest of the circuit on the schematic, "schematic" is every block on the schematic with estimated wire loads, and "model" is the behavioural model.

| Parameter | Limit | From | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gain of a 3.7 GHz tone after calibration (dB) | at least 7 | extracted | 13.63 | 14.39 | 13.49 | 13.22 | 11.96 |
| trimmed code, whole circuit | | extracted | 17 | 17 | 27 | 6 | 16 |
| code final and pair current within 2% (us) | at most 3 | extracted | 2.34 | 2.35 | 2.09 | 2.34 | 2.09 |
| every bias current within 2% (us) | at most 3 | extracted | 2.38 | 2.37 | 2.38 | 2.37 | 2.38 |
| power after calibration (mW) | at most 22 at tt | extracted | 16.08 | 14.05 | 17.14 | 15.00 | 18.41 |
| input P1dB of the tone, from 20-cycle levels before the bias settles, above the settled point (dBm) | stretch, at least -18 | extracted | -16.41 | -19.04 | -16.92 | -15.97 | -16.27 |
| least S21, 3.2 to 4.2 GHz (dB) | at least 7 | extracted | 9.31 | 9.00 | 7.70 | 9.11 | 7.99 |
| S21 at 3.7 GHz (dB) | | extracted | 13.72 | 14.53 | 13.65 | 13.27 | 12.02 |
| S21 ripple, 3.2 to 4.2 GHz (dB) | aim at most 3 | extracted | 4.55 | 5.53 | 5.95 | 4.67 | 4.35 |
| largest S11, 3.2 to 4.2 GHz (dB) | at most -7 | extracted | -14.88 | -15.04 | -14.52 | -13.52 | -12.29 |
| noise figure at 3.7 GHz (dB) | at most 6 | extracted | 4.43 | 3.75 | 5.40 | 3.56 | 5.37 |
| later stages' share of the output noise at 3.7 GHz (%) | | extracted | 9.5 | 7.6 | 9.3 | 11.6 | 14.2 |
| least mu, 0.1 to 20 GHz | at least 1 | extracted | 1.057 | 1.053 | 1.052 | 1.064 | 1.062 |
| phase margin of the sink loop (deg) | at least 45 | extracted | 154.6 | 134.0 | 151.6 | 157.6 | 180 |
| peak loop gain of the sink loop (dB) | | extracted | 0.87 | 3.16 | 1.10 | 0.66 | -1.73 |
| core alone at ss_hot's currents (dB) | at least 7 | extracted | 10.48 | 10.63 | 7.61 | 11.97 | 8.86 |
| trimmed code, gm bench | | schematic | 17 | 16 | 26 | 6 | 16 |
| gm1 + gm2 error after calibration (%) | at most 10 | schematic | 0.68 | 0.53 | 0.67 | 0.27 | 0.17 |
| held code over nearest neighbour | at most 1 | schematic | 0.45 | 0.26 | 0.72 | 0.08 | 0.10 |
| gm step to the codes below and above (%) | aim at most 8 | schematic | 1.5, 2.8 | 2.0, 2.7 | 0.9, 2.2 | 4.2, 3.6 | 1.7, 2.1 |
| X_r step per 1% of gm (mV) | | schematic | 3.57 | 4.57 | 6.39 | 1.43 | 2.50 |
| step nonlinearity, full against half step (%) | | schematic | -2.11 | -1.35 | -1.79 | -3.23 | -1.68 |
| error at mid-scale code 16 (%) | stretch | schematic | 1.50 | 0.53 | 17.12 | 30.98 | 0.17 |
| least vds - vdsat of the bias and DAC devices (mV) | at least 50 | schematic | 128.0 | 114.0 | 90.7 | 162.6 | 149.0 |
| the same over the step and VCM copies at the strobes (mV) | | schematic | 99.3 | 88.8 | 52.1 | 117.4 | 109.6 |
| supply current with EN low at 125 C (uA) | at most 20 | extracted | 0.17 | 0.05 | 0.05 | 1.21 | 1.21 |
| model S21 at 3.7 GHz less the extracted chain's, absolute (dB) | at most 1 | model | 0.20 | 0.59 | 0.54 | 0.54 | 0.14 |
| model input P1dB (dBm) | stretch, at least -18 | model | -15.66 | -18.82 | -16.61 | -11.95 | -14.29 |
| model input IP3, tones at 3.70 and 3.71 GHz (dBm) | stretch, at least -11 | model | -6.72 | -9.93 | -7.71 | -2.89 | -5.19 |
| model P1dB less the transistors' (dB) | | model | 0.88 | 0.27 | 0.36 | 4.05 | 2.10 |

The logic and its flow are judged once, not per corner.

| Parameter | Limit | From | Value |
|---|---|---|---|
| failed checks of the logic's self-checking bench (of 846) | at most 0 | RTL, Icarus | 0 |
| outputs unknown after reset (of 576 checks) | at most 0 | RTL, Icarus | 0 |
| routing DRC and antenna violations of cal_fsm | at most 0 | flow, sky130hd | 0 |
| worst setup slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | flow, sky130hd | 9.294 (slow) |
| worst hold slack, including removal of the reset release (ns) | at least 0 | flow, sky130hd | 0.085 (fast) |


The noise figure is taken from .noise with the code held, since ngspice has no periodic noise analysis for this clocked circuit. gm is read from the model's operating point, which lies about 2% above the gm seen at the device terminals. The input P1dB on transistors comes from a tone-level sweep (-26 to -13 dBm, 20 cycles or 5.4 ns a level) after the -40 dBm tone in the whole bench. The levels are far shorter than the self-bias time constants of the gain stage and follower (R4 with C7, about 80 ns by hand from their sizes in ip/gain_stage.sp), so the gain is read before the bias has moved, and the table's figures lie above the settled compression point. With each level held until the bias settles, the -18 dBm aim is missed at tt, ss_cold and ss_hot. The model's output-stage limit is fitted to the same 20-cycle levels, so the model's P1dB also lies above the settled transistor figure; it misses the aim at ss_cold by 0.8 dB. The model's parameters come from runs of the schematic blocks at each corner's code with the extracted wiring, and doc/model.md gives its equations and accuracy. The logic bench and the flow are described in doc/cal_fsm.md and doc/flow.md. The S21 ripple misses its 3 dB aim at every corner on the extracted core, because the coils are chosen for the least S21 in the band and for the noise figure at the worst corner. The least S21 at ss_hot is 8.52 and 5.31 dB with the routes to the coils at half and twice their estimate (`make route-loads`, doc/route_loads.txt), so the routes to the coils must stay within about 20 fF a net.

## Crossings and mismatch

Over 20 fixed-seed mismatch samples of the gm bench (schematic), the largest gm1 + gm2 error is 5.23% at tt and 7.72% at ff_cold, against a limit of 10%. At ff_cold the held codes run from 3 to 10. The StrongARM alone has an input offset sigma of 1.26 mV over 20 seeds at tt (doc/comparator_offset.txt).

The crossings of the specification's ranges are recorded in doc/crossings.txt by `make crossings`, with gm on the schematic and rf on the extracted core. Every row of the specification holds there (run of `make crossings` on revision 3720fb8). At ff, 1.7 V and 125 C the held code is one above the nearest (gm error 0.82% against -0.74% one code below), which misses the project's rounding limit.

| Crossing | Code | gm error (%) | Least S21 (dB) | Largest S11 (dB) | NF (dB) | Least mu |
|---|---|---|---|---|---|---|
| ss, 1.9 V, -40 C, high passives | 13 | 0.74 | 9.38 | -14.60 | 3.72 | 1.053 |
| ff, 1.7 V, 125 C, low passives | 22 | 0.82 | 7.57 | -11.69 | 5.37 | 1.063 |
| ss, 1.8 V, 27 C, low passives | 18 | 0.46 | 8.99 | -13.27 | 4.49 | 1.066 |
| ff, 1.8 V, 27 C, high passives | 11 | -0.73 | 8.98 | -12.45 | 4.36 | 1.051 |
| tt, 1.7 V, 125 C, typical passives | 25 | 0.38 | 8.69 | -14.43 | 5.38 | 1.056 |

## Typical curves

![S21 and S11 at the five corners](s21_s11.png)

S21 and S11 against frequency at the five corners, each at its calibrated code, on the extracted core. The band of 3.2 to 4.2 GHz is shaded. Run: the rf bench of the signoff run on revision 3720fb8, drawn by `make plots RUN=3720fb8`.

![Noise figure at tt and at the worst corner](nf.png)

Noise figure against frequency at tt and at the corner with the highest noise figure at 3.7 GHz (ss_hot), on the extracted core. Run: the rf bench of the same run, whose second noise analysis covers the band in 21 points. It is an estimate from .noise with the code held.

![Calibration at tt](calibration.png)

The code on CODE[4:0], the replica node X_r and the pair current (through L1) against time at tt, from the start of the run, with EN rising at 0.10 us and DONE at 2.44 us. Run: the whole bench of the same run at tt, extracted core.

![Output power of the model against input power at tt](model_compression.png)

Output power against available input power at 3.7 GHz at tt and code 17, for the model (line) with its 1 dB compression point (-15.7 dBm), and for the extracted chain at the same code (points). Each level lasts 20 cycles of the tone and is read over its last 12. Run: the model bench of the same run (spec/model/tt/compression.txt).

The pictures are generated by `make plots RUN=REVISION`, which runs tools/plots.tcl on build/signoff/jolcg with gnuplot and writes them into doc/. Each picture carries the run's name in its lower right corner.

## Layout

The drawn core (input pair, replica, gain stage and follower with their MIM capacitors and poly resistors) measures 249.5 um by 117.5 um (29316 um2, `signoff run signoff/core.toml`). It is clean in DRC and LVS. VSS runs along its bottom edge and VDD along its top edge, each on met1 doubled on met5 and sized for the largest supply current at 125 C, with the supply pins over the gain stage and follower. RFIN enters on the left and RFOUT leaves on the right. The bias, DAC, gm sensing, comparator and logic are not drawn yet, so the area of the whole macro is not known. doc/core_layout.md describes the floorplan and the ports.

![Layout of the core](core_layout.png)

## Comparison with the source design

The input stage follows "Wideband common gate LNA with novel input matching architecture" (Arshad, Ramzan and Wahab, sections 2.1 and 2.2). The published figures below are post-layout simulations from its section 3 and table 1, with the supply and power of sections 2.1 and 2.2. The jolcg figures are on the extracted core at tt, with the range over the five corners in parentheses.

| Figure | jolcg | Arshad, Ramzan and Wahab |
|---|---|---|
| process | SKY130, 130 nm | 130 nm CMOS |
| supply (V) | 1.8 (1.7 to 1.9) | 1.4, with the buffer on its own 1 V supply |
| band (GHz) | 3.2 to 4.2 | 2.3 to 4.4 (3 dB bandwidth) |
| S21 (dB) | 13.72 at 3.7 GHz, at least 9.31 in the band (at least 7.70) | 15 |
| S11 (dB) | at most -14.88 in the band (at most -12.29) | below -6.5, below -10 from 2.6 to 4 GHz |
| NF (dB) | 4.43 at 3.7 GHz (3.56 to 5.40) | 3.7 least (at 3.53 GHz), 5.3 on average in the band |
| power (mW) | 16.08 (14.05 to 18.41) | 2.6 |

The published power covers the input and gain stages from 1.4 V (1.87 mA), while the jolcg figure is the whole supply power after calibration, including the follower that drives 50 ohm and the bias and calibration circuits.
