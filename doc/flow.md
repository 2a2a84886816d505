# cal_fsm place and route

The calibration logic (rtl/cal_fsm.sv) is taken from SystemVerilog to a routed sky130hd block by the stock OpenROAD-flow-scripts in $FLOW_HOME, with the project's own design configuration and SDC. The block is 75.8 um square at 30% core utilization and holds 151 cells after synthesis, 40 of them flops. `make flow` runs benches/flow.tcl, which runs every stage afresh into build/flow, times the final database once more at both Liberty corners and prints the figures of the rows flow_violations, setup_slack and hold_slack. The same script is the command bench `flow` of signoff/jolcg.toml.

| File | Contents |
|---|---|
| flow/config.mk | design configuration, given to the flow as DESIGN_CONFIG |
| flow/cal_fsm.sdc | clock, derates, port budgets and exceptions |
| flow/post_cts.tcl | timing repair after the clock tree, against the SDC read again |
| flow/final_timing.tcl | slow and fast timing of 6_final.odb into 6_final_corners.rpt |
| benches/flow.tcl | runs the flow and the final timing, and prints the figures |
| tools/flow_reports.tcl | reads the DRC, antenna and timing reports |

## Corners

The flow repairs and reports two corners (CORNERS = slow fast). They are the slowest and the fastest of the kit's sky130_fd_sc_hd Liberty files that cover the project's supply of 1.7 to 1.9 V and -40 to 125 C.

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

Synthesis maps to the platform's typical library. Both corners of the final timing use the parasitics of the flow's own OpenRCX extraction (6_final.spef).

## Constraints

CLK has a 62.5 ns period (16 MHz), with a clock uncertainty of 0.25 ns for setup and 0.05 ns for hold. Every cell and net delay is derated by 0.95 early and 1.05 late. The falling-edge flop of the comparator reset is timed by its half cycles, and the release of the synchronized reset is timed by the recovery and removal checks of every flop that it clears, the falling-edge flop included.

Port budgets count from the mean clock arrival at the registers (at_mean_arrival of /opt/signoff/sdc.tcl), so the SDC is read once more after the clock tree is built. Every input is driven by an inv_2 and every output carries 20 fF, one kit inverter and its wire.

| Ports | Budget | Reason |
|---|---|---|
| cmp | input delay 0.5 ns min, 45 ns max | cmp moves only after the edge that raises strobe and is sampled one period later. The StrongARM is given 45 ns for the decision of a small input. |
| code, half, cal, track, step, strobe, done | output delay 0 min, 42.5 ns max | the switches need their level within 20 ns of the edge, so X_r can settle in the 40 ns that are left of the step cycle |
| rst | output delay 0 min, 11.25 ns max, from the falling edge | rst is released at the falling edge, and either of its flops then has 20 ns |
| en, ovr, trim | 10 ns max delay without clock latency, hold and removal false | asynchronous to CLK and taken through two flops |

## Flow settings

| Variable | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| CORE_UTILIZATION | 30 | |
| PLACE_DENSITY | 0.55 | |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with margin at both corners |
| SKIP_CTS_REPAIR_TIMING | 1 | the stock repair after the tree would keep the budgets of the ideal clock |
| POST_CTS_TCL | flow/post_cts.tcl | sets clock_tree_built, reads the SDC (JOLCG_FLOW_SDC, since SDC_FILE is erased by then), repairs timing and legalizes |
| OR_SEED | 1 | |

No path failed timing, so no setting was changed for timing.

## Figures

| Figure | Taken from |
|---|---|
| drc_violations | violations in the detailed router's report 5_route_drc.rpt, which must agree with the router's last total in 5_2_route.log |
| antenna_violations | nets in the check_antennas report drt_antennas.log, each with a violated ratio, which must agree with the checker's count in the log |
| violations | the sum of the two |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | worst path of every path group (clk, asynchronous, path delay) in 6_final_corners.rpt |
| setup_slack_ns, hold_slack_ns | the worst of the two corners |

A missing report, a line that is not understood, a count that disagrees with the log, a corner without paths or an unconstrained endpoint (check_setup) stops the script with a non-zero exit and no figure.

## Results

The flow bench of the `signoff run signoff/jolcg.toml` that `.ci/run` made on a fresh clone of 753b4fd. `make flow` on two cores (taskset -c 4,5) gave the same figures. The flow is a placed and routed layout of the logic, not a simulation, so its figures are neither schematic nor model.

| Figure | slow | fast | Worst |
|---|---|---|---|
| setup slack (ns) | 9.294 | 9.822 | 9.294 |
| hold slack (ns) | 0.162 | 0.085 | 0.085 |
| routing DRC violations | | | 0 |
| antenna violations | | | 0 |

Setup is bound by the 10 ns bound from TRIM to its first flop. Among clocked paths the worst setup slack is 14.15 ns, from cmp into code. Hold is bound by the removal check of the reset release at the fast corner. The flow's hold repair does not raise it to the 0.1 ns margin, since it reported no hold violation at that corner after the tree (RSZ-0033).

The flow took 86 s of wall time and 112 s of CPU, and `signoff sim signoff/jolcg.toml flow --corner tt` took 1 min 45 s of wall time.
