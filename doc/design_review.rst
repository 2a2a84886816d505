Design review
=============

The plan was reviewed by reading and hand calculation before design work. DR-1 to DR-10 are the faults found in the first plan, all fixed in the plan. DR-11 and DR-12 came from a second reading of the plan and the specification. Each entry names the failing case, its severity, the fix, and the test or run that covers it. The benches named below run in ``signoff run`` at all five corners of signoff/jolcg.limits.toml, on the schematic. The crossings runs and the recorded waveforms that are not made yet stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A series-loss inductor model puts about 22 ohm in each source of the pair, which degenerates the replica's gm step and trims the core 22 to 36% high.
     - blocks gm_sum
     - ind_q8 models the loss as a parallel resistance with no DC resistance. The replica and the VB1 diode have their sources at the rails.
     - gm bench (gm_err_pct) at every corner. The sweep of 0 to 5 ohm DC resistance in L1 and L3 is ``make rdc-sweep``, kept in doc/rdc_sweep.txt.
   * - DR-2
     - The two Istep copies sit at very different drain voltages, so a plain pfet copy loses their ratio, which enters gm one for one.
     - blocks gm_sum
     - Both copies are cascoded.
     - gm bench prints istep_ratio at every corner.
   * - DR-3
     - A plain search keeps a bit while the trial is below target, so it stops up to a whole step low.
     - blocks gm_sum at ff_cold
     - See DR-11, which replaced the plan's fix. The search is a floor search and the held code adds a half step.
     - gm bench prints the error at the reached code and at both neighbours (gm_err_below_pct, gm_err_above_pct).
   * - DR-4
     - The comparator baseline is sampled while the charge injected by the opening gate switches is still settling.
     - blocks gm_sum at ff_hot
     - The comparator reset is released on the falling edge half a cycle after the switches open, and the switches have half-size dummies.
     - gm row at every corner. The logic test checks the edge of the reset release. doc/hold_edge_ff_hot.txt (``make hold-edge``) records X_r around the hold edge at ff_hot and the residue that the comparator still sees after its reset release.
   * - DR-5
     - The X_r signal per percent of gm halves at the hot corners, where ro falls.
     - degrades margin
     - Istep is a copy of the DAC current, so the step on RREF grows with the pair current.
     - gm bench prints xr_step_mv_per_pct at every corner.
   * - DR-6
     - With N = 4 the replica mismatch outgrows its share of the error budget.
     - blocks gm_sum_mismatch
     - N = 2, with the gate area of M1 and M1r chosen for it.
     - gm_sum_mismatch row, 20 fixed-seed samples at tt.
   * - DR-7
     - The noise budget left out the loss resistance of the drain tanks.
     - blocks nf at ss_hot
     - The drain term is budgeted, the capacitance on D1 and D2 is kept small, and the two drains reach Y with equal weight.
     - rf bench prints nf_db and the shares of the pair, the tanks and the later stages (noise_pair_pct, noise_tanks_pct, noise_later_pct) at every corner.
   * - DR-8
     - With the gain stage and buffer at fixed current, pfet gm and S21 fall at the hot corners.
     - blocks s21 at ss_hot and ff_hot
     - The gain stage and the buffer are biased from copies of the DAC current, so they follow the trimmed pair.
     - rf bench s21_min_db at every corner.
   * - DR-9
     - Repeating the whole calibration transient in every gm run makes CI too slow.
     - degrades margin
     - The gm and rf benches run the calibration transient of the whole circuit without the tone, ending soon after DONE, and hold the neighbouring codes through OVR in short runs.
     - The CPU time of whole and gm at tt and the CI wall time are recorded in README.md.
   * - DR-10
     - EN releases the state machine asynchronously, so some flops can leave reset an edge before the rest.
     - degrades margin
     - A reset synchronizer asserts asynchronously and releases on the clock. OVR and TRIM pass through two flops.
     - ``make logic-test`` raises EN at 50 phases of CLK. The flow's recovery check comes with the OpenROAD run, listed in signoff/pending.
   * - DR-11
     - With the half-step cell on during every trial, a target 16.4 steps above the base ends at code 15, so the held current is 0.5 to 1.5 steps low, worse than the plain search.
     - blocks gm_sum at ff_cold
     - The half-step cell is off during trials and on whenever a code is held, from the search or from TRIM. The rf and gm benches hold their codes the same way.
     - ``make logic-test`` checks the half signal in every case. gm bench prints the error at the reached code and both neighbours.
   * - DR-12
     - The rf and gm benches ran their own search without the gain stage and buffer, so no row used the code that the whole circuit reaches.
     - blocks s21 at the band edges if the later stages disturb the search
     - The rf and gm benches run the calibration of the whole circuit on transistors with the logic in d_cosim, take the code it holds, and fail where DONE does not rise.
     - rf and gm benches at every corner.
