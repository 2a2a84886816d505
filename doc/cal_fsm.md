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
| logic-test | lint, then the self-checking testbench in Icarus |
| logic-lint | verilator --lint-only -Wall |
| logic-synth | Yosys synthesis, fails on any latch |

## Testbench

tests/logic/cal_fsm_tb.sv checks, for every case, the time of DONE, the held code, the phase outputs at a quarter and three quarters of every cycle, unknown outputs and zero-delay glitches. It prints one line a case and ends with `N passed, M failed`. A missing summary line or any failure fails `make logic-test`.

| Cases | Count | Check |
|---|---|---|
| reset before any clock edge | 1 | every output 0 |
| ideal comparator, targets 0 to 31 | 32 | held code equals the target |
| CMP stuck 0, stuck 1 | 2 | codes 0 and 31 |
| CMP toggling, unknown, random (fixed seed) | 11 | DONE by edge 40, code known |
| OVR with TRIM 0 to 31 | 32 | code = TRIM, cal never high, DONE on edge 7 |
| OVR raised after edge 1 | 1 | ignored, the search runs |
| EN falling at 10 points of the run | 10 | outputs cleared at once, next run correct |
| EN rising at 50 phases of CLK | 50 | release on edge 2 or 3, target found |

In RTL simulation the phase cases check only the synchronizer's logic, not its recovery timing.
