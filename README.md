# jolcg

jolcg is a 3.2 to 4.2 GHz low-noise amplifier hard macro for SKY130 that trims its own input match after enable. Its input is the stacked current-reuse common-gate pair of "Wideband common gate LNA with novel input matching architecture" (Arshad, Ramzan and Wahab, sections 2.1 and 2.2): an NMOS M1 and a PMOS M2 share one branch current, each is fed from RFIN through its own capacitor, and their input conductances add, so each needs only about 10 mS for the 50 ohm match. A half-size replica of the pair, a StrongARM comparator and a 5-bit successive-approximation search set the pair current once after EN rises, so that gm1 + gm2 is 20 mS at every corner. A current-reuse inverter stage and an NMOS source follower give the gain and drive 50 ohm, biased from copies of the trimmed DAC current.

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator. The core (input pair, replica, gain stage and buffer) is drawn in Magic by layout/core.tcl from the kit's device generators, is clean in DRC and LVS, and the RF rows are judged on its extraction. The rest of the circuit (bias, DAC, gm sensing, comparator and the kit inverters that drive them) stays schematic, and the coils are lumped models outside the core. The routes from the core's edge to the coils belong to no drawn cell, so every run carries their estimated loads (ip/route_loads.sp, 20 fF on each of S1, S2, D1, D2 and X).

## Block diagram

```
                VDD                                        VDD
                 |                                          |
                 L3                                         M4  gate from Y by R4, from D2 by C7
                 |                                          |
 RFIN --+-- C2 --S2                                         Y ---- C8 ---- M6 gate (VB6 by R6)
        |        M2  gate X                                 |  \
        |        D2 ----------------- C7 ---> M4            M3  CY to VSS      gate of M3 from ib3 by R3, from D1 by C4
        |        L4                                         |
        |        X ---- C5 ---- VSS                        VSS      VDD -- RD -- D6 ---- CF ---> M5 gate
        |        L2                                                             |
        |        D1 ----------------- C4 ---> M3                                M6 -- OUT -- COUT -- RFOUT
        |        M1  gate VB1                                                         |
        +-- C1 --S1                                                                   M5  sink, gate from ib5 by R5
                 L1                                                                   |
                 |                                                                   VSS
                 |
                VSS

 IREF --> bias --> VB6, VCM, ib5 (a fixed copy of IREF)
            idac: 5-bit DAC with half-step cell --> VB1, ib3, two Istep copies
 replica M1r, M2r (N = 2) <--> gm_sense: gate switches, RREF coupling, step switches --> StrongARM --> cmp
 cal_fsm (d_cosim) <-- CLK, EN, OVR, TRIM, cmp        cal_fsm --> kit inverters --> idac, gm_sense, StrongARM
```

The coils L1 to L4 are lumped ind_q8 models (Q = 8 at 3.7 GHz, loss as a parallel resistance) placed outside the core. L1 and L3 are 8 nH, L2 is 15.5 nH and L4 is 6.25 nH, chosen on the extracted core with the route loads (doc/notes/rf-route-loads-coils.md). The gain stage carries a 0.75 pF load at Y, which takes gain out of Y for linearity, and the follower's drain current is sensed by 48 ohm (RD) and fed to the sink's gate through CF, so that the sink takes the negative half of the load current (doc/notes/rf-gain-linearity-trade.md). The sink has 2 um fingers, for a lower gm/Id and less noise at the same current (doc/notes/rf-buffer-sink-noise.md), and the loop that RD, CF and the sink form is shown stable by its phase margin, broken at the sink's gate (doc/notes/rf-follower-loop-margin.md). The sink's bias ib5 is a fixed copy of IREF, and the gain stage's bias ib3 a copy of the trimmed DAC current.

## Results

