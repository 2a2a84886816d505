# cal_fsm calibration logic

cal_fsm (rtl/cal_fsm.sv) runs the 5-bit successive-approximation search for the input-pair current once after EN rises, then holds the code and asserts DONE. It is clocked by the 16 MHz CLK and needs 38 cycles from EN to DONE. Every output except RST comes straight from a flop. RST is the AND of a rising-edge flop and a falling-edge flop, which never change on the same edge, so it cannot glitch either.

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| clk | in | 1 | calibration clock |
| en | in | 1 | enable, asynchronous to clk; low resets the logic |
| ovr | in | 1 | load TRIM instead of searching |
| trim | in | 5 | override code |
| cmp | in | 1 | comparator decision, 1 when the trial is below target (bit kept) |
| code | out | 5 | trial code during the search, held code after it |
| half | out | 1 | 0 during trials, 1 while a code is held |
| cal | out | 1 | calibration path on, from the first cycle after reset release until DONE |
| track | out | 1 | replica gate switches closed |
| rst | out | 1 | comparator input reset |
| step | out | 1 | Istep switched into RREF and X_r |
| strobe | out | 1 | StrongARM clock |
| done | out | 1 | code final, held until EN falls |

## Reset and synchronizers

EN clears a two-flop reset synchronizer asynchronously, and the synchronizer releases the state machine on the second rising edge of CLK after EN rises (the third if EN rises inside the recovery window of the first). Every other flop is reset from the synchronizer output only, so all of them leave reset on the same edge. OVR and TRIM pass through two flops that take no reset, so they are valid on the first edge after release.

## Sequence

Edges are counted from the first rising edge of CLK after EN rises.

| Edge | State | Outputs after the edge |
|---|---|---|
| 2 | reset released | all low |
| 3 | BIAS | cal = 1, track = 1, rst = 1, or with OVR: code = TRIM, half = 1 |
| 4 to 33 | SEARCH, bits 4 down to 0 | six cycles a bit, below |
| 34 | SETTLE | final code loaded, half = 1 |
| 38 | HOLD | done = 1, cal = 0 |

With OVR high the state machine goes from reset release straight to SETTLE, keeps cal low throughout, and asserts DONE on edge 7.

Each bit takes six cycles c0 to c5, starting on edge 4 + 6j for bit 4 - j:

| Cycle | track | rst | step | strobe |
|---|---|---|---|---|
| c0, c1, c2 | 1 | 1 | 0 | 0 |
| c3 | 0 | 1, falls at the falling edge | 0 | 0 |
| c4 | 0 | 0 | 1 | 0 |
| c5 | 0 | 0 | 1 | 1 |

The replica gates track for three cycles, and the BIAS cycle adds a fourth before the first trial, because at ss_cold the gate switch settles g1r with a time constant near 55 ns and g1r starts from VSS. The step needs only one cycle before the strobe, since X_r settles within 40 ns.

The trial code (bits already decided, with the current bit set) is on CODE from c0. CMP is sampled on the edge that ends c5. The bit is kept when CMP is 1 and cleared when it is 0 or unknown, and the next trial is loaded on the same edge. An ideal comparator (CMP = 1 while the trial is at or below the target) therefore ends on the target code. DONE rises on edge 38 whatever CMP does, against a limit of 40.

## Cosimulation

rtl/cal_cosim.sv packs the ports into one input vector and one output vector, because vlnggen reorders the ports of the top module. d_cosim takes each vector from its most significant bit.

| Vector | Bits, first node first |
|---|---|
| din[8:0] | clk, en, ovr, trim[4], trim[3], trim[2], trim[1], trim[0], cmp |
| dout[11:0] | code[4], code[3], code[2], code[1], code[0], half, cal, track, rst, step, strobe, done |

`make cosim` builds $(BUILD)/cosim/cal_cosim.so through ngspice's vlnggen script. A deck uses it as follows:

```
aadc [clk_a en_a ovr_a trim4_a trim3_a trim2_a trim1_a trim0_a cmp_a]
+ [clk en ovr trim4 trim3 trim2 trim1 trim0 cmp] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
afsm [clk en ovr trim4 trim3 trim2 trim1 trim0 cmp]
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dcal dtrack drst dstep dstrobe ddone] fsm
.model fsm d_cosim simulation="build/cosim/cal_cosim.so" delay=10p
adac [dcode4 dcode3 dcode2 dcode1 dcode0 dhalf dcal dtrack drst dstep dstrobe ddone]
+ [code4 code3 code2 code1 code0 half cal track rst step strobe done] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p
xinv_track track 0 0 vdd vdd track_b sky130_fd_sc_hd__inv_2
```

The bridges and d_cosim default to 1 ns delays and edges, so the values are set on every model card. The transient needs a maximum step (1 ns is used), see logic-cosim-timestep.md.

## Make targets

| Target | Action |
|---|---|
| cosim | Verilator build of cal_cosim for d_cosim |
| logic-test | lint, then the logic bench (self-checking testbench and reset test) in Icarus |
| logic-lint | verilator --lint-only -Wall |
| logic-synth | Yosys synthesis, fails on any latch |

