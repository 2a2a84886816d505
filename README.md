# jolcg

jolcg is a 3.2 to 4.2 GHz low-noise amplifier hard macro for SKY130 that trims its own input match after enable. Its input is the stacked current-reuse common-gate pair of "Wideband common gate LNA with novel input matching architecture" (Arshad, Ramzan and Wahab, sections 2.1 and 2.2): an NMOS M1 and a PMOS M2 share one branch current, each is fed from RFIN through its own capacitor, and their input conductances add, so each needs only about 10 mS for the 50 ohm match. A half-size replica of the pair, a StrongARM comparator and a 5-bit successive-approximation search set the pair current once after EN rises, so that gm1 + gm2 is 20 mS at every corner. A current-reuse inverter stage and an NMOS source follower give the gain and drive 50 ohm, biased from copies of the trimmed DAC current.

This is the first cut: every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, and the calibration logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator. Nothing is drawn yet.

## Block diagram

```
                VDD                                        VDD
                 |                                          |
                 L3                                         M4  gate from Y by R4, from D2 by C7
                 |                                          |
 RFIN --+-- C2 --S2                                         Y ---- C8 ---- M6 gate (VB6 by R6)
        |        M2  gate X                                 |
        |        D2 ----------------- C7 ---> M4            M3  gate from ib3 by R3, from D1 by C4
        |        L4                                         |
        |        X ---- C5 ---- VSS                        VSS
        |        L2                                  VDD -- M6 -- OUT -- COUT -- RFOUT
        |        D1 ----------------- C4 ---> M3                  |
        |        M1  gate VB1                                     M5  sink from ib5
        +-- C1 --S1                                               |
                 L1                                              VSS
                 |
                VSS

 IREF --> bias --> idac: 5-bit DAC with half-step cell --> VB1, ib3, ib5, two Istep copies
 replica M1r, M2r (N = 2) <--> gm_sense: gate switches, RREF coupling, step switches --> StrongARM --> cmp
 cal_fsm (d_cosim) <-- CLK, EN, OVR, TRIM, cmp        cal_fsm --> kit inverters --> idac, gm_sense, StrongARM
```

The coils L1 to L4 are lumped ind_q8 models (Q = 8 at 3.7 GHz, loss as a parallel resistance) placed outside the core. L1 and L3 are 10 nH, L2 is 18 nH and L4 is 8 nH.

## Results

All figures are from the schematic with estimated wire loads, none from an extracted layout or a model, and all come from one run of `signoff run signoff/jolcg.toml` on this revision (its table is build/signoff/jolcg/spec/table.md). The corners are those of signoff/jolcg.limits.toml.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function: gain of a 3.7 GHz tone after calibration (dB) | at least 7 | 24.30 | 24.54 | 23.99 | 23.30 | 22.05 |
| trimmed code | | 10 | 9 | 16 | 3 | 9 |
| settle: code final and pair current within 2% (us) | at most 3 | 2.35 | 2.35 | 2.35 | 2.34 | 2.09 |
| startup: every bias current within 2% (us) | at most 3 | 2.35 | 2.35 | 2.35 | 2.34 | 2.34 |
| power after calibration (mW) | at most 22 at tt | 12.85 | 10.92 | 16.60 | 8.24 | 14.03 |
| s21: least S21, 3.2 to 4.2 GHz (dB) | at least 7 | 21.59 | 21.29 | 20.63 | 20.10 | 18.84 |
| s11: largest S11, 3.2 to 4.2 GHz (dB) | at most -7 | -15.67 | -16.96 | -16.52 | -13.83 | -12.97 |
| nf: noise figure at 3.7 GHz (dB) | at most 6 | 4.16 | 3.55 | 5.16 | 3.31 | 5.07 |
| stability: least mu, 0.1 to 20 GHz | at least 1 | 1.070 | 1.070 | 1.068 | 1.074 | 1.073 |
| gm_sum: gm1 + gm2 error after calibration (%) | at most 10 | 1.24 | 0.18 | 1.14 | 2.78 | 0.18 |
| gm_precal: error at mid-scale code 16 (%) | stretch | 18.4 | 21.3 | 1.1 | 53.9 | 17.5 |
| pd_current: supply current with EN low at 125 C (uA) | at most 20 | 0.21 | 0.05 | 0.05 | 1.19 | 1.19 |

The gm_sum_mismatch row (20 fixed-seed samples at tt) has its worst sample at 7.35% (sample 15), against 10%. The noise figure is dominated by the pair's channel noise (78% of the output noise at tt), then the drain tanks (11%), then the later stages (4%). gm is read from the model's operating point (@m[gm]), which lies about 2% above the gm seen at the device terminals (doc/notes/cal-gm-intrinsic.md), so the printed errors lean high. The noise figure of this clocked circuit comes from .noise with the code held, since ngspice has no periodic noise analysis.

The whole-circuit bench costs 16 s of CPU at one corner, the gm bench 20 s (the search of the whole circuit and four short runs held through OVR), rf 12 s and pd 3 s (`signoff sim ... --corner tt --samples 0`, one thread each). `.ci/run` on a fresh clone of this revision took 1 min 54 s of wall time and 11.7 min of CPU on this 8-core machine, of which `signoff run` took 80 s for the rows and 20 s for the planted fault.

## Running it

The main job, the whole circuit at tt from EN to the trimmed code, the settling time and the gain of a 3.7 GHz tone:

```
make whole
```

The tests, which .ci/run calls on a fresh clone (the Verilator model for d_cosim is built from source first):

```
make check
```