All figures come from the run of `make signoff` (`signoff run signoff/core.toml` and `signoff run signoff/jolcg.toml`, both ending SIGNOFF PASS) on revision 3720fb8 (tables in build/signoff/jolcg/spec/table.md and build/signoff/core/spec/table.md, figures in each bench's command.log). The corners are those of signoff/jolcg.limits.toml. The column "from" says what each figure was simulated on: "extracted" is the drawn core after extraction (capacitance only) with the rest of the circuit on the schematic, "schematic" is every block on the schematic with the estimated wire loads of ip/wire_loads.sp, and "model" is the behavioural model of model/jolcg.va with its parameters from block runs at the same corner and code. Every run carries the estimated routes to the coils (ip/route_loads.sp). signoff prints every row of signoff/jolcg.toml as "met on the schematic", because the bias, DAC, gm sensing and comparator carry no layout, although the rows marked extracted run on the extracted core.

| Row | Limit | From | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| function: gain of a 3.7 GHz tone after calibration (dB) | at least 7 | extracted | 13.63 | 14.39 | 13.49 | 13.22 | 11.96 |
| trimmed code, whole circuit | | extracted | 17 | 17 | 27 | 6 | 16 |
| settle: code final and pair current within 2% (us) | at most 3 | extracted | 2.34 | 2.35 | 2.09 | 2.34 | 2.09 |
| startup: every bias current within 2% (us) | at most 3 | extracted | 2.38 | 2.37 | 2.38 | 2.37 | 2.38 |
| power after calibration (mW) | at most 22 at tt | extracted | 16.08 | 14.05 | 17.14 | 15.00 | 18.41 |
| p1db_transistors: input P1dB of the tone, from 20-cycle levels before the bias settles, above the settled point (dBm) | stretch, at least -18 | extracted | -16.41 | -19.04 | -16.92 | -15.97 | -16.27 |
| s21: least S21, 3.2 to 4.2 GHz (dB) | at least 7 | extracted | 9.31 | 9.00 | 7.70 | 9.11 | 7.99 |
| S21 at 3.7 GHz (dB) | | extracted | 13.72 | 14.53 | 13.65 | 13.27 | 12.02 |
| S21 ripple, 3.2 to 4.2 GHz (dB) | aim at most 3 | extracted | 4.55 | 5.53 | 5.95 | 4.67 | 4.35 |
| s11: largest S11, 3.2 to 4.2 GHz (dB) | at most -7 | extracted | -14.88 | -15.04 | -14.52 | -13.52 | -12.29 |
| nf: noise figure at 3.7 GHz (dB) | at most 6 | extracted | 4.43 | 3.75 | 5.40 | 3.56 | 5.37 |
| later stages' share of the output noise at 3.7 GHz (%) | | extracted | 9.5 | 7.6 | 9.3 | 11.6 | 14.2 |
| stability: least mu, 0.1 to 20 GHz | at least 1 | extracted | 1.057 | 1.053 | 1.052 | 1.064 | 1.062 |
| follower_loop_pm: phase margin of the sink loop (deg) | at least 45 | extracted | 154.6 | 134.0 | 151.6 | 157.6 | 180 |
| peak loop gain of the sink loop (dB) | | extracted | 0.87 | 3.16 | 1.10 | 0.66 | -1.73 |
| core_s21: core alone at ss_hot's currents (dB) | at least 7 | extracted | 10.48 | 10.63 | 7.61 | 11.97 | 8.86 |
| trimmed code, gm bench | | schematic | 17 | 16 | 26 | 6 | 16 |
| gm_sum: gm1 + gm2 error after calibration (%) | at most 10 | schematic | 0.68 | 0.53 | 0.67 | 0.27 | 0.17 |
| gm_rounding: held code over nearest neighbour | at most 1 | schematic | 0.45 | 0.26 | 0.72 | 0.08 | 0.10 |
| gm step to the codes below and above (%) | aim at most 8 | schematic | 1.5, 2.8 | 2.0, 2.7 | 0.9, 2.2 | 4.2, 3.6 | 1.7, 2.1 |
| X_r step per 1% of gm (mV) | | schematic | 3.57 | 4.57 | 6.39 | 1.43 | 2.50 |
| step nonlinearity, full against half step (%) | | schematic | -2.11 | -1.35 | -1.79 | -3.23 | -1.68 |
| gm_precal: error at mid-scale code 16 (%) | stretch | schematic | 1.50 | 0.53 | 17.12 | 30.98 | 0.17 |
| bias_headroom: least vds - vdsat of the bias and DAC devices (mV) | at least 50 | schematic | 128.0 | 114.0 | 90.7 | 162.6 | 149.0 |
| the same over the step and VCM copies at the strobes (mV) | | schematic | 99.3 | 88.8 | 52.1 | 117.4 | 109.6 |
| pd_current: supply current with EN low at 125 C (uA) | at most 20 | extracted | 0.17 | 0.05 | 0.05 | 1.21 | 1.21 |
| model_s21: model S21 at 3.7 GHz less the extracted chain's, absolute (dB) | at most 1 | model | 0.20 | 0.59 | 0.54 | 0.54 | 0.14 |
| p1db: model input P1dB (dBm) | stretch, at least -18 | model | -15.66 | -18.82 | -16.61 | -11.95 | -14.29 |
| iip3: model input IP3, tones at 3.70 and 3.71 GHz (dBm) | stretch, at least -11 | model | -6.72 | -9.93 | -7.71 | -2.89 | -5.19 |
| model P1dB less the transistors' (dB) | | model | 0.88 | 0.27 | 0.36 | 4.05 | 2.10 |

The logic and its flow are judged once (no_corners), in the same run.

| Row | Limit | From | Value |
|---|---|---|---|
| logic_selfcheck: failed checks of the logic bench (of 846) | at most 0 | RTL in Icarus | 0 |
| logic_reset: outputs unknown after reset (of 576 checks) | at most 0 | RTL in Icarus | 0 |
| flow_violations: routing DRC and antenna violations of cal_fsm | at most 0 | ORFS, sky130hd | 0 |
| setup_slack: worst over the slow and fast Liberty corners, 5% derate (ns) | at least 0 | ORFS, sky130hd | 9.294 (slow) |
| hold_slack: worst, including removal of the reset release (ns) | at least 0 | ORFS, sky130hd | 0.085 (fast) |

The model follows the extracted chain's S21 within 0.59 dB at every corner. Its P1dB follows the transistors' 20-cycle readings, to which its output-stage limit is fitted, within 0.9 dB at tt and the slow corners, and is 2.1 to 4.1 dB optimistic against them at the fast corners, where the pair's drain swing, which it does not limit, compresses the chain first. The model's P1dB therefore lies above the settled transistor figure. doc/model.md gives its equations, how the bench takes its parameters, and its accuracy. The typical curves and the comparison with the source paper are in doc/datasheet.md.

Over 20 fixed-seed mismatch samples of the gm bench (schematic), the worst sample is 5.23% at tt (row gm_sum_mismatch) and 7.72% at ff_cold (project row gm_sum_mismatch_fast), against 10%. The gm rows stay on the schematic, as the specification says, so the gm bench holds its own code, one below the extracted circuit's at ss_cold and ss_hot. gm is read from the model's operating point (@m[gm]), which lies about 2% above the gm seen at the device terminals (doc/notes/cal-gm-intrinsic.md). The noise figure of this clocked circuit comes from .noise with the code held, since ngspice has no periodic noise analysis. The rf bench prints the noise shares on the extracted core by grouping its devices by the nets they join, and `make noise-shares` keeps them in doc/noise_shares.txt (the pair makes 67 to 71% of the output noise, the drain tanks 12 to 15% and the later stages 8 to 14%).

The margins rest on two estimates, and each is bounded by a record. `make route-loads` (doc/route_loads.txt) gives the least S21 at ss_hot as 8.52, 7.70 and 5.31 dB with the routes to the coils at half, once and twice their estimate of 20 fF a net, so the routes of the drawn macro must stay within the estimate. `make rc-record` (doc/rc_record.txt) extracts the core with wire resistance, which joins each finger's lumped terminal through two or three diffusion contacts and so overstates the loss: core_s21 there is 3.97 to 6.90 dB, below its 7 dB aim at every corner (on signoff/pending with its attempts), while the gm ratio of pair to replica at a fixed bias is 2.0070 (2.0033 for the nfets, 2.0116 for the pfets), within 1% of 2.

The input P1dB on transistors comes from a tone-level sweep after the -40 dBm tone in the whole bench (-26 to -13 dBm, 20 cycles a level). A level lasts 5.4 ns, far shorter than the self-bias time constants of the gain stage and follower (R4 with C7, about 80 ns by hand from their sizes in ip/gain_stage.sp), so the gain is read before the bias has moved, and the figures in the table lie above the settled compression point. With each level held until the bias settles, the -18 dBm aim is missed at tt, ss_cold and ss_hot. The linearity bench that reads settled levels is not built yet (DR-27 on signoff/pending). The crossings of the specification's ranges (ss at 1.9 V and -40 C, ff at 1.7 V and 125 C, ss devices with low passives, ff devices with high passives, tt at 1.7 V and 125 C) are recorded in doc/crossings.txt by `make crossings` on revision 3720fb8: every row of the specification holds there (least S21 7.57 dB and largest NF 5.38 dB on the extracted core), the least bias headroom is 105 mV at the held code and 88 mV at the strobes, the codes run from 11 to 25, and at ff with 1.7 V and 125 C the held code is one above the nearest (gm error 0.82% against -0.74%), which stands on signoff/pending.

The drawn core measures 249.5 um by 117.5 um (29316 um2, `signoff run signoff/core.toml`). Its layout and floorplan are described in doc/core_layout.md.

![Layout of the core](doc/core_layout.png)

CPU time of one bench at tt on this 8-core machine (`signoff sim signoff/jolcg.toml BENCH --corner tt --samples 0`, one thread each, including signoff's own extraction, user and system time of revision 3720fb8): whole 43 s, model 53 s, rf 20 s, gm 16 s, pd 7 s, and the core bench 3 s. The flow takes 112 s of CPU (86 s of wall time on two cores, `make flow`). `make signoff` on revision 3720fb8 took 5 min 42 s of wall time and 25.6 min of CPU, and `.ci/run` (`make whole`, then `make check`) on a fresh clone of 09b9fb1 with an empty HOME took 7 min 11 s of wall time and 31.3 min of CPU, with the same figures and SIGNOFF PASS on both configurations.

## Running it

The main job, the whole circuit at tt from EN to the trimmed code, the settling time, the gain of a 3.7 GHz tone and its compression, on the extracted core:

```
make whole
```

The target builds the d_cosim library, the model and the core that signoff/jolcg.toml loads. The tests, which .ci/run calls on a fresh clone after `make whole` (the Verilator model for d_cosim is built from source and the core is drawn first):

```
make check
```

`make check` builds the d_cosim library, runs the tcltest suites of the measurement and record scripts and of the logic bench (`make tcl-test`), the logic bench in Icarus (self-checking testbench and reset test), draws the core, and runs `signoff run` on signoff/core.toml (DRC, LVS, extraction, core_s21 and the layout fault) and on signoff/jolcg.toml (every row of the specification with the model and the flow, the two circuit faults and the logic fault). The model is compiled by OpenVAF first (`make model`).

| Target | Does |
|---|---|
| `make layout` | draws the core into build/layout/core.gds |
| `make model` | compiles model/jolcg.va with OpenVAF into build/model/jolcg.osdi |
| `make fault-record` | runs the model bench at tt on the project and on a copy with the gain-stage capacitor slip, into doc/fault_gain_stage_cap_unit.txt |
| `make plots RUN=REVISION` | draws the datasheet's curves from build/signoff/jolcg into doc/ with gnuplot |
| `make flow` | places and routes cal_fsm on sky130hd into build/flow and prints its routing violations and worst slack (doc/flow.md) |
| `make layout-picture` | draws doc/core_layout.png from the GDS with Magic on a virtual display (xvfb-run) |
| `make coupling` | extracts the core and prints the capacitance from D1 to S1 and from D2 to S2 |
| `make crossings` | runs gm and rf at the crossings of the specification's ranges, into doc/crossings.txt |
| `make noise-shares` | runs rf on the extracted core at the five corners and records the noise shares, grouped by the nets that the devices join, in doc/noise_shares.txt |
| `make route-loads` | runs rf at ss_hot with the routes to the coils at half, once and twice their estimate, into doc/route_loads.txt |
| `make rc-record` | extracts the core with wire resistance and records core_s21 at the five corners, the rf rows at tt and ss_hot and the gm ratio of pair to replica at a fixed bias on both extractions, into doc/rc_record.txt |
| `make comparator-offset` | records the StrongARM's input offset over 20 fixed-seed mismatch samples in doc/comparator_offset.txt |
| `make hold-edge` | records X_r around the hold edge at ff_hot in doc/hold_edge_ff_hot.txt |
| `make rdc-sweep` | records the trimmed gm against a DC resistance of 0 to 5 ohm in L1 and L3 in doc/rdc_sweep.txt |

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice 45 with d_cosim and OSDI, OpenVAF, Verilator, Icarus, Yosys, OpenROAD with the flow scripts under $FLOW_HOME, Magic, netgen, tclsh with tcllib, gnuplot (Debian's gnuplot-nox, which .ci/run installs), xvfb for the layout picture and the sky130A kit under $PDK_ROOT. Every script of the project is Tcl. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on signoff/pending, which CI prints, and is not signed off.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RFIN, RFOUT | analog | 50 ohm, AC-coupled on chip |
| IREF | input | 20 uA into the pin from the bench |
| RREF | analog | precision resistor to VSS, 101.6 ohm (0.1%) |
| CLK | input | 16 MHz calibration clock |
| EN | input | enable, asynchronous to CLK, low is power-down and reset. EN must stay low until VDD is within 1.7 to 1.9 V and IREF is applied. |
| OVR, TRIM[4:0] | input | trim override and its code |
| DONE, CODE[4:0] | output | calibration finished, code in use |

The balance is gm1r + gm2r = 1 / (k Rext), where the coupling capacitors carry k = 0.98 of the RREF step to the replica gates (0.977 to 0.983 over the corners, from the gate steps in the gm bench's search). RREF is 101.6 ohm rather than 1 / (k 10 mS) = 102.0 ohm, because the step nonlinearity of the replica (-1.3% to -3.2% of gm at 6 units, largest at ff_cold) and the reading of the core's gm from the model's operating point leave the balance off target by amounts that differ by corner, and 101.6 ohm puts every corner's held code nearest to target.

## Calibration

The search runs once after EN rises. Each bit takes six clock cycles: three of tracking with the replica gates on VB1 and X_r, one of hold (the comparator reset is released on the falling edge), and two of step, in which Istep (6 DAC output units) flows into RREF and an equal copy into X_r, with the strobe in the second. The comparator returns 1 while the replica's gm is below target, and the bit is then kept. The half-step cell of the DAC is off during the trials and on whenever a code is held, so the floor search ends within half a step of the target. DONE rises 38 cycles after EN (2.34 us at 16 MHz). doc/cal_fsm.md describes the logic, its ports and its testbench.

The gm bench separates the terms of the gm error that it can. The balance is where the comparator's input difference at the strobe crosses zero between trial codes, and a second search with both step copies at half width gives the step nonlinearity. The figures below are from the gm bench at ff_cold without mismatch in the run of `make signoff` on revision 3720fb8, on the schematic.

| Figure | Meaning | ff_cold |
|---|---|---|
| gm_err_signed_pct | gm1 + gm2 of the held code from 20 mS | -0.27 |
| gm_err_balance_pct | gm at the balance from 20 mS (replica mismatch, step nonlinearity, k, Istep ratio, residues) | -0.17 |
| gm_err_rounding_pct | held code of an ideal comparator from the balance | -0.09 |
| gm_err_comparator_pct | held code from that of an ideal comparator | 0.00 |
| gm_step_nonlinearity_pct | twice the shift of the balance from half to full step | -3.23 |
| xr_step_mv_per_pct | X_r step per 1% of replica gm | 1.43 |
| istep_ratio | step current into X_r over that into RREF | 0.9991 |

Over the 20 mismatch samples at ff_cold (row gm_sum_mismatch_fast, run of `make signoff` on revision 3720fb8) the held codes run from 3 to 10 and the worst sample is 7.72%, with the balance term between -3.6% and +6.0% and the decision terms (rounding and comparator) between -1.7% and +2.6%. At tt (row gm_sum_mismatch) the worst sample is 5.23%. The samples differ from those of earlier revisions, because the devices added to the bias and DAC move every later device's fixed-seed draw. The StrongARM alone has an input offset sigma of 1.26 mV over 20 seeds at tt (doc/comparator_offset.txt), and X_r around the hold edge at ff_hot leaves a residue of -0.18% of gm after the reset release (doc/hold_edge_ff_hot.txt).

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a block: input_pair, replica, gain_stage, buffer, core, bias, idac, gm_sense, strongarm, inductor (ind_q8), the top jolcg, the estimated routes to the coils (route_loads.sp) and the estimated wire loads of the schematic core (wire_loads.sp) |
| layout/ | core.tcl, the Magic script that draws the core |
| model/ | jolcg.va, the behavioural model |
| flow/ | the ORFS configuration, SDC and timing scripts of cal_fsm |
| rtl/ | cal_fsm.sv and its d_cosim wrapper |
| benches/ | the whole, rf and gm benches (jolcg_bench.tcl with the rf and override decks), the model bench (model.tcl with its model_*.sp decks), the logic bench (logic.tcl), the flow bench (flow.tcl), the pd and core decks, the crossings configuration, the copies of the configurations with wire resistance (core_rc.toml, jolcg_rc.toml, core_c.toml) with the gm-ratio deck, and the scripts of the records (Rdc sweep, crossings, noise shares, comparator offset, hold edge, route loads, resistance record) |
| tools/ | measure.tcl, the figures computed from ngspice's output, bench.tcl, the corner, decks and calibration search that the benches share, the figures of the records (summary, coupling, offset, hold, logic, flow reports, routes, resistance record), the datasheet's plots and the layout picture |
| tests/ | tcltest suites of measure.tcl, the other Tcl figures and the logic bench with their cases, the logic testbenches, and the planted faults |
| signoff/ | jolcg.toml and core.toml, the locked limits and the pending list |
| doc/ | datasheet.md with its curves, design_review.rst, model.md, cal_fsm.md, flow.md, core_layout.md with its picture, the model bench on the planted capacitor slip, the records (crossings, noise shares, comparator offset, hold edge, Rdc sweep, route loads, resistance record), and notes/ with each design failure met so far |

## Status

Every row of the specification is built and every binding row is met: the transistor rows at all five corners, on the extracted core where the specification asks for it and with the estimated routes to the coils in every run, over the 20 mismatch samples at tt and at ff_cold, the model's S21 at every corner, the logic bench and its reset test, and the flow. The project's own rows gm_rounding, gm_sum_mismatch_fast, bias_headroom and follower_loop_pm are met at every corner. The core is clean in DRC and LVS. Four planted faults are caught: Istep reversed (gm_sum), the gain-stage capacitor entered in millimetres (model_s21, and LVS in signoff/core.toml), a replica finger left open (LVS) and the comparator's polarity reversed in cal_fsm (logic_selfcheck). The capacitor slip lies in the schematic alone, so the extracted rows do not see it, and the model bench on the patched copy shows its S21 falling by 5.9 dB, from 13.93 to 8.04 dB (doc/fault_gain_stage_cap_unit.txt, `make fault-record` on revision 3720fb8).

signoff/pending holds the aims that stay missed, each with its best figure and the attempts made (doc/notes/open-rows.md): the P1dB stretch aim on transistors, missed at tt, ss_cold and ss_hot with settled levels, and on the model at ss_cold, the S21 ripple on the extracted core, the 1 fF drain-source coupling of the pair, core_s21 on the resistance extraction, and the held code at one crossing, which is one above the nearest. It also lists what is not built yet: the drawn calibration blocks with signoff/calibration.toml, the macro with signoff/macro.toml, and the findings DR-27 to DR-35 of the design review, which the linearity bench, the gain step and the views at the pins take up. None of these is a row of the locked limits (the P1dB aim is a stretch row there), so both `signoff run signoff/core.toml` and `signoff run signoff/jolcg.toml` end SIGNOFF PASS (`make signoff` on revision 3720fb8), and CI prints the list.