## Testbench

The logic bench, benches/logic.tcl, compiles cal_fsm with two testbenches in Icarus (iverilog -g2012, vvp) and prints the figures below. signoff runs it as bench logic for the rows logic_selfcheck and logic_reset, and `make logic-test` runs the same script into build/logic, where the logs of both runs are kept. A missing tool, a compile error or a run that ends without its summary line stops the script with no figure.

| Figure | Meaning |
|---|---|
| checks | checks made by the self-checking testbench |
| failures | checks that failed, each listed on stderr |
| reset_checks | instances times instants checked by the reset test |
| reset_unknowns | output bits found x or z by the reset test, each instance and instant listed on stderr |

### Loop model

tests/logic/cal_fsm_tb.sv closes the loop around cal_fsm with a behavioural replica and comparator. The pair current is 17 + 2 CODE + HALF DAC output units, so a trial code t carries the current of held code t - 0.5. The replica's gm is taken as linear in that current, with an error from target of s (CODE + HALF/2 - b) percent, where b is the balance (the trial code at which gm meets the target) and s is the gm step per code. The comparator decides on the rising edge of STROBE and holds its decision until the next strobe. It returns 1 while the gm error plus its input offset, given in % of gm, is below zero, and x if STEP is low or TRACK or RST is high at the strobe. The held code must then be the floor of b - offset / s, limited to 0 to 31.

Each corner takes b from balance_code of the gm bench on the schematic and s from the mean of the steps to the codes below and above the held one.

| Corner | b | s (% per code) | Held code at offsets 0, +0.4, -0.4, +1.5, -1.5% |
|---|---|---|---|
| tt | 17.331 | 2.145 | 17, 17, 17, 16, 18 |
| ss_cold | 16.620 | 2.385 | 16, 16, 16, 15, 17 |
| ss_hot | 26.210 | 1.571 | 26, 25, 26, 25, 27 |
| ff_cold | 6.525 | 3.865 | 6, 6, 6, 6, 6 |
| ff_hot | 16.449 | 1.904 | 16, 16, 16, 15, 17 |

An offset of -1.5% at ss_cold and ss_hot gives codes 17 and 27, which the whole circuit holds on the extracted core.

### Checks

Five checks are made on every run, and each prints one line (`pass` or `FAIL`, the case, the check and its detail). The run ends with `checks = N, failed = M`.

| Check | Passes when |
|---|---|
| done | DONE rises once, on edge 38 from EN (edge 7 with OVR) |
| code | CODE after the run is the expected code |
| sequence | at a quarter and three quarters of every cycle the outputs follow the sequence above, with each trial code built from the CMP values that the testbench saw at the deciding edges, and every output is 0 while EN is low |
| unknown | no output is x or z at those samples |
| glitch | no output changes twice in one time step or away from an edge of CLK or EN |

| Cases | Runs | Expected code |
|---|---|---|
| reset before any clock edge | 1 | every output 0 (check cleared) |
| loop model, five corners by five offsets | 25 | floor of the balance |
| loop model, offset +50% at ff_cold and -50% at ss_hot | 2 | 0 and 31 |
| loop model, tt slope with b = c + 0.5 for c = 0 to 31 | 32 | c |
| CMP stuck at 0 and stuck at 1 | 2 | 0 and 31 |
| CMP toggling every cycle, both phases | 2 | 31 and 0 |
| CMP toggling every strobe, both phases | 2 | 21 and 10 |
| CMP unknown | 1 | 0 |
| CMP random, fixed seed | 8 | the decisions seen |
| OVR with TRIM 0 to 31 | 32 | TRIM |
| OVR raised half a cycle after edge 1 | 1 | the loop model's at tt |
| EN dropped at 10 points from edge 1 to 39, raised again 1 to 200 ns later | 10 | the loop model's, and every output 0 just after EN falls (check cleared) |
| EN rising at 50 phases of CLK, loop model over the corners and offsets | 50 | floor of the balance |

At phase 0 EN rises in the time step of a CLK edge but after the flops have sampled, as EN arriving just past the edge would, so the release falls on edge 2 at every phase. In RTL simulation the phase cases check only the synchronizer's logic, not its recovery timing.

The planted fault tests/faults/comparator_polarity.patch keeps a trial bit when CMP is 0, and the bench then fails 268 of its 846 checks (benches/logic.tcl on a patched copy, and the faults check of `signoff run signoff/jolcg.toml`). The clean RTL passes all 846 and the reset test finds no unknown output in its 576 checks, in the signoff run of 753b4fd.

### Reset test

tests/logic/cal_reset_tb.sv holds EN low and counts the outputs that are x or z. It has one cal_fsm for each input (CLK, OVR, TRIM[0] to TRIM[4], CMP), each level of that input (0, 1, undriven, x) and each level of the other inputs (0, 1, undriven), 96 instances in all. EN is x until it falls at 1 ns, because an event-driven simulator clears an asynchronous flop only on an edge of its reset. The outputs are checked before any clock edge, after each of two rising and two falling edges of CLK from the instance's own CLK level, and with CLK back at that level, 576 checks in all.
