Design review
=============

The plan was reviewed by reading and hand calculation before design work. DR-1 to DR-10 are the faults found in the first plan, all fixed in the plan. DR-11 and DR-12 came from a second reading of the plan and the specification. DR-13 to DR-18 came from runs on the first cut and a review of the plan of the second stage, which rebalanced the gain, closed gm under mismatch at the fast corner and drew the core. DR-19 to DR-29 came from runs of the signed-off IP, with a resistance extraction of the drawn core in a copy of its configuration, and DR-30 to DR-35 from a review by hand calculation of the plan for the gain step, the linearity bench and the views at the pins. Each entry names the failing case, its severity, the fix, and the test or run that covers it. The benches named below run in ``signoff run`` at all five corners of signoff/jolcg.limits.toml. The rf and whole benches run on the extracted core, and the gm bench on the schematic.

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
     - The CPU time of each bench at tt and the CI wall time (including the model bench at five corners and the flow) are recorded in README.md.
   * - DR-10
     - EN releases the state machine asynchronously, so some flops can leave reset an edge before the rest.
     - degrades margin
     - A reset synchronizer asserts asynchronously and releases on the clock. OVR and TRIM pass through two flops.
     - The logic bench (benches/logic.tcl, row logic_selfcheck) raises EN at 50 phases of CLK and checks DONE and the code in each, and the flow bench (benches/flow.tcl, row hold_slack) times the release of the synchronized reset with recovery and removal at the slow and fast corners (worst removal slack 0.085 ns, fast).
   * - DR-11
     - With the half-step cell on during every trial, a target 16.4 steps above the base ends at code 15, so the held current is 0.5 to 1.5 steps low, worse than the plain search.
     - blocks gm_sum at ff_cold
     - The half-step cell is off during trials and on whenever a code is held, from the search or from TRIM. The rf and gm benches hold their codes the same way.
     - The logic bench checks the half signal in every case, with its loop model holding the half step on held codes only. gm bench prints the error at the reached code and both neighbours.
   * - DR-12
     - The rf and gm benches ran their own search without the gain stage and buffer, so no row used the code that the whole circuit reaches.
     - blocks s21 at the band edges if the later stages disturb the search
     - The rf and gm benches run the calibration of the whole circuit on transistors with the logic in d_cosim, take the code it holds, and fail where DONE does not rise.
     - rf and gm benches at every corner.
   * - DR-13
     - The first cut bought its 24 dB at linearity. With the tt code held, the gain fell from 24.3 dB at -40 dBm to 14.5 dB at -18 dBm (input P1dB near -29 dBm), because Y swung 1 V and the follower's output was held near its 4.3 mA sink times the load.
     - degrades margin (stretch rows p1db and iip3 about 11 dB short)
     - Gain comes out of Y through a 0.75 pF load capacitor and a narrower M3 and M4, and goes into a follower of twice the width whose sink (5.7 mA) is a fixed copy of IREF, driven from the follower's drain through 39 ohm so that it takes the negative half of the load current. On the extracted core, with the coils chosen again there, NF is at most 5.31 dB (ss_hot).
     - whole bench prints p1db_dbm at every corner (project stretch row p1db_transistors), the model bench prints the model's p1db_dbm and iip3_dbm (stretch rows p1db and iip3) with p1db_vs_transistors_db, and doc/notes/rf-gain-linearity-trade.md names the limiting node at each corner.
   * - DR-14
     - At ff_cold the X_r step was 1.0 mV per 1% of gm against a comparator offset sigma near 1.5 mV, and one code moved gm by 11%, so one of 20 mismatch samples held 10.5%.
     - blocks gm_sum under mismatch at ff_cold
     - The step current is 6 DAC units (from 4), the StrongARM input pair is four times its area with each input coupled through 2 pF, and the DAC is re-centred (base of 17 units, summing diode of 1.5 units), so the corners hold codes 6 to 27 and one code moves gm by at most 4.2%.
     - project row gm_sum_mismatch_fast (20 fixed-seed samples at ff_cold), gm bench gm_err_below_pct and gm_err_above_pct, ``make comparator-offset`` (doc/comparator_offset.txt), and the codes of the crossings in doc/crossings.txt.
   * - DR-15
     - Biased at the mid-scale code of a re-centred DAC, the core alone would run at 72 to 76% of ss_hot's calibrated current and lose about 1.5 dB in core_s21.
     - blocks core_s21
     - benches/core.sp biases the core at fixed currents, those that ss_hot's calibration holds (the VB1 diode, ib3 and ib5).
     - core_s21 in signoff/core.toml at every corner.
   * - DR-16
     - A bench that includes ip/core.sp beside the extracted core has ngspice ignore one of them, probes inside the core find nothing after extraction, noise groups match no device and would print 0%, and removing the wire loads for LVS would remove them from the gm rows too.
     - blocks every extracted row, or judges it silently on the schematic
     - The benches read the netlist and include ip/core.sp and the estimated wire loads (ip/wire_loads.sp) only where the core is not extracted. The settle and startup currents are taken outside the core (the current of L1, the DAC and bias copies). The noise shares fail on a group that matches no device, and come from the schematic core (``make noise-shares``). The gm bench lists no drawn core and fails if it is given one.
     - rf and whole on the extracted core at every corner, tests/measure.test (a group with no device), doc/noise_shares.txt.
   * - DR-17
     - A drain-source capacitance of the pair appears at the source multiplied by the common-gate gain, about -90 fF at S1 for 3 fF between D1 and S1, against the 185 fF that L1 resonates.
     - degrades margin, may block s11 at ff_hot
     - Drains and sources leave each finger row on opposite sides, and L1 to L4 are chosen again on the extracted core. The coupling between the two contact columns of each 5 um finger (about 0.33 fF) sets a floor above the plan's 1 fF, as doc/notes/layout-contact-coupling.md records.
     - ``make coupling`` (D1-S1 and D2-S2 on the extracted core), s11 on the extracted core at every corner.
   * - DR-18
     - A larger gate step doubles the replica's second-order error, about 0.1 k Rext (gm1 - gm2), which RREF cancels at one corner only.
     - degrades gm margin
     - The step stops at 6 units with the pair's sizes kept, and RREF (101.6 ohm) is set on the mean of the corners.
     - gm bench prints gm_step_nonlinearity_pct from the balance of a second search with both step copies at half width, at every corner.
   * - DR-19
     - The routes from the core's edge to the coils belong to no extracted cell. With 20 fF on each of S1, S2, D1, D2 and X the least S21 at ss_hot fell from 9.38 to 6.56 dB (band edges included), and the peak moved down from 3.69 GHz.
     - blocks s21 at ss_hot
     - The route loads are a subcircuit of their own (ip/route_loads.sp, outside the LVS cell) that the top and the core bench instantiate, so every run carries them, extracted or schematic, and the model adds them to its node capacitances. L1 to L4 are chosen again on the extracted core with them.
     - s21 and nf on the extracted core at every corner, core_s21, and ``make route-loads`` (doc/route_loads.txt: the rf bench at ss_hot with the routes at half and twice the estimate).
   * - DR-20
     - Local interconnect carried the pair's current over half of each 5 um finger. On a resistance extraction M1's finger terminals sat 107 to 165 ohm from S1 and M2's 213 to 429 ohm from S2, and core_s21 fell to 5.42 dB at tt and 4.43 dB at ss_hot.
     - blocks core_s21 with resistance
     - Every contact column of the pair and replica rows carries a met1 strap over its whole length. The coupling that the straps add is judged through S11 and S21.
     - ``make rc-record`` (doc/rc_record.txt: core_s21 at the five corners and the rf rows at tt and ss_hot on the resistance extraction), ``make coupling``.
   * - DR-21
     - The replica's sources returned through the guard ring's 0.29 um met1 line and its ties, so with resistance the replica's gm ratio to the pair was 2.16 rather than 2 (nfet 2.09, pfet 2.24) and the calibrated core would land about 8% high in gm, unseen by the schematic gm bench.
     - blocks gm_sum in silicon
     - Each replica row has its own source bus with the pair's metal per unit finger.
     - ``make rc-record`` (the gm ratio of M1 to M1r and of M2 to M2r at a fixed DC bias on both extractions).
   * - DR-22
     - Every finger of M1r and M2r had its drain on the right, while the pair's alternate, so the rows were not symmetric for the replica.
     - degrades matching
     - The replica's fingers alternate in step with the pair's, symmetric about each row's centre.
     - the drawn rows of layout/core.tcl, described in doc/core_layout.md with the layout picture.
   * - DR-23
     - VDD and VSS were 3 um met1 rails carrying 8.2 to 8.6 mA with their pins at one end, at the kit's met1 limit at 90 C and over it at 125 C, with about 50 mV of drop to the buffer.
     - blocks use at a top level
     - The rails are sized for the largest supply current at 125 C, doubled on upper metal, with their pins over the gain stage and buffer.
     - rail widths against the kit's limits in doc/core_layout.md, DRC and LVS in signoff/core.toml.
   * - DR-24
     - Bias devices sat near triode at the slow corners: the VB6 copy (vds 198 mV against vdsat 217 mV at ss_hot), the ib3 cascode (47 mV of margin at ss_hot) and the cascode bias generator (9 mV short at ss_cold).
     - degrades margin
     - The cascode bias comes from a current-referenced generator (a pfet diode at the cascodes' density with a triode pfet above it, fed from the same sink), and VB6 has its own low-density pfet line into a replica of M6 over a resistor, so its copy keeps room at ss_hot.
     - project row bias_headroom (at least 50 mV, gm bench at every corner), the same figure at the strobes for the step and VCM copies, and both in the crossings record (doc/crossings.txt).
   * - DR-25
     - The review gave the later stages 37% of the output noise at ss_hot on the extracted netlist (the follower's sink M5 14%, M6 10%, M3 8%) against 7% in the schematic shares, with 0.69 dB of NF margin before the route loads. Those shares summed the devices' noise densities rather than their powers. On power the same run gives 11% for the later stages (M5 2.3%, M6 4.9%, M3 2.1%), as doc/notes/rf-noise-shares-extracted.md records.
     - degrades nf margin
     - The sink has 2 um fingers for a fifth less gm/Id at the same current, with 48 ohm at the follower's drain to hold the loop's gain, and the noise shares are printed on the extracted netlist by grouping its devices by the nets they join.
     - nf at every corner, the rf bench's noise shares on the extracted core (noise_pair_pct, noise_later_pct and the later stages by device), ``make noise-shares`` (doc/noise_shares.txt).
   * - DR-26
     - The rf sweep's 50 MHz grid stopped at 3.242 and 4.190 GHz, and at ss_hot S21 was 9.25 dB at 4.2 GHz against the 9.38 dB printed.
     - degrades s21
     - The sweep runs on a 50 MHz grid from 0.1 to 20 GHz with points on 3.2 and 4.2 GHz.
     - rf bench at every corner.
   * - DR-27
     - Compression is read 20 cycles after each level step, while the gain stage's self-bias (R4 with C7, about 80 ns) still moves, so P1dB reads about 1 dB high (-16.9 against -17.75 dBm settled at tt), and the model's limits are fitted to the same short levels.
     - degrades the P1dB figures by about 1 dB
     - Settled levels in a linearity bench at the held code, with the model's limits fitted from block runs.
     - open, taken up with the linearity bench.
   * - DR-28
     - IIP3 is the model's alone (the transistors give -12.1 dBm at ss_cold, the model -10.4 dBm), and the model's S21 is checked at 3.7 GHz only, where it agrees best (1.07 dB at the band edges at ss_cold).
     - degrades the stretch rows' truth
     - Two-tone IIP3 on transistors with its slopes checked, and the model's agreement printed over the band.
     - open, taken up with the linearity bench.
   * - DR-29
     - The model has two terminals only, is silent in .noise, has no enable, code or mode input, keeps its parameter cards in run folders only, and its defaults are stale (isat 2 mA against 13.1 mA fitted).
     - degrades the view
     - Noise sources fitted to .noise of the blocks, a mode input, cards written by the model bench and committed, defaults from the tt card.
     - open, taken up with the gain step.
   * - DR-30
     - A resistor with a switch across a drain coil leaves the open switch's capacitance on the tank (about 60 fF for 300 ohm, wCR 0.43), which costs about 3.6 dB on each tank in the high mode.
     - blocks s21 and core_s21 in the high mode
     - Every open switch's capacitance is counted on its node in the high-mode budgets, and the step acts at the gain stage's inputs, by ratios where it can.
     - open, taken up with the gain step.
   * - DR-31
     - A step set by resistors against the tanks leaves its 10 to 14 dB window at the band edges and corners (9.5 dB at 3.2 GHz at ss_hot, 14.35 dB at 3.7 GHz at ff_cold when centred at tt).
     - blocks gain_step
     - The step comes from a ratio of matched parts, worked by hand at 3.2, 3.7 and 4.2 GHz at ss_hot and ff_cold before sizing.
     - open, taken up with the gain step.
   * - DR-32
     - NF in the low mode grows by the step times the later stages' share of the noise, about 14.4 dB at ss_hot for a 12.6 dB step.
     - blocks a 12 dB limit on nf_low
     - nf_low at most 15 dB, budgeted from the noise shares on the extracted netlist.
     - open, taken up with the gain step.
   * - DR-33
     - In the low mode the pair limits compression, near 0.8 of its current per device, about -15.2 dBm available at ff_cold's current.
     - blocks a -14 dBm limit on p1db_low
     - p1db_low at least -16 dBm at every corner, aim -13 dBm at tt.
     - open, taken up with the gain step.
   * - DR-34
     - The drawn macro has the coil terminals on its edge and no coils, while the top holds ideal coils, which LVS refuses, and lacks those ports. Route loads kept in the macro's runs would be counted twice.
     - blocks the macro's lvs
     - jolcg_macro at the macro's pins with the coil terminals and no ideal element, wrapped by jolcg with the coils, and the macro's own extracted routes in place of the route loads.
     - open, taken up with the views at the pins and the macro.
   * - DR-35
     - Settled compression in the whole bench would need five levels of 400 ns at 16 points a cycle, about 118,000 points at 5 to 7 ms a point, about half an hour a corner.
     - blocks the CI budget
     - Linearity in a bench of its own at the held code on the signal path, with two levels on each side of each compression point.
     - open, taken up with the linearity bench.
