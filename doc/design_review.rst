Design review
=============

The plan's design review worked concrete cases through it before design work began. Each row
gives the failing case, its severity, the fix taken or planned (or the reason for none) and the
test or run that now covers it. Rows P1 to P6 came from planning probes on this machine, F1 to
F11 from the first review, R1 and R2 from a second review of the plan, C1 to C6 from a review of
the landed first cell, run with edited libraries, caches and inputs, D1 to D5 from the review of
the plan's second revision, G1 from the measurements that set the lean grid, H1 to H4 from
working the five further cells through the design, N1 to N5 from the review of the
next-release plan, L1 to L3 from a review of the landed six cells with independent ngspice
decks, K1 from the planted faults run against the kit median gate, and M1 and M2 from mapping
the report_power design. A part that is not built yet says so and stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ngspice with the kit's model reads 0.56 to 0.80 of the shipped INVx1 leakage, so the 25%
       kit median cannot hold for L and SL.
     - high
     - A committed INVx1 offset study gives one class bound (at most 50%), with the medians
       printed beside the 25% goal.
     - kit_offset.rs unit tests, tests/kit_offset_ngspice.rs (the operating point against a
       transient hold), reports/kit_offset.md; the kit median gate of ``otis check``.
   * - P2
     - A table in Vgs and Vds alone misses the body bias of a stack's upper device (Id +12%,
       Ib +35% at Vbs = -0.1 V).
     - high
     - Tables in Vgs, Vds and Vbs for Id, Ig and Ib.
     - decks/sweep.sp; table unit tests off the grid in every axis.
   * - P3
     - A DC operating point with .nodeset returns the same state for both stored values.
     - high
     - Reference by a Gear transient that writes and holds the state, 0.1 fF on every node,
       state read back.
     - decks/reference.sp; read-back in reference.rs; tests/reference_ngspice.rs.
   * - P4
     - OpenSTA takes a positive IQ literal in a `when` as always 1.
     - medium
     - The stored state is written last and negated (!IQ, !IQN).
     - states.rs `when` tests; the written-Liberty check decodes every group and fails any
       `when` other than the writer's form (check/written.rs only_the_writers_form_is_read).
   * - P5
     - Yosys abc with the kit's Liberty stops with "ABC failed with status B".
     - medium
     - The STA design maps with dfflibmap and clockgate, and SDFHx1 is instanced by name.
     - sta/map.tcl, which fails on any unmapped Yosys cell, run on every written library by
       `otis check`; check/report_power.rs tests hand_worked_state and
       library_that_cannot_map_the_design.
   * - P6
     - The sign-off leakage check allows a factor of 1.35; an IQ and IQN exchange moves a
       DFFHQNx2 R state by 4.2 to 15.3% at 25 degC and by 17.7 to 78.4% at 90 degC (the planted
       fault's pair CLK = 1, D = 0: 15.2% and 78.4%, from `otis run` on otis.toml at c7738cc).
     - medium
     - The written-Liberty check at 5%, its identity test against the IQ partner's reference,
       and a planted IQ/IQN fault.
     - check/written.rs tests, among them exchanged_partners_fail_within_the_bound; the planted
       fault in signoff/otis.toml.
   * - F1
     - The 90 degC library matched nom_temperature to the shipped 25 degC header.
     - high
     - Units, nom_voltage and nom_process are matched; temperature and operating conditions are
       the run's and equal the sign-off corner's.
     - kit and Liberty writer tests; sign-off corner tt_90.
   * - F2
     - States whose IQ differs from next_state cannot be selected by pin activity in OpenSTA.
     - high
     - report_power checks the selectable states; the written-Liberty check covers all.
     - The report_power check of `otis check` compares 52 of the 86 states of each library and
       lists the 34 it cannot select; check/report_power.rs test states_that_opensta_selects;
       the planted fault iq_iqn_exchanged_report_power in signoff/otis.toml.
   * - F3
     - Pin capacitance on the .cdl misses about 0.18 fF of wiring on CLK.
     - high
     - Capacitance by charge over swing on the kit's .sp.
     - decks/capacitance.sp; sign-off capacitance items.
   * - F4
     - RESETn against RESETN, and ICGx1's port orders differ between .cdl and .sp.
     - medium
     - Pins bound by name ignoring case; an unknown pin stops the run; decks use each
       netlist's own port order.
     - netlist.rs binding tests on both ICGx1 orders and on DFFASRHQNx1.
   * - F5
     - A rail node held by an on device sits 1 to 3 mV off its rail with asinh interpolation
       from Vds = 0.
     - high
     - Conductance form below four thermal voltages of Vds, blended into the compressed form
       across the next Vds interval so that the look-up stays continuous.
     - table.rs conductance-region and continuity tests; the INVx1 output offset against an ngspice operating
       point in tests/solver_ngspice.rs.
   * - F6
     - Log interpolation against 1/T loses the sign of a negative or zero current.
     - high
     - Temperature blend in the compressed form, quadratic in 1/T through the three nearest
       table temperatures; library temperatures on the grid.
     - table.rs blend tests; the held-out check of otis check at TT 40 and 70 °C, FF 0 °C and
       SS 100 °C, where no table may lie.
   * - F7
     - Two samples 1 us apart accept a 2% error on a floating node with a 10 us time constant.
     - medium
     - Remainder test on three samples below 0.5%; node capacitors of 0.1 fF.
     - reference.rs settling tests.
   * - F8
     - An interpolation test on data that is not multilinear in the stored quantity either fails
       or bypasses the production look-up.
     - medium
     - Test data multilinear in the stored quantity, through the production look-up.
     - table.rs interpolation tests.
   * - F9
     - CI priced on 8 cores; planted faults re-running every reference.
     - high
     - Budget on 2 cores; reference results cached by their inputs.
     - reference.rs and capacitance.rs cache tests; the planted faults reuse the cached runs.
   * - F10
     - 54 libraries at the next release overrun CI.
     - high, next release
     - A per-landing sample of states per library; full sets in make release.
     - Not built yet (plan:next-release:corners).
   * - F11
     - A class bound from the INVx1 offset alone fails a cell that meets each part's bound.
     - medium
     - Class bound 50%, from the measured offset plus the 5% to the reference.
     - kit_offset.rs tests bound_by_hand, specification_bound_just_inside_and_past and
       study_past_the_cap_is_said; the study needs 46.8% (reports/kit_offset.md).
   * - R1
     - DFFASRHQNx1 held in reset with D = 1: the transistors force IQ = 0, OpenSTA takes IQ from
       next_state and ignores clear, so no `when` is true and report_power cannot return the
       state's value (six such states with clear or preset asserted).
     - high
     - Where clear or preset forces IQ, the state is written under both !IQ and !IQN with one
       value, and both decode to the forced state (row H3). The six states are to join the
       report_power check.
     - states.rs test forced_state_written_under_both_literals; liberty/write.rs test
       clear_and_preset_group; check.rs tests forced_states_read_under_both_literals,
       forced_state_with_one_literal_is_a_fault and forced_state_with_two_values_is_a_fault.
       The report_power check holds all twelve forced states of DFFASRHQNx1 in every library.
   * - R2
     - Two exponentials of opposite sign (I = 100 - 10 exp(-t/10us) + 10 exp(-t/1us) pA) pass
       the three-sample remainder test at 3 us while 6.9% from DC.
     - high
     - The hold doubles until two successive doublings each move the supply current by less
       than 0.5%, and a ratio r outside 0 to 1 is rejected.
     - reference.rs tests two_modes_rejected_at_the_review_samples and
       two_modes_accepted_once_the_doublings_settle. The run stops at the first settled hold,
       judged by the same test (stages_stop_at_the_first_settled_hold_between,
       stages_that_never_settle_fail).
   * - C1
     - The written-Liberty check took its supply and units from the library under test: a
       copy with nom_voltage 70 and one state 26% high passed.
     - high
     - Supply, temperature and units come from the run; every header attribute, the
       operating_conditions group, related_pg_pin, cell_leakage_power and the writer's `when`
       form must equal what the run writes.
     - check/written.rs tests supply_of_the_library_is_not_taken, header_departures_fail,
       related_pg_pin_is_vdd, cell_leakage_power_is_the_mean, only_the_writers_form_is_read.
   * - C2
     - Exchanging the values of !CLK & D & !IQ and !CLK & D & !IQN (4.2% apart) passed the
       5% bound.
     - high
     - Each value must lie nearer its own reference than its IQ partner's; partners within the
       reference's resolution are counted as not judged (plan review D2 for the choice of the
       partner alone).
     - check/written.rs test exchanged_partners_fail_within_the_bound; the planted IQ/IQN fault.
   * - C3
     - Pending rows were matched by substring, so otis:heldout:tt_40 and otis:arcs:* passed.
     - high
     - Rows are matched against the exact ids of the project's accuracy checks and of the
       sign-off's reference check and delay and slew items.
     - check/pending.rs test pending_rows.
   * - C4
     - Tables were not keyed on the sweep deck or the OSDI file, and an edited table, reference
       or capacitance file was used as it stood.
     - high
     - Every cache is keyed on all its inputs and sealed by a checksum of its own content; a
       file that fails is set aside as NAME.rejected and made again.
     - checksum.rs tests; tests/sweep_ngspice.rs and tests/cache_ngspice.rs.
   * - C5
     - Id jumped 0.8% at the edge of the conductance region off the grid, and the forward and
       exchanged look-ups disagreed at Vds = 0.
     - medium
     - A blend across the interval above the edge, and Id(0) = -(Ig + Ib) / 2 from the
       interpolated gate and bulk currents.
     - table.rs tests continuous_across_the_edges_of_the_conductance_region and
       continuous_across_zero_vds; tests/sweep_ngspice.rs on the swept tables.
   * - C6
     - Two runs on one build folder broke each other's sweeps and reference runs.
     - medium
     - An advisory lock on build/ for the whole run; files written aside and renamed.
     - files.rs lock test; tests/run_lock_ngspice.rs.
   * - D1
     - DFFHQNx2 R at FF 0.77 V, 0 degC from FF tables at -10 and 25 degC blended along a straight
       line in 1/T came out 8.55% high on CLK = 0, D = 0, IQ = 0, and 3.39% at TT 40 degC. The
       drain-to-bulk current of an off nmos_rvt fin hardly moves with temperature while the
       channel current grows sevenfold, so the curve in 1/T is convex.
     - high
     - Each grid value is blended in the compressed form, quadratic in 1/T through the three
       nearest table temperatures, and every card has the six-temperature grid.
     - table.rs tests blend_off_the_grid_in_temperature_and_every_voltage,
       blend_in_the_last_interval and straight_line_through_two_tables_is_not_enough; the
       held-out check of otis check, where DFFHQNx2 R came to +0.97% at TT 40 degC and +0.66% at
       FF 0 degC (reports/surrogate_grid.md).
   * - D2
     - An identity test against every other state's reference fails a value that meets the 5%
       bound, because unrelated DFFHQNx2 R states lie as close as 0.27% (FF 25 degC).
     - medium
     - Each value is compared with its IQ partner's reference only (row C2).
     - check/written.rs tests exchanged_partners_fail_within_the_bound and
       pairs_within_the_resolution_are_not_judged.
   * - D3
     - The lean grid was proven at TT only; at FF the same spacing left 0.84% at 25 degC and
       1.53% at -10 degC, and the first grid 1.16% at -10 degC.
     - medium
     - Each card's grid is set by measured error at its table temperatures and held-out point.
     - reports/surrogate_grid.md from examples/grid_report.rs. Two causes were found at FF. A
       rail between grid points put the off current 1.8% high, so 0 and the supply are grid
       points on every axis. The 1.16% at FF -10 degC was the reference (row G1), not the grid.
       sweep.rs grid tests hold each card's steps and the TT limit of 27,740 points.
   * - D4
     - The held-out check on every state at four points is 1,032 reference runs for the first
       release, where the budget counted about 120.
     - low
     - Budget corrected; reference runs stop at the first accepted hold.
     - reference.rs stage tests (stages_stop_at_the_first_hold, stages_run_to_the_last_hold,
       stages_that_never_settle_fail); the run counts in the closing note of the surrogate
       work.
   * - D5
     - A planted SL-with-R fault in the flavour map that the solver's binding shares stops the
       solver, and a crash is not a catch.
     - medium
     - The patch changes the model that the sweep deck instantiates, so the SL tables hold R
       currents and the checks see wrong values.
     - tests/faults/sl_with_r_model.patch, two [[fault]] entries in signoff/otis.toml.
   * - G1
     - The settling rule accepts a plateau. DFFHQNx2 R at FF -10 degC, CLK = 1, D = 0, IQ = 0 is
       flat from 4 to 10.7 us, is accepted at the 8 us hold, and then rises 1.2% by 16 us; a
       4.1 ms hold lies 1.19% above the accepted value. At the held-out FF point (0 degC) the
       reference of CLK = 1, D = 0, IQ = 1 lies 0.97% below the 4.1 ms hold.
     - medium
     - Fixed by row L1: a hold counts as settled only once no node of the cell moves, and the
       current criteria are 0.1%.
     - tests/reference_ngspice.rs accepted_references_agree_with_long_holds holds both states
       within 0.1% of a 4.1 ms hold; reports/reference_settling.md.
   * - H1
     - DFFLQNx1 at switch level, CLK falling with D = 1. The groups settled in node order, so the
       slave saw clkn and clkb both high for one sweep, the transfer gate fought the slave's
       feedback, and the X it left was held by the latch loop in every state.
     - high
     - The switch-level groups settle in gate order, each after the groups that drive its
       gates, so a clock buffer settles before the latches it feeds.
     - switch_level.rs tests clock_buffers_settle_before_latches and
       every_kit_cell_guessed_in_every_state.
   * - H2
     - The plan names the master of DFFASRHQNx1 under an asserted control as a hidden state.
       Worked through the netlist it is not one. While CLK is low the master is transparent,
       and while CLK is high RESETN low pulls MH high through MM10 and MM11 and SETN low pulls
       MS high through MM47.
     - low
     - No form is solved twice. Every run writes each state after every other state at switch
       level and stops if a driven node depends on the state before, because a hidden state
       would need each form solved and a storage expression could not describe it.
     - switch_level.rs tests no_kit_cell_has_a_hidden_state and hidden_state_is_found; the
       check runs in every solve.
   * - H3
     - A forced state of DFFASRHQNx1 written with one `when`, as free states are. With
       RESETN = 0, SETN = 1, CLK = 0 and D = 1, OpenSTA takes IQ's duty from D and ignores
       clear, so a group under !IQ alone is never selected (review row F2).
     - medium
     - A forced state is written under both !IQ and !IQN with one value, and both decode to it.
       The written-Liberty check requires both groups and one value.
     - states.rs test forced_state_written_under_both_literals; check/written.rs tests
       forced_states_read_under_both_literals, forced_state_with_one_literal_is_a_fault and
       forced_state_with_two_values_is_a_fault.
   * - H4
     - Pin capacitance in every state on the .sp as it stands. SDFHx1 took 71 to 220 s a pin at
       one temperature (the D deck near 26 ns on tiny steps), and the release came to about
       4,900 s of CPU, 41 minutes on the 2-core CI machine, where the plan counted 1 to 3.
     - high
     - One state a switch-level class of edges, the edge back measured where it starts another
       class, and the .sp's 10 uohm resistors written as zero-volt sources. Every written value
       lies within 0.4% of the every-state value, and `otis run --jobs 4` at 5a27c15 took 700 s
       of CPU from empty capacitance caches, sweeps included.
     - capacitance.rs and switch_level.rs class tests; examples/capacitance_classes.rs; the
       comparison in the README's pin capacitance section.
   * - N1
     - CI timing of the six R cells at tt_25 and tt_90 on 2 cores. 40 constraint tables of 7 x 7
       need about 24,000 transients a corner. At a twentieth of ngspice's 1.2 s a transient that
       is 48 CPU-minutes for the two corners, five times the plan's line, on top of the 35
       minutes of wall time that the first-release items take on 2 cores.
     - high, next release
     - A solver transient costs at most a hundredth of ngspice's (about 12 ms), each bisection
       starts from its neighbour's result, CI times the R cells at tt_25 only, timing results are
       cached so that the planted faults' builds reuse them, and the first-release items are cut
       first.
     - Not built yet (plan:next-release:arcs).
   * - N2
     - DHLx1 setup against the closing edge, DFFASRHQNx1 removal, ICGx1 hold. With a long offset
       the latch output has already followed D, and a removal trial never moves QN, so there is
       no clock-to-output delay to compare with. The bisection lands on the metastable cliff, and
       the sign-off's trial at the written value fails at random.
     - high, next release
     - One pass criterion for each constraint kind: delay push-out for flip-flop and clock-gate
       setup and recovery, D-to-Q push-out for latch setup, the output held within 10% of its
       rail for hold and removal, and GCLK high through the CLK-high phase for ICGx1 hold. A
       bracket is found first, reaching into negative offsets, and a point without one is an
       error.
     - Not built yet (plan:next-release:arcs).
   * - N3
     - DFFHQNx2 R CLK to QN from CLK = 0, D = 1, IQ = 0. The leakage solver's state lives on the
       .cdl (net15, clkn, pd1), while the .sp names its nets PM_CELL%N across subcircuits and
       splits the 6-fin QN devices, so the state cannot be handed over, and a Newton start from a
       guess can settle either latch state.
     - high, next release
     - The pre-edge state is settled on the .sp with each extracted net as one node, by the same
       switch-level start and read-back, and each net's voltage is then copied to its sub-nodes.
       A test holds the supply current of the collapsed .sp against the .cdl state.
     - Not built yet (plan:next-release:arcs).
   * - N4
     - A DFFHQNx2 R library whose delays sit 15% from the kit's tables passes the 25% median,
       although the .sp is an RC extraction, for which the specification's bound is 10%. The
       kit's own tables lie 5.3 to 6.2% from ngspice, so 10% is within reach.
     - medium, next release
     - The timing median is held to 10% by `reference_plain_pct = 10` in [limits] of the
       sign-off limits, with the reason. A wider figure may come only from a committed
       measurement, and at most 20%.
     - The limit is in place: signoff/otis.limits.toml (locked), which signoff/otis.toml
       includes, sets `reference_plain_pct = 10` under [limits] with the reason in a comment. The
       delay and slew tables it bounds are not built yet (plan:next-release:arcs).
   * - N5
     - DFFASRHQNx1 RESETN to QN listed as a clear arc, and side states that never switch the
       output (SETN low with RESETN falling, ENA = SE = 0 at a rising CLK, DHLx1's opening edge
       with D equal to IQ). The sense on QN is reversed, and a run with no 50% crossing reaches
       the step limit and drops the arc.
     - medium, next release
     - Timing type, edge and sense are derived from cells.toml, where a clear of IQ is a preset
       on QN. Only side states that switch the output in the table's sense are simulated. Each
       asynchronous arc has a `when` on the other control, and the case with both asserted has
       its own arc.
     - Not built yet (plan:next-release:arcs).
   * - L1
     - The settling rule accepts a plateau of the supply current while a floating node is still
       on its way. DFFASRHQNx1 R at TT 25 degC with CLK, D, RESETN and SETN low was accepted at
       8 us, 0.74% below a 4.1 ms hold, while net58 fell 47 and 80 mV over the two doublings
       before it. R states at FF 0 degC were accepted up to 1.58% low (DFFASRHQNx1
       CLK1_D0_RESETN1_SETN1_IQ1).
     - high
     - A hold also needs every output and internal node to move by at most 10 mV over each of
       the two doublings before it, and the doubling and remainder criteria are 0.1% (at least
       0.2 pA). The hold runs on to 4.1 ms where a node needs it.
     - reference.rs tests plateau_is_not_accepted (the samples of that run), node_move_limit,
       largest_node_move_is_named, stages_run_while_a_node_moves, resolution_floor_of_a_small_current;
       tests/reference_ngspice.rs accepted_references_agree_with_long_holds;
       reports/reference_settling.md on every state of the six R cells at TT 25 degC, FF 0 degC
       and TT -10 and -40 degC.
   * - L2
     - The reference stops with "Transient op failed, timestep too small" at -40 degC, and on
       some states below 0 degC (DFFHQNx2 R CLK0_D0_IQ1 at TT -25 degC). With itl1=1000 the
       operating point still failed on 32 of the 86 R states at TT -40 degC.
     - high
     - The transient starts from 0 V on every node with no operating point (uic), and the write
       sequence sets the state.
     - tests/reference_ngspice.rs accepted_references_agree_with_long_holds (TT -25, -40 and
       -10 degC states); reports/reference_settling.md, where all 86 R states run and read back
       at TT -10 and -40 degC.
   * - L3
     - The reference cache was keyed on the deck but not on the settling constants or the power,
       so a change of the rule reused results made by the old one.
     - medium
     - Each entry records the checksum of the method's text (src/reference/method.rs and the
       read-back of src/deck.rs), and an entry made by another method is made again.
     - reference.rs tests a_changed_settling_constant_runs_again and
       cache_key_changes_with_every_input.
   * - K1
     - With the kit median gate in the run, the planted pA-as-nA fault put every written value
       1000 times high, the run's comparison read the writer's text back and left every cell
       out, and the sign-off's arcs check had no cell to simulate, so the fault went uncaught
       there. The SL-with-R fault puts the SL medians at 99.2 to 99.3% and leaves the six SL
       cells out for the same reason.
     - medium
     - The run compares the solver's values before anything is written, so a fault of the
       writer reaches the written-Liberty check, the kit median gate and the sign-off's arcs.
       A model that misses is left out as designed, and the sign-off then fails the missing
       cell, so the SL-with-R entry names liberty:DFFHQNx2_ASAP7_75t_SL/tt_25/present.
     - The [[fault]] entries pa_as_na, pa_as_na_own, sl_with_r_model and sl_with_r_model_own
       of signoff/otis.toml.
   * - M1
     - A flip-flop with asynchronous set and reset written as a process with two asynchronous
       loads. Yosys gives its $dffsr a set input of resetn & !setn, and after dfflibmap a
       multiplexer and an inverter stay on SETN that only abc could map (Yosys issue "How to
       identify bit-level dffsr?").
     - medium
     - The RTL instances Yosys's own $_DFFSR_PNN_ cell, read with read_verilog -icells, which
       dfflibmap maps to DFFASRHQNx1 with nothing left over. That cell lets reset win where
       both controls are asserted while DFFASRHQNx1 holds IQ = 1 there, and dfflibmap does not
       compare the two, so the mapped design differs from its RTL in that case alone. The
       check compares the cell's states, not the RTL.
     - sta/map.tcl fails on any unmapped Yosys cell; check/report_power.rs test
       hand_worked_state asserts Yosys's choice for every construct.
   * - M2
     - clockgate ties SE of the ICGx1 it places to 0, so report_power could never hold SE high
       and four selectable states of ICGx1 would go uncompared.
     - low
     - sta/map.tcl renames the placed gate and connects its SE to a port of its own, test_se.
     - The report_power check compares 8 ICGx1 states in every library; check/report_power.rs
       test states_that_opensta_selects.