`make check` builds the d_cosim library, runs the measurement tests (pytest and tcltest), the logic's self-checking testbench in Icarus, and `signoff run signoff/jolcg.toml`. `make rdc-sweep` records the trimmed gm against a DC resistance of 0 to 5 ohm in L1 and L3 in doc/rdc_sweep.txt. `make comparator-offset` records the StrongARM's input offset over 20 fixed-seed mismatch samples in doc/comparator_offset.txt, and `make hold-edge` records X_r around the hold edge at ff_hot in doc/hold_edge_ff_hot.txt.

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice 45 with d_cosim, Verilator, Icarus, Yosys and the sky130A kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on signoff/pending, which CI prints, and is not signed off.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RFIN, RFOUT | analog | 50 ohm, AC-coupled on chip |
| IREF | input | 20 uA into the pin from the bench |
| RREF | analog | precision resistor to VSS, 101.6 ohm (0.1%) |
| CLK | input | 16 MHz calibration clock |
| EN | input | enable, asynchronous to CLK, low is power-down and reset |
| OVR, TRIM[4:0] | input | trim override and its code |
| DONE, CODE[4:0] | output | calibration finished, code in use |

The balance is gm1r + gm2r = 1 / (k Rext), where the coupling capacitors carry k = 0.98 of the RREF step to the replica gates (0.977 to 0.983 over the corners, from the gate steps in the gm bench's search). RREF is 101.6 ohm rather than 1 / (k 10 mS) = 102.0 ohm, because the step nonlinearity of the replica (-1.3% to -3.2% of gm at 6 units, largest at ff_cold) and the reading of the core's gm from the model's operating point leave the balance off target by amounts that differ by corner, and 101.6 ohm puts every corner's held code nearest to target.

## Calibration

The search runs once after EN rises. Each bit takes six clock cycles: three of tracking with the replica gates on VB1 and X_r, one of hold (the comparator reset is released on the falling edge), and two of step, in which Istep (6 DAC output units) flows into RREF and an equal copy into X_r, with the strobe in the second. The comparator returns 1 while the replica's gm is below target, and the bit is then kept. The half-step cell of the DAC is off during the trials and on whenever a code is held, so the floor search ends within half a step of the target. DONE rises 38 cycles after EN (2.34 us at 16 MHz). doc/cal_fsm.md describes the logic, its ports and its testbench.

The gm bench separates the terms of the gm error that it can. The balance is where the comparator's input difference at the strobe crosses zero between trial codes, and a second search with both step copies at half width gives the step nonlinearity. The figures below are from `signoff sim signoff/jolcg.toml gm --corner ff_cold --samples 0` on the schematic.

| Figure | Meaning | ff_cold |
|---|---|---|
| gm_err_signed_pct | gm1 + gm2 of the held code from 20 mS | -0.26 |
| gm_err_balance_pct | gm at the balance from 20 mS (replica mismatch, step nonlinearity, k, Istep ratio, residues) | -0.17 |
| gm_err_rounding_pct | held code of an ideal comparator from the balance | -0.09 |
| gm_err_comparator_pct | held code from that of an ideal comparator | 0.00 |
| gm_step_nonlinearity_pct | twice the shift of the balance from half to full step | -3.22 |
| xr_step_mv_per_pct | X_r step per 1% of replica gm | 1.43 |
| istep_ratio | step current into X_r over that into RREF | 0.9993 |

Over the 20 mismatch samples at ff_cold (row gm_sum_mismatch_fast, `signoff sim signoff/jolcg.toml gm --corner ff_cold --samples 20`) the worst sample is 6.73%, with the balance term between -7.5% and +4.1% and the rounding and comparator terms between -1.9% and +1.8%. At tt (row gm_sum_mismatch) the worst sample is 4.80%. The StrongARM alone has an input offset sigma of 1.26 mV over 20 seeds at tt (doc/comparator_offset.txt), and X_r around the hold edge at ff_hot leaves a residue of -0.18% of gm after the reset release (doc/hold_edge_ff_hot.txt).

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a block: input_pair, replica, gain_stage, buffer, core, bias, idac, gm_sense, strongarm, inductor (ind_q8), and the top jolcg |
| rtl/ | cal_fsm.sv and its d_cosim wrapper |
| benches/ | the whole, rf and gm benches (jolcg_bench.py), the pd deck, the Rdc sweep, and the comparator offset and hold-edge scripts (Tcl) |
| tools/ | measure.py, the figures computed from ngspice's output, and offset.tcl and hold.tcl for the Tcl scripts |
| tests/ | tests of measure.py, tcltest suites of the Tcl figures with their cases, the logic testbench, and the planted fault |
| signoff/ | jolcg.toml, the locked limits and the pending list |
| doc/ | design_review.rst, cal_fsm.md, rdc_sweep.txt, comparator_offset.txt, hold_edge_ff_hot.txt, and notes/ with each design failure met so far |

## Status

Open items stand in signoff/pending: the Verilog-A model, the logic bench and reset test, the OpenROAD flow, the core layout with its extraction, three of the four planted faults, the crossings runs and the datasheet. Every transistor row is met on the schematic at all five corners and over the 20 mismatch samples.

Three figures are far from the plan. The gain is about 24 dB, some 10 dB more than the band needs, and in a transient at tt the buffer compresses near -29 dBm of input, so the stretch row on P1dB (-18 dBm on the model) will need less gain or more buffer current. The worst mismatch sample of gm_sum is 7.35%, against the 4% that the error budget gives to replica mismatch. The drains D1 and D2 reach Y with a weight ratio of 0.73 rather than 1 (doc/notes/rf-drain-weights.md), which was the lower-noise choice at tt and ss_hot.
