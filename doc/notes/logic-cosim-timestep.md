# Timestep failure with bridges into kit inverters

A transient of cal_fsm in d_cosim, with every dac_bridge output driving a sky130_fd_sc_hd__inv_2 cell, stopped at the second falling edge of CLK (103.75 ns) with "Timestep too small" on a dac_bridge branch, before EN had even risen. The run with a single inverter load finished.

The failure does not depend on d_cosim. With the state machine replaced by d_buffer gates on CLK the run stopped the same way, and a 100 ohm resistor between each bridge and its inverter only moved the trouble to the VDD branch. Changing the bridge delays, the edge rates, xtrtol, reltol or the integration method did not help.

The outcome depends on the maximum step of the .tran statement. With the default (one fiftieth of the run, 60 ns for 3 us) the run fails, and with 20 ns or less it completes. The cause inside the event-driven solver was not traced further, and the demonstration decks use `.tran 20p 3u 0 1n`, which costs 0.87 s of analysis time for 3 us. Benches that run the logic through bridges into transistor cells must set a maximum step.
