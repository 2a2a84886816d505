.PHONY: flow

# cal_fsm from synthesis to the final report in build/flow, with its violations and slack
flow:
	tclsh benches/flow.tcl
