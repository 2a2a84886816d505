source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drivers and loads
# Every input comes from an inverter of about inv_2 strength (the StrongARM's output stage for cmp), and every
# output drives one kit inverter cell (sky130_fd_sc_hd__inv_2) across the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

set outside [at_mean_arrival clk]

# comparator decision
# cmp moves only after the edge that raises strobe and is sampled one period later, so its budget counts from
# that edge: the strobe flop, the kit inverter and the StrongARM's decision into its NOR latch take 0.5 ns at
# the least, and the decision of a small input is given 45 ns.
set_input_delay {*}$outside -max 45.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.5 [get_ports cmp]

# switch controls
# The switches of the DAC, the gm sensing and the StrongARM are driven through kit inverters and need their level
# within 20 ns of the launching edge, because X_r then settles in the 40 ns left of the step cycle.
set switched [get_ports {code[*] half cal track step strobe done}]
set_output_delay {*}$outside -max 42.5 $switched
set_output_delay {*}$outside -min 0.0 $switched

# rst is the AND of a rising-edge and a falling-edge flop and is released at the falling edge, so its 20 ns
# count from the falling edge; the rising-edge flop then has the same 20 ns.
set_output_delay {*}$outside -clock_fall -max 11.25 [get_ports rst]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports rst]

# asynchronous inputs
# EN clears the synchronizer at once and is released through it, and OVR and TRIM pass through two flops, so
# none of them has a relation to clk. Each keeps a 10 ns bound on its own wires and gates, and its hold and
# removal checks are dropped. The input delay of 0 only gives each a clock for check_setup, since the bound
# replaces its setup and recovery checks.
set asynchronous [get_ports {en ovr trim[*]}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
