.. ---------------------------------------------------------------------------
.. design_review.rst    Design review findings and what covers them
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings of the first review
===============================

The plan was reviewed before any design work by reviewers who had no part in it
and read only the requirements and the plan. Each finding below is a failing
case shown on the plan, with its severity, the change made, and the test or run
that covers it. A finding whose part is not built yet names its row of
``signoff/pending`` instead.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - A gate-to-drain graph has no cycle in any of the six cells, so sg13g2_dfrbp_1 keeps only its 4 reset states of 12.
     - high
     - Storage loops are found on a graph of channel-connected groups.
     - ``tests/test_states.py::test_storage_sets_and_counts`` (storage sets and counts of all six cells)
   * - O2
     - Shorting XN13 of sg13g2_dfrbp_1 moves the cell's leakage by under 2%, inside every bound.
     - high
     - The fault removes a series device from the path that sets a state, and the function check fails the cell by name.
     - ``tests/test_states.py::test_dropped_stack_device_fails_by_name``; fault ``stack_device_dropped`` of ``signoff/seq_sample.toml``
   * - O3
     - The cell-figure finding fired on correct figures, because the netlist runs 1 to 2% below the library at 125 °C.
     - medium
     - The shipped figure is judged against the shipped per-state values at equal weight.
     - ``tests/test_findings.py`` (cell figure at 1% and 1.01%, filled states)
   * - O4
     - The mislabel rule missed ``!GATE&SCE&!GCLK`` of sg13g2_slgcp_1, which fits a missed state.
     - medium
     - Every reachable state is tested after dividing out the cell's median ratio.
     - ``tests/test_findings.py::test_kit_slgcp_mislabel`` (flagged, the other five not)
   * - O5
     - ``[[rebuilt]]`` could not compare a two-cell sample with the six-cell library.
     - medium
     - The sample is its own pair of files, ``liberty/sample/`` and ``build/liberty/sample/``.
     - ``signoff/seq_sample.toml`` (``[[rebuilt]]``), run in CI
   * - L1
     - With Newton, gmin and source stepping failing, ngspice fell back to a transient operating point and reported success with a current ten times too high.
     - high
     - A marker precedes every analysis, and a ``Transient op`` note after it makes the point an error.
     - ``tests/test_session.py::test_transient_op_fallback_is_an_error``
   * - L2
     - One failed state would drop its groups from the median, and the gate would pass on the rest.
     - high
     - Each gate has a fixed population, a member without a number fails it by name, and errors are never cached.
     - ``tests/test_audit.py`` (groups without a number), ``tests/test_session.py::test_transient_op_fallback_is_an_error`` (no cache entry)
   * - L3
     - The faults damaged ``build/`` while the command judged the committed library.
     - high
     - The sample configuration judges the library written in CI, and the faults are planted there.
     - ``signoff/seq_sample.toml`` faults ``swapped_stored_q`` and ``nw_written_as_pw``
   * - L4
     - With XN13 shorted, reset no longer clears a stored 1, which the plan counted as an incomplete cell rather than a catch.
     - high
     - The function check names the state that was not set or did not hold and fails the cell.
     - ``tests/test_states.py::test_function_check_names_a_state_that_did_not_hold``
   * - L5
     - A block at -55 °C would use the fit 14 K below its lowest point without a flag.
     - medium
     - Both sides of -40 to 125 °C are flagged, and -55 °C is a direct run.
     - -55, 140 and 150 °C are measured in every session (``tests/test_session.py::test_every_state_holds_at_every_temperature``); the fit flags them (``tests/test_fit.py::test_extrapolated_flag_at_the_ends``, ``test_at_table_flags_only_outside_the_range``); and so does the solver (``tests/test_thermal.py::test_flags_outside_the_range``)
   * - B1
     - Timing of one flip-flop took about 25 minutes of one core.
     - high
     - Side states ranked at one grid point, one session per table, searches of a fixed count.
     - delay and slew tables of sg13g2_dfrbp_1: 554 transients, 118.6 s of ngspice CPU in CI (``cutoff-leakage-audit run --sample``, two workers, 2026-12-20) and 189.9 s from an empty cache (``cutoff-leakage-audit --cells sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfbbp_1 --corners slow_1p08V_125C --jobs 4 timing``, 2026-12-20); constraints: the cost row of the datasheet's section 4 and ``cla:cost:sample_constraints``
   * - B2
     - The faults were left out of the sign-off budget.
     - high
     - Faults are planted on the sample cells and have their own budget row.
     - CI prints the time of every stage, sign-off with its faults included
   * - B3
     - CI did not fit in 60 minutes on 2 cores.
     - high
     - A summed budget of 45 minutes with the reductions of B1, B2 and B4.
     - CI prints its total time
   * - B4
     - 792 states at 1.87 s on one thread broke the per-state budget.
     - medium
     - The clock-in transient uses a 100 ps maximum step.
     - 455.1 s of ngspice CPU for 792 states over 17 temperatures, 0.57 s a state (``cutoff-leakage-audit run --sample`` in CI, two workers, 2026-12-20)
   * - B5
     - The CI sample could not satisfy ``[[rebuilt]]``, and the faults touched nothing the command read.
     - high
     - As O5 and L3.
     - as O5 and L3

2. Cases from the second review
===============================

A second reading of the plan raised the cases below. Each held for the plan as
written. Where the part is not built yet, its rule is stated in the pending row
of that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - In sg13g2_slgcp_1 a setup trial in which GATE falls just before CLK rises stores the right value and expects no GCLK edge, so a runt GCLK pulse passes the criterion.
     - high
     - Every setup and hold trial of the clock gate also requires GCLK to stay near VSS when disabled and to give one full-swing, full-width pulse when enabled.
     - pending: ``cla:timing:clock_gate_glitch``
   * - R2
     - The parking rule can name a transparent latch vector (GATE=1 in sg13g2_dlhq_1), under which a stored 1 is lost.
     - medium
     - A vector is a contents-keeping parking state only if both stored output values are static states under it; for the clock gate this applies to the latch value.
     - ``tests/test_findings.py`` (parking picks, the hand calculation on sg13g2_dlhq_1)
   * - R3
     - The counter's timed path is mostly kit gates, so a 15% table error there fails a perfect flip-flop and a 30% flip-flop error can pass.
     - medium
     - The 10% path gate is applied to paths made only of written cells, simulated from the same netlists; the counter stays for mapping and power.
     - ``tests/test_paths.py::test_arrival_9_9_and_10_1_percent_off``, ``test_arrival_missing_from_either_side_fails``; the paths stage of CI (``cutoff-leakage-audit paths`` on the committed library)
   * - R4
     - The fit's form chosen by the held-out error is then gated on the same points, so an error at a truly unseen temperature can pass.
     - medium
     - The form is chosen by leave-one-out error within the fit list and frozen before any held-out record is read.
     - ``tests/test_fit.py::test_held_out_records_cannot_choose_the_form``, ``test_fit_refuses_a_held_out_temperature``
   * - R5
     - Constraint tables have no check between their grid points, so an optimistic hold time between two data slews can ship.
     - medium
     - Each constraint table is compared with direct bisections at unseen slew pairs, off the grid in both axes, to 5% or 2 ps, and gains points where it misses.
     - the constraint interpolation gate of ``cutoff-leakage-audit constraints`` in CI; ``tests/test_constraint.py::test_gate_points_of_two_indices``, ``test_gate_points_of_one_index``; ``tests/test_pending.py`` (the gate may never be pending)

3. Faults found while building
==============================

The runs of all six cells at all six corners showed the faults below. Each was
fixed at its cause, and the plan was changed to match.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W2
     - The pending key of a left-out arc or check named cell, pins and type but no corner. With the recovery of SET_B left out at fast_1p65V_m40C alone, a run that writes that check at slow_1p08V_125C would call the row stale and ask for its removal, and a miss at a second corner would share the first one's row.
     - medium
     - The key names the corner after the cell (``cla:left_out:CELL/CORNER/PIN/TYPE/RELATED``), and a row is stale only where its cell and corner were characterised in the run.
     - ``tests/test_pipeline.py::test_key_of_a_left_out_part``, ``test_row_of_a_corner_this_run_did_not_characterise_stands``
   * - W3
     - A table that still missed after the gate's last round failed with the band its confirmed points fell outside ("the cell is outside the table's 1.94 ps +- 2.00 ps"), so its left-out row could not give the measured error the requirements ask for.
     - medium
     - Those points are searched once more at the end, and the text gives table, direct value, error and limit (4.55 ps direct against 1.94 ps, 2.61 ps apart against 2.00 ps); a point that the search finds within its bound stands.
     - ``tests/test_gating.py::test_miss_after_the_last_round_names_its_measured_error`` (against a hand calculation), ``test_table_that_still_misses_after_the_last_round_fails_by_name``
   * - P1
     - At fast_1p32V_m40C, sg13g2_dlhq_1 D=0 GATE=0 Q=0 came out with the latch flipped at 125 °C only. Nodesets on nodes between off devices kept their 27 °C transient values and pulled Newton into the other state.
     - high
     - Nodesets only on the storage nodes, the outputs and the nodes driven in every state. The operating point then gives 55.74 nA, equal to a 10 µs hold at 125 °C.
     - the held check on every point of ``cutoff-leakage-audit measure``, run in CI at all corners
   * - P2
     - ngspice's stderr notes ("Starting dynamic gmin stepping") landed inside printed values because stdout was block-buffered, and points of four sessions lost a print.
     - high
     - ngspice runs with line-buffered stdout (``stdbuf -oL``).
     - ``tests/test_session.py`` (missing print, error line, session cut short); the CI measurement of all corners
   * - P3
     - The kit median gate failed at every corner on sg13g2_sdfbbp_1's unreachable group (Q high with reset asserted), which can have no number.
     - medium
     - The population is every group that matches a reachable state, fixed by the switch-level states before any run.
     - ``tests/test_audit.py::test_unreachable_group_leaves_the_population``, ``test_group_without_number_fails_by_name``
   * - P4
     - The mislabel rule flagged a sg13g2_sdfbbp_1 group whose own state fits within 0.03%, because a stranger fit within 0.01%.
     - medium
     - A group is flagged only if none of its own states fits within 3%.
     - ``tests/test_findings.py::test_mislabel_needs_the_own_state_to_miss``
   * - P5
     - Capacitance sessions of one cell run in parallel shared one run folder, and one pin's result was parsed from another pin's log and cached (dfrbp_1 CLK read 3.775 fF instead of 3.549 fF).
     - high
     - Every session has its own run folder named by cell, corner and pin; the wrong cache entries were removed.
     - ``tests/test_capacitance.py::test_parallel_pins_keep_their_own_runs``
   * - P6
     - The cache key was the deck text alone, so a stack table parsed by a changed parser was served in its old record format from the same deck.
     - medium
     - The key names the record format beside the deck text.
     - ``tests/test_session.py::test_cache_names_the_record_format``
   * - P7
     - At slow_1p08V_125C the shipped values of 62 of the 66 groups lie above the fit's range, because the netlist runs about 1% below the library at 125 °C. A median over the four groups that have an apparent temperature gave 124.3 °C, a number that speaks for 4 groups of 66.
     - medium
     - A group without a solution ranks beyond every number on its side, so the median itself reads "above the fit's range" where most groups have none.
     - ``tests/test_fit.py::test_median_apparent_temperature_beyond_the_range_is_not_a_number``, ``test_rank_quantile_takes_a_rank_beside_an_infinite_one``
   * - P8
     - Switch-level evaluation of a clock edge of sg13g2_dfrbp_1 from a stored 1 with D low gave a fight on every node: the slave's clocked keeper lets go one iteration after its transmission gate opens, and the union through the rails spread the crowbar to the whole cell.
     - high
     - Launches use a propagation in which rails and inputs drive but do not conduct, and a contested node keeps its value until one side lets go; the state reached must be a static state.
     - ``tests/test_timing.py::test_clock_edge_launches_the_stored_value``, ``test_side_state_counts``
   * - P9
     - With only the measured output loaded, CLK to Q rise of sg13g2_dfrbp_1 came out 749.9 ps at 18.6 ps and 108 fF, where the sign-off command's run gave 734.5 ps; loading Q_N alike gives 733.0 ps.
     - medium
     - Every output is loaded alike, and every transient measures all outputs that switch.
     - ``tests/test_timing.py::test_one_run_agrees_with_a_hand_deck``; the command's arcs check in CI
   * - P10
     - RESET_B to Q of sg13g2_dfrbp_1, ranked at one grid point, took a side state that gives 728.9 ps at slew 1.263 ns and 1 fF, where CLK high with D low gives 807 ps, and the command failed the arc.
     - high
     - Side states are ranked at nine points and kept within 3% of the slowest; the delay table holds the slowest at every point, and every cell centre is checked against all side states.
     - ``tests/test_timing.py::test_slowest_side_state_in_both_orders``; the centre checks of ``cutoff-leakage-audit timing``; the command's arcs check in CI

4. Review of the changes
========================

The changes above, and the measurement of pin capacitance, the stack table and
the six-cell library, were reviewed in one round by a reviewer who read only the
requirements and the plan with its changes and ran small ngspice cases. Each
finding below is the case shown, with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A fall-back note from one state's ``reset`` and clock-in transient landed after the previous state's last marker, so a good point of the previous state would be voided and the state at fault would keep its numbers.
     - medium
     - Each state's marker now comes before its ``alterparam`` and ``reset`` lines, and an error line before the first marker voids the whole session.
     - ``tests/test_session.py::test_note_in_set_up_belongs_to_its_own_state``, ``test_error_before_the_first_state_voids_every_point``
   * - S2
     - The rule of P4 no longer caught two values swapped between the Q=0 and Q=1 groups of one vector 2.46% apart (sg13g2_dfrbpq_2, CLK=0 D=0 RESET_B=1, slow_1p08V_125C), because each own state fits within 3%.
     - medium
     - The own states must lie at least three times further than the stranger and at least 1.5% away. The floor lies above the widest residual (1.13%) of the groups of three cells without findings, over all corners.
     - ``tests/test_findings.py::test_mislabel_finds_two_swapped_values``, ``test_mislabel_floor_on_the_own_state``
   * - S3
     - The mean over all vectors understated the load of D in operation by about 20%: sg13g2_dfrbp_1 D is 1.63 fF out of reset and 0.99 fF in reset, where the NAND node Db does not switch; sg13g2_sdfbbp_1 D likewise with scan selected.
     - medium
     - Capacitance is averaged over functional vectors only (asynchronous pins inactive, scan enable low, and high for the scan data pin). The command swings pins with the other inputs low, so capacitance is declared as differing in both sign-off configurations, and the project's read-back check of every written capacitance stands in. The declaration was withdrawn later, because the command compares each pin over its side states (N1).
     - ``tests/test_capacitance.py::test_functional_vectors``, ``test_small_signal_agrees_on_dfrbp_d``; the read-back check in CI
   * - S4
     - In sg13g2_dfrbp_1 at mos_ss and -40 °C, XN5 of the XN5/XN6 stack carries 2.9 aA while XN6 carries 530 aA, so the end device's channel current gives a stack factor of 538 where the current leaving the stack gives 2.3.
     - medium
     - Where the two end devices differ by more than 1.25 times the table gives no factor and says why. The stack table runs at the corner's own temperature, where the widest spread over the 229 stacks of the six cells is 1.12. A terminal-current probe is not built.
     - ``tests/test_stack.py::test_cold_stack_with_disagreeing_ends_gives_no_factor``
   * - S5
     - A session of sg13g2_sdfbbp_1 slowed as plots accumulated over 80 states and 17 temperatures (190 s of CPU without ``destroy all``).
     - medium
     - Already handled: the session destroys its plots after every state. CI measured 792 states in 455.1 s of ngspice CPU, 0.57 s a state (``cutoff-leakage-audit run --sample``, two workers, 2026-12-20).
     - the CPU line printed by ``cutoff-leakage-audit measure`` in CI
   * - S6
     - CI measured all six cells afresh but held only the two-cell sample against the measurements, so a wrong value in the committed library of another cell would pass.
     - medium
     - ``cutoff-leakage-audit run`` reads the committed six-cell library and the committed sample back against the fresh measurements of leakage and capacitance, and fails on any difference.
     - the audit stage of CI

5. Review of the plan changes after the first build
===================================================

The plan was changed after the first build (the fit's form chosen by
leave-one-out, pin probabilities and the critical thermal resistance in the
solver, the constraint search, the clock gate's glitch criterion, the paths of
written cells and the budgets). One reviewer who had no part in it read the
requirements and the changed plan and ran small ngspice sweeps of
sg13g2_dfrbp_1. Each case below held for the plan as it then stood. Where the
part is not built yet, its pending row carries the rule.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - For the reset state of sg13g2_dfrbp_1 at mos_ss and 1.08 V, the floor-plus-exponential form misses the direct run at 10 °C by 5.7% (2.0 pW) and the cubic misses at 40 °C by 8%, because the floor is not yet flat at -40 °C. Over all 792 states the cubic misses on 169.
     - high
     - A natural cubic spline of ln P through the fit points is a candidate form; leave-one-out runs over the six interior fit points only.
     - ``tests/test_fit.py::test_reset_state_picks_the_spline_and_meets_the_gate``; the unseen-temperature gate over all 792 states in CI
   * - C2
     - Eight halvings of a window spanning the kit's setup table of sg13g2_dfrbp_1 (0.78 ns) leave about 3 ps, and of its clock pulse width (4 ns) 16 ps, above the 2 ps that the interpolation gate allows near a zero crossing.
     - high
     - A search ends at a 0.5 ps interval with a step count as its limit, from a window placed by the neighbouring result and confirmed at both ends.
     - ``tests/test_constraint.py::test_search_converges_just_above_the_threshold``, ``test_unreachable_threshold_is_a_bracket_error``, ``test_halving_limit_is_an_error``
   * - C3
     - Independent probabilities on the inputs and the stored value of sg13g2_slgcp_1 put a quarter of the weight on combinations that are not states (sg13g2_dlhq_1 a quarter, sg13g2_dllrq_1 three eighths), so Pleak comes out low and the critical thermal resistance high.
     - medium
     - Probabilities apply to input pins; the stored value has its own only where the cell holds and follows the function elsewhere; every cell's weights must sum to 1.
     - ``tests/test_thermal.py::test_pin_probabilities_put_no_weight_off_the_states``, ``test_weights_sum_to_one_under_every_weighting``, ``test_pin_weights_by_hand_on_the_latch``
   * - C4
     - An apparent-temperature rule in kelvin fires by β, not by temperature: the same few-percent level offset of one sg13g2_dfrbp_1 group is 3.1 K at fast_1p32V_m40C and 0.25 K at slow_1p08V_125C, and a shipped value below the fit's range has no root.
     - medium
     - The finding is judged on the level offset against the spread of the corner's ratios; the apparent temperature is printed beside it, and a value outside the range is reported as having no solution.
     - ``tests/test_fit.py::test_level_flag_at_two_percent``, ``test_level_flag_against_three_half_ranges``, ``test_apparent_temperature_by_hand_on_two_groups``, ``test_shipped_value_outside_the_range_has_no_apparent_temperature``
   * - C5
     - With P0·exp(β(T − Ta)), β = 0.06 per kelvin and P0 = 1 W, a block built with θ·P0 = 16.6 K runs away in a correct solver, because 16.7 K is θ·Pleak at the operating point; and 5 W of exponential leakage gives 1.066 K, not 1 K.
     - medium
     - The tests are stated in block inputs: θc = 1/(e·β·P0) = 6.13 K/W, stable at 0.9999·θc with 16.43 K and a margin of 0.986, runaway at 1.0001·θc, and a constant 5 W at 0.2 K/W.
     - ``tests/test_thermal.py::test_critical_theta_of_the_exponential``, ``test_just_below_critical_is_stable_at_the_reference_limit``, ``test_just_above_critical_runs_away``, ``test_constant_five_watts_at_a_fifth_of_a_kelvin_per_watt``
   * - C6
     - A 10% bound on required times hides a setup value off by a factor of 2 behind the clock period.
     - medium
     - The path gate compares data arrival times only; constraints have their own gate between grid points.
     - ``tests/test_paths.py::test_arrivals_are_read_per_capture_and_edge`` (the data arrival line, not the required time); the paths stage of CI

6. Repairs after a run on a clean clone
=======================================

The landed project was run on a clean clone as a new user would run it. The
cases below were found and repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - Both sign-off configurations declared pin capacitance as differing, with the reason that the command swings a pin with the other inputs low. The installed command compares each pin over several side states instead, so the declaration hid a comparison that passes.
     - medium
     - The declaration is removed, and the command judges capacitance in both configurations. The small-signal measurement stays as the second method.
     - ``signoff run`` on both configurations in CI
   * - N2
     - A cache record cut to its first 300 bytes ended ``measure`` in a traceback raised in a worker.
     - medium
     - A record that is cut short, not JSON, of another record format, from another deck or lacking a field is treated as absent: one line names the file, and the session runs again and rewrites it.
     - ``tests/test_session.py::test_damaged_record_is_simulated_again`` (four damages), ``test_sound_record_is_read_from_the_cache``
   * - N3
     - ``--jobs -3`` ran without a word.
     - low
     - The parser refuses a count below 1.
     - ``tests/test_cli.py::test_worker_count_below_one_is_refused``
   * - N4
     - ``--cells`` refused the kit's ten further sequential cells, which the method handles.
     - low
     - Any cell of the kit's Liberty with an ``ff``, ``latch`` or ``statetable`` group is taken; a cell without one, or one the kit does not hold, is refused with the reason.
     - ``tests/test_cli.py::test_other_sequential_cells_are_taken``, ``test_cell_without_storage_or_unknown_is_refused``

7. Review of the delay-table method
===================================

The method of the delay and slew tables was changed after the first build (side
states from the switch-level states, every output loaded alike, the held state
set by ``.ic``, ranking at nine points with the slowest taken at every point,
and every cell centre run in every side state). One reviewer who had no part in
it read the requirements, the plan and the change, and ran about 90 transients
of sg13g2_dfrbp_1 at mos_ss, 1.08 V and 125 °C. The findings and their fixes are
given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With L of XP16 doubled, CLK to Q rise at 18.6 ps and 300 fF reaches only 72.5% of VDD by the fixed stop time, so the slew measure fails and the doubled-length fault would fail its build instead of being caught.
     - high
     - A run whose output has not crossed by its stop time is run again with the window doubled, at most twice, before it is an error.
     - fault ``length_doubled`` of ``signoff/seq_sample.toml`` (caught by the command's arcs check: 1212 ps against 750.4 ps)
   * - D2
     - Internal energy taken from these transients at 18.6 ps and 300 fF would stop before the supply current settles: 334.3 fC delivered against 344.0 fC, about half the internal energy.
     - medium
     - The load's share is taken off as its capacitance times VDD times the rise actually reached by the stop time, so charge still on its way is not counted twice, and one point at 18.6 ps and 300 fF is compared with a run four times as long.
     - the second method of ``cutoff-leakage-audit power`` (CLK to Q rise_power at 18.6 ps and 300 fF)
   * - D3
     - The slew table followed the delay-slowest side state, so RESET_B to Q_N at 1 fF wrote 39.2 ps where another side state gives 58.0 ps.
     - low
     - The slew table holds the largest slew over the kept side states at every point. Between points the slew of any side state is accepted, as by the command, because a check against the largest made the kink where it passes between side states cost two rounds of rows (902 against 554 transients for sg13g2_dfrbp_1).
     - the command's arcs check in CI
   * - D4
     - The fault's rebuild of every table of sg13g2_dfrbp_1 on one worker takes 198 s and more once constraints are added, over the faults' share of the budget.
     - medium
     - ``timing --related CLK`` characterises only the CLK arcs of the damaged copy and keeps the others from the clean build: 231 transients, 75 s on one core (``sh tests/faults/double_length.sh`` in a copy of the project and its build, 2026-12-20).
     - fault ``length_doubled``
   * - D5
     - A side state that the nine-point ranking drops but that is slowest at a cell centre can never be fixed by adding index points, so the arc would be dropped (not shown on sg13g2_dfrbp_1, where all four reset states are kept).
     - medium
     - A side state that is slowest or has the largest slew at a checked centre joins the kept set and is run over the whole grid.
     - the centre checks of ``cutoff-leakage-audit timing``

8. Review of the constraint and internal power method
=====================================================

The method of the constraint, pulse-width and internal power tables was reviewed
by one reviewer who had no part in it and read only the requirements, the plan
and a change note. The findings and what was done are given below; E11 to E13
were found later, while building, by the command and by scans of one trial.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Both Q and Q_N carried the whole energy of one clock event, and OpenSTA adds the internal power of every output pin, so the event would be counted twice.
     - high
     - Each event's energy is shared equally by the outputs it moves. The command's energy check adds both outputs of the event and agrees (same run: CLK to Q and Q_N of sg13g2_dfrbp_1, 20.19 fJ each, 40.63 fJ in its own run).
     - the command's energy check on the sample; ``tests/test_power.py::test_share_is_the_mean_per_output_less_leakage``
   * - E2
     - The 10% push-out criterion is stricter than a stored-value one, so a value might still work 30% short of it and the command's test would fail.
     - high
     - Kept, because it is the specification's criterion. The command's test shows each kind disturbed 30% short (``signoff run signoff/seq_library.toml -v``, 2026-12-20: setup of D rising on sg13g2_dfrbp_1 at 18.6 and 516.4 ps, 410.0 ps in the table, works at 430.5 ps, disturbed at 287.0 ps).
     - the command's constraint check in CI
   * - E3
     - Only the three diagonal cell centres were gated, so six of nine cells, and the off-diagonal cells a refinement makes, were never checked.
     - high
     - Every cell centre is gated. In the first cell, where the tables bend most, a direct search to 0.5 ps gives the error; elsewhere a run at each end of the 5% or 2 ps bound confirms it, and an end that does not hold is a miss.
     - ``tests/test_constraint.py::test_gate_points_of_two_indices``
   * - E4
     - The axes were taken as constrained and related slew without reading the template, so a transposed table would pass its own gate.
     - high
     - The template's ``variable_1`` and ``variable_2`` must be ``constrained_pin_transition`` and ``related_pin_transition`` (a pulse width: the first alone), or the cell is refused.
     - ``tests/test_constraint.py::test_template_bound_otherwise_is_refused``
   * - E5
     - The power tables had no check between their points.
     - medium
     - The power tables use the delay table's own index, and at every cell centre that the delay check ran the energy, the mean over the kept side states, is held against the table within 5% or 0.1 fJ. The figure is reported. Taking the energy of the slowest side state instead made it jump where the slowest changes (3.16 fJ against a 1.30 fJ bound on RESET_B to Q_N).
     - the internal power report of every run
   * - E6
     - The command adds rise and fall energy, so a swapped edge is not seen.
     - medium
     - The second method compares rise_power at one point with a run of a rising output and prints the fall_power beside it. At that point of sg13g2_dfrbp_1 the two differ by only 1.2%, so a swap there would not show; the output groups' edge mapping has its own test.
     - ``tests/test_power.py::test_output_edges_keep_their_sense``
   * - E7
     - Outputs that must not move pass a glitch of up to half of VDD, and storage nodes are not read.
     - medium
     - Kept at 50% of VDD on the outputs, because the command judges the stored value at its outputs too and a stricter glitch limit makes the removal value larger than a stored-value test can disturb 30% short. The side-state rule for each kind is tested.
     - ``tests/test_constraint.py::test_setup_of_rising_d``, ``test_hold_of_falling_d``, ``test_removal_keeps_q_low``, ``test_reset_pulse_width``
   * - E8
     - An aborted transient or a garbled answer near the boundary might read as a failed trial.
     - medium
     - Every answer line is read: a simulator error, an unexpected echo or a missing value is an error that fails the table by name; only the two lines of a crossing measure that found no crossing count as a failed trial.
     - ``tests/test_constraint.py::test_error_line_is_returned``, ``test_missing_measure_is_an_error``
   * - E9
     - The cost per transient was measured on short runs only, and the input-pin power runs had no budget.
     - medium
     - The cost is measured on a run from an empty cache and printed in every report; the datasheet gives it with its run.
     - the constraint and power reports of CI
   * - E10
     - The energy unit was assumed, and the leakage taken off included the input sources.
     - low
     - The unit is the header's capacitance unit times its voltage unit squared, and the leakage taken off is the VDD supply's alone.
     - ``tests/test_power.py::test_energy_unit_of_the_header``
   * - E11
     - Found while building: the command's run of the RESET_B pulse width of sg13g2_sdfbbp_1 at 18.6 ps (side state CLK=0 D=0 SCD=0 SCE=1 SET_B=1 Q=1) still failed at 219.5 ps, where the table gave 206.3 ps. The trial read the stored value 0.1 ns after the pulse ended, when Q_N had reached 65% of VDD on its way back; the cell settles wrong below about 226 ps.
     - high
     - The stored value is read a clock-to-output time (1.1 times the reference delay) after the last edge as well as after the launching one.
     - the command's constraint check on the committed library
   * - E12
     - Found while building: ranked at the second point of the index, side states of the clock pulse widths that are larger at 18.6 ps were dropped, so a table could lie below a side state at a grid point.
     - high
     - Every dropped side state must pass at the table's value at every grid point, and at its upper bound at every gated centre; one that fails joins the grid and the table is gated again.
     - ``cutoff-leakage-audit constraints`` (four side states of each clock pulse of sg13g2_sdfbbp_1 joined); ``tests/test_constraint.py::test_ranking_keeps_those_near_the_largest``
   * - E13
     - Found while building: a maximum step of 1% of the longest ramp (38 ps at 2.27 ns) gave 3 ps of noise in the pushed-out delay, whose slope against the edge's time is near 0.3 there, so the recovery of SET_B on sg13g2_sdfbbp_1 moved by 10 to 20 ps and missed its gate after four rounds.
     - medium
     - The maximum step is 10 ps in every trial and reference (1.75 times the CPU of the largest-slew trials).
     - the constraint interpolation gate of the committed library

9. Repairs after the review of the timing code
==============================================

After the constraints landed, the timing code was read against the datasheet
and a mutation draw was run on the tests (14 mutants, 9 killed, 2
equivalent). The checks whose code or bound differed from the datasheet, and
the repairs, are given below. M1 is finding F3 of the review of the plan for
the latch, clock-gate and path work, and M8 is that review's closing point on
left-out parts. M13 was found while repairing M1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A centre of a constraint table was confirmed at its side state's own interpolation plus and minus max(8 ps, the bound), so every centre below 160 ps was held to 8 ps, not to 5% or 2 ps (the committed hold of D on sg13g2_dfrbp_1 holds −12 to 72 ps, whose bound is 2 to 3.6 ps). Each side state also had to fail at its own lower end, so a lower side state that passes below the table gave a false miss.
     - high
     - A centre is confirmed on the written table's interpolation v with its bound b (5% of v or 2 ps), with no floor. Every kept side state must hold at v + b, and at least one must fail at v − b. Axis probes are judged in the same way. The constraints of the three flip-flops were characterised again; the figures and their run are in the datasheet's section 12.
     - ``tests/test_gating.py::test_centre_is_confirmed_on_the_table_within_its_bound`` (30 ps at 28 and 32 ps, 100 ps at 95 and 105 ps, 40 and 41 ps at the change of bound), ``test_confirmation_is_centred_on_the_written_table_not_the_side_state``, ``test_two_side_states_five_ps_apart_confirm_in_both_orders``, ``test_bound_that_does_not_hold_is_a_miss``, ``test_bend_just_inside_the_bound_adds_no_point``; the constraint interpolation gate of ``cutoff-leakage-audit constraints``
   * - M2
     - A confirmed centre whose table value moved by more than 0.1 ps after a side state joined through the cover step was deleted from the gate, and nothing gated it again, so those cells went unchecked with no message.
     - high
     - After each round every centre whose confirmed value moved, and every searched centre whose kept side states changed, is gated again in the next round. A centre still stale or ungated after the last round fails its table by name.
     - ``tests/test_gating.py::test_joined_side_state_that_moves_a_confirmed_centre_is_gated_again``, ``test_centre_that_moved_after_its_gate_fails_by_name``, ``test_centre_never_gated_fails_by_name``, ``test_centre_moved_by_under_a_tenth_of_a_picosecond_stands``
   * - M3
     - ``pipeline.run`` copied the libraries and the summary into ``liberty/`` and ``reports/`` before it raised on the failures it had collected, so a run that failed a gate published.
     - high
     - Only a run with no failure publishes.
     - ``tests/test_pipeline.py::test_run_with_a_failing_gate_publishes_nothing``, ``test_run_without_failure_publishes``
   * - M4
     - The second method compared the first kept side state's energy with its long run and held the written value against it only where one side state is kept, so the written mean of sg13g2_sdfbbp_1 at 18.6 ps and 300 fF (0.01194109 pJ) was never compared; the report's 0.011942 was the first side state's figure. At its point the rise_power and fall_power of sg13g2_dfrbp_1 lie within 1.2%, so a swapped edge could not show.
     - medium
     - The point is the grid point of a clock arc where the written rise_power and fall_power differ most. Every kept side state of the rising output is run there four times as long, and the written rise_power must lie within 5% of the mean of their shares; the fall_power's error against the same mean is reported beside it. sg13g2_dfrbp_1: CLK to Q at 2.5074 ns and 108 fF, edges 5.7% apart, rise_power 0.16% and fall_power 5.87% from the long run (``cutoff-leakage-audit --cells sg13g2_dfrbp_1 --corners slow_1p08V_125C --jobs 2 power``, 2026-12-20). The edges differ by 4.8% at most on sg13g2_dfrbpq_2, so a swap could pass there.
     - ``tests/test_power.py::test_second_method_compares_the_mean_over_unequal_side_states``, ``test_second_method_catches_a_swapped_edge``, ``test_second_method_at_its_limit_and_just_past``, ``test_second_point_is_where_rise_and_fall_differ_most``
   * - M5
     - The worst centre of a delay or slew table was the one with the largest error, while constraints and power picked by error over limit, so the datasheet gave 17.2 ps of 32.2 ps for sg13g2_dfrbp_1 where RESET_B to Q_N rise reaches 16.6 ps of 21.2 ps.
     - low
     - Every picker of a worst centre of a delay, slew or energy table, and of a cell's energy centres, takes the largest error over its limit, and a checked point that is not a cell centre (an axis probe) never counts.
     - ``tests/test_timing.py::test_worst_centre_is_the_largest_share_of_its_limit``, ``test_worst_energy_centre_is_the_largest_share_of_its_limit``; ``tests/test_power.py::test_worst_energy_centre_of_a_cell_by_share_of_its_limit``
   * - M6
     - Several checks had no case at their limit or just past it, and no garbled or missing input: the delay centre check and its slew rule, the delay refinement, the constraint gate's windows, probes, regate and cover, the energy centre check, the second method's 5%, the removal criterion at 50% of VDD, and the read-back failure message.
     - medium
     - A case at each limit and one just past it, and a missing or garbled input that must fail, for each; the delay and constraint refinements run on a closed-form cell in place of ngspice, so the real ranking, cover, gate and refinement code is exercised.
     - ``tests/test_timing.py::test_delay_centre_at_its_limit_and_just_past``, ``test_centre_just_past_its_bound_gains_a_point_on_its_axis``, ``test_energy_centre_at_its_limit_and_just_past``; ``tests/test_gating.py`` (windows, verdicts, probes, cover, end of the gate); ``tests/test_power.py::test_second_method_at_its_limit_and_just_past``; ``tests/test_constraint.py::test_output_that_must_stay`` (50% of VDD and just past); ``tests/test_liberty.py::test_read_back_failure_lists_every_problem``
   * - M7
     - Three mutants survived the tests: the read-back failure message of ``check.py`` (``+`` to ``-``), ``Envelope.worst`` counting points that are not centres (``and`` to ``or``), and the report's state row printing "none" for a state that when strings match (``or "none"`` to ``and "none"``).
     - medium
     - A test for each, shown to fail on the mutant applied to a copy of the sources.
     - ``tests/test_liberty.py::test_read_back_failure_lists_every_problem``; ``tests/test_timing.py::test_worst_centre_is_the_largest_share_of_its_limit``; ``tests/test_findings.py::test_state_rows_name_their_when_strings``
   * - M8
     - Any arc or check left out of the written library failed CI, listed or not, while the rule is that a part whose model misses is left out and stands in ``signoff/pending`` by name with its measured error.
     - high
     - Each left-out part has a key ``cla:left_out:CELL/PIN/TIMING_TYPE/RELATED_PIN`` (and its ``when``). A left-out part listed under its key does not fail the run; one not listed does, and so does a row naming a part of a cell that the run characterised and wrote. The aggregate gates (leakage kit median, the fit's unseen temperatures, the reference median, timed paths) still fail whenever they miss.
     - ``tests/test_pipeline.py::test_listed_left_out_part_does_not_fail``, ``test_unlisted_left_out_part_fails_by_name``, ``test_run_with_a_listed_left_out_part_passes``, ``test_run_with_an_unlisted_left_out_part_fails``, ``test_row_of_a_part_this_run_wrote_fails``, ``test_missing_or_garbled_pending_list_fails``
   * - M9
     - θc and the tangent of die_registers_ff lie at 178 and 209 °C, where the fit's extension overstates leakage by 6.7% and 15.6%.
     - medium
     - The fit report gives the worst error of the extension per corner at -55, 140 and 150 °C, not gated, and a state without a number there fails it. A block whose operating point or tangent on the fit lies above 125 °C is measured directly every 10 K from 130 °C to 50 K past its tangent at θc on the fit (and past the operating point where that lies above 125 °C), and θc is solved again on those runs; both θc figures are reported with their difference, and a point that fails fails the block's direct figures by name. A tangent at the block's own θ past the list has no direct figure and is reported as the fit's extrapolated value. die_registers_ff: 36.41 K/W on the fit, 37.27 K/W on direct runs from 130 to 230 °C (fast_1p65V_m40C). regfile_1k, equal weighting: 6.087e4 K/W on the fit, 6.438e4 K/W on direct runs from 130 to 290 °C (slow_1p08V_125C), its tangent at θ of 389 °C extrapolated. Both from ``cutoff-leakage-audit --jobs 2 thermal`` on 2026-12-20.
     - ``tests/test_fit.py::test_worst_extrapolated_in_both_orders``, ``test_state_without_a_number_at_140_fails_the_pick``; ``tests/test_thermal.py::test_direct_theta_c_of_the_exponential``, ``test_direct_list_short_of_fifty_kelvin_is_refused``, ``test_list_to_exactly_fifty_past_the_theta_c_tangent_is_accepted``, ``test_own_tangent_past_the_list_is_reported_as_extrapolated``, ``test_missing_or_garbled_direct_record_fails``, ``test_direct_path_by_hand``; the direct table of ``cutoff-leakage-audit thermal``
   * - M10
     - The documents disagreed with the runs that made their figures: row B1 named the pending row of constraints that are built and 198 s for the delay tables, S5 gave 626 s for the 792 states, B4's 0.45 s named no run, the delay report said its slew table holds the chosen side state's slew, the README said the command's constraint test makes the cell work at the table's value, and the thermal report labelled pin probabilities as per cell.
     - low
     - Each figure now names the run that made it, and each sentence follows the code.
     - rows B1, B4 and S5; the delay report; the README's section 2; the thermal report
   * - M11
     - ``timing/constraint.py`` held planning, searching and gating in 1.3k lines, reached into the delay module's private helpers, and used abbreviated names.
     - low
     - Split into ``timing/planning.py`` (arcs, side states, tables, ranking), ``timing/searching.py`` (trials, bisection, sessions) and ``timing/gating.py`` (centres, probes, refinement), with ``timing/constraint.py`` keeping the stage and its reports; Liberty number lists are read by ``shipped.numbers``, and names are whole words.
     - the whole test suite, unchanged in what it asserts
   * - M12
     - ``cutoff-leakage-audit --corners typ_1p20V_25C timing`` (and ``constraints``, ``power``) did nothing and exited 0, because timing is characterised only at the written corner.
     - medium
     - A timing stage asked for no written corner fails with a message that names the written corners.
     - ``tests/test_pipeline.py::test_timing_stage_at_a_corner_not_written_fails_by_name``
   * - M13
     - A search job's cache key held its points and known results but not its windows, so a cover or bound run, whose window comes from other side states' results, could be answered from a record run at another window.
     - high
     - The windows are part of the key, and the record format is renamed so that no earlier record is read.
     - ``tests/test_gating.py::test_windows_are_part_of_the_cache_key``

10. Timing of the latches
=========================

The latches sg13g2_dlhq_1 and sg13g2_dllrq_1 were characterised through the
flip-flops' timing code. F4 is the finding of the review of the plan for the
latch, clock-gate and path work on the latch criterion; T1 to T4 were found
while building.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F4
     - A latch criterion that reads the value a clock-to-output time after the closing edge, and takes the delay from the later of D and the opening edge, has no launching edge in a recovery trial of sg13g2_dllrq_1 (Q launched by RESET_B's release with the latch open and D high), and reads before the last edge in hold and removal trials.
     - high
     - The latches use the flip-flops' criterion unchanged. The launching edge is whichever edge moves Q in the right order (D with the latch open in setup, the opening edge in a pulse width, RESET_B's release in recovery); its delay to Q must stay within 10% of the reference run's, the stored value is read 1.1 times the reference delay after the last edge, and an output that must not move (hold, removal) stays on its side of 50% of VDD through the whole run.
     - ``tests/test_latch_timing.py::test_setup_of_the_open_latch_is_launched_by_d``, ``test_recovery_is_launched_by_the_release_of_reset``, ``test_recovery_trial_in_ngspice``, ``test_hold_of_the_closed_latch_moves_nothing``, ``test_latch_delay_pushed_out_at_the_limit_and_just_past`` (9.9% and 10.1%), ``test_output_that_must_not_move_at_49_and_51_percent``; the constraint interpolation gate of both latches and the command's test of every latch constraint at one grid point
   * - T1
     - The kit lists Q of sg13g2_dllrq_1 rising as RESET_B rises, with the latch open and D high, as a ``preset`` arc. A preset arc asserts the output through a preset pin, and this cell has none: RESET_B's rise releases its clear, so a writer that copies the kit's type models a release as an assertion.
     - medium
     - A ``clear`` or ``preset`` arc whose every side state releases the cell's clear and preset is written under the type the function gives, ``combinational_rise`` here (Q is D and RESET_B while GATE_N is low), with the sense its edges give. Its internal power shares one group with the ``clear`` arc of the same pins, as Liberty keys ``internal_power`` by related pin and ``when``.
     - ``tests/test_latch_timing.py::test_latch_arcs_as_the_function_gives_them``, ``test_release_of_reset_launches_q_through_the_open_latch``, ``test_asynchronous_arcs_of_flip_flops_keep_their_types``; ``tests/test_power.py::test_arcs_of_one_pin_pair_split_by_edge_share_one_group``, ``test_second_table_of_one_edge_in_a_group_is_refused``
   * - T2
     - The constraint gate of the hold of D falling on sg13g2_dlhq_1 still missed after four rounds of refinement (at D 1.8852 ns and GATE 1.5741 ns the cell lay outside the table's −50.48 ps ± 2.52 ps), because each round split cells near the zero crossing, where the bound is 2 ps, and the new cells missed in turn.
     - medium
     - Refinement runs for at most six rounds; the bound is unchanged. The table converged at 9 × 9 in its fifth round, and no flip-flop table changed, as all of them had converged within four.
     - the constraint interpolation gate of ``cutoff-leakage-audit constraints``
   * - T3
     - The doubled-length fault characterised ``timing --related CLK`` on both sample cells, which fails once sg13g2_dlhq_1 is timed, as it has no CLK, and a fault whose build crashes is no catch.
     - high
     - The fault characterises the CLK arcs of sg13g2_dfrbp_1 alone and then writes the sample of both cells.
     - fault ``length_doubled`` of ``signoff/seq_sample.toml``
   * - T4
     - Two tests of the command line took sg13g2_dlhq_1 as a cell without timing, so its library could be written without timing records.
     - low
     - They take sg13g2_slgcp_1, which has no timing yet.
     - ``tests/test_cli.py::test_liberty_and_check_exit_zero``, ``test_read_back_of_a_written_library_needs_its_timing``

11. Timing of the clock gate and the non-sequential checks
===========================================================

The clock gate sg13g2_slgcp_1 and the non-sequential setup and hold of
sg13g2_sdfbbp_1 were characterised through the same timing code. F2 is the
finding of the review of the plan for the latch, clock-gate and path work on the
enabled-cycle rule; G1 to G4 were found while building.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F2
     - GCLK above 90% of VDD for 90% of the clock's high time ignores the gate's own edges: at 18.6 ps it needs a high time of at least 0.59 ns, the kit's own CLK pulse width (362 ps) reaches 84%, and with no clock fall in the trial every enabled trial failed.
     - high
     - Every setup and hold trial of the clock gate has a clock pulse of a fixed high time (the clock's full ramp plus 0.5 ns), whose fall is part of the trial. In an enabled cycle GCLK must rise within 10% of the reference delay, peak above 90% of VDD and stay there for at least 90% of the time that a reference run with the enable far from the clock, at the same slews and high time, stays there; in a disabled cycle GCLK must stay below 10% of VDD from the clock's rise to the end of the run.
     - ``tests/test_clock_gate.py::test_enabled_pulse_peaking_at_89_and_91_percent``, ``test_enabled_pulse_89_and_91_percent_as_long_as_the_reference``, ``test_disabled_cycle_reaching_9_and_11_percent``, ``test_setup_trial_appends_the_clock_fall``, ``test_setup_of_gate_in_ngspice``; the constraint interpolation gate of the clock gate and the command's test of its setup, hold and low pulse width at one grid point
   * - G1
     - The flip-flops' rule keeps a setup side state only where the right order moves an output, so the disabling setup of GATE falling, which keeps GCLK low, had no side state, and the pulse widths of CLK, whose two edges both move GCLK, had none either.
     - high
     - A clock gate's side states are judged on the clock pulse that the rise of its clock starts, enabled where GCLK rises with it in the right order and disabled where it stays low, and are kept where the wrong order gives the other cycle. Its clock and output pins are read from the kit's ``clock_gate_clock_pin`` and ``clock_gate_out_pin``.
     - ``tests/test_clock_gate.py::test_setup_and_hold_judge_the_clock_pulse``, ``test_pulse_widths_of_the_clock``, ``test_flip_flop_side_states_are_unchanged_without_a_gate``, ``test_gate_pins_of_the_kit``
   * - G2
     - The deck's input sources carry two ramps, and the low pulse width of CLK with the appended fall needs three.
     - medium
     - A wave with more than two ramps is sent as PWL points after the reset; a wave with two keeps the deck's parameters, so no flip-flop or latch trial changed and every cached record stayed valid.
     - ``tests/test_clock_gate.py::test_low_pulse_trial_gives_the_clock_three_ramps``, ``test_three_ramps_make_points_and_two_keep_the_deck_parameters``
   * - G3
     - A pulse width's high time is the searched value itself, so no reference run of the same high time exists for the 90%-of-the-reference rule.
     - medium
     - The high pulse width of CLK is judged on GCLK's rise within 10% of the reference delay and its peak above 90% of VDD; the command does not simulate that table, so the project's gate between the grid points is its only check.
     - ``tests/test_clock_gate.py::test_pulse_width_is_judged_on_its_peak_alone``; the constraint interpolation gate of the clock gate
   * - G4
     - The tests of the command line needed a cell without timing, and every cell of the first release is now timed.
     - low
     - They take sg13g2_dfrbpq_1, a sequential cell of the kit outside the release, from a case file written by ``tools/make_cases.py``.
     - ``tests/test_cli.py::test_liberty_and_check_exit_zero``, ``test_read_back_of_a_written_library_needs_its_timing``

12. Paths of written cells and the counter
==========================================

The path gate and the counter were built on the committed library. F1 and F5
are findings of the review of the plan for the latch, clock-gate and path work;
H1 to H5 were found while building.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With the clock's slew set as an ideal clock's transition, OpenSTA starts each arrival at the flip-flop's CLK pin while ngspice starts at the design's clock port and goes through sg13g2_slgcp_1, so a correct library reads 30 to 45% early; the worse of rise and fall at a pin also differs by 11% at 1 fF.
     - high
     - The clock is propagated (``set_propagated_clock``) from the port, whose ramp is an input transition, and each capturing pin is compared per edge (``-rise_to``, ``-fall_to``) with ngspice's arrival from the port's 50% crossing.
     - ``tests/test_paths.py::test_verilog_and_script_from_the_same_description``, ``test_arrival_is_taken_from_the_latest_clock_rise``, ``test_arrivals_are_read_per_capture_and_edge``; the paths stage of CI, 1.20 to 2.63% on the committed library (``cutoff-leakage-audit paths``, 2026-12-21)
   * - F5
     - The doubled-length fault rewrites only the sample library, which the path flow does not read, and on a 5 fF net it moves the arrival by 6 to 7%, under the 10% bound.
     - high
     - The flow takes any list of libraries; the fault's sample library is read with the committed one, ngspice runs the kit's own netlist, and the stage s2 to s3 drives 25 fF on q3. The expected arrival at s3/D rising, from the fault's table, was 768.9 ps (19.0% over ngspice's 646.0 ps); the run gave 769.2 ps and failed the gate.
     - ``cutoff-leakage-audit paths --library liberty/cla_sg13g2_slow_1p08V_125C.lib --library FAULT.lib`` on 2026-12-21 (datasheet section 17), not in CI
   * - H1
     - OpenSTA links a cell to the last library read that holds it, so the plan's order (the fault's library before the committed one) timed the committed cells and the fault showed nothing (839.9 ps as without it); two libraries of one name also draw a warning, which fails the flow.
     - medium
     - The fault's library is renamed and read last. The flow reads ``--library`` in the order given and fails on any OpenSTA warning.
     - ``tests/test_paths.py::test_sta_warning_fails``; the fault's run of F5
   * - H2
     - OpenSTA reports a slew of 0 at the output of a latch's D to Q arc (l1/Q) in ``report_checks``, while ``report_dcalc`` gives 88.5 ps for the same arc, so a cell that the latch drove would be timed from a zero slew.
     - low
     - In the path netlist the latch drives only a capturing pin, whose arrival does not depend on its slew. A path through a latch into further logic is not gated.
     - the paths stage of CI; named in the datasheet's section 17
   * - H3
     - With the kit's Liberty read whole after the written library, OpenSTA maps the kit's copies of the written cells onto the linked written flip-flops and times and powers them with the kit's tables, so a check that the registers link to the written library passes while their figures are the kit's (internal power 40.0 µW against 14.8 µW); warnings 1110 and 1111 are the only sign.
     - high
     - OpenSTA reads the written library first and a copy of the kit's Liberty without the written library's cells, made in the build folder for each run and never committed; the flow fails on any warning.
     - ``tests/test_counter.py::test_full_kit_liberty_warns_and_replaces_the_written_flops``, ``test_kit_copy_drops_the_written_cells_alone``, ``test_register_of_another_library_fails``, ``test_kit_read_first_fails``
   * - H4
     - Yosys's log held ABC warnings ("The network is combinational") from ``synth``'s own ABC step and from the sequential steps of ``abc``'s default script, which have nothing to do once the flip-flops are mapped, so a flow that fails on any warning could not pass.
     - medium
     - ``synth -noabc`` and one ``abc -liberty`` call with a fixed script without ``scorr`` and ``dretime``; any other warning still fails the flow.
     - ``tests/test_counter.py::test_yosys_log_with_a_warning_fails``, ``test_flow_passes_on_the_committed_library``
   * - H5
     - A hand sum of the flip-flops' leakage that the duties leave insensitive to the states would pass a swapped state: with sg13g2_dfrbp_1 mapped, exchanging its most probable state with the twin of inverted Q moves the sum by 0.48%, under the 1% bound.
     - medium
     - The duties are annotated unequal from pin to pin and bit to bit, and the flow fails unless exchanging the most probable state with its twin moves the hand sum by more than 1% (3.72% on the committed library's sg13g2_dfrbpq_2).
     - ``tests/test_counter.py::test_swapped_state_fails``, ``test_factor_of_two_fails``, ``test_leakage_at_its_limit_and_just_past_it``

13. Mutants that the tests let through
======================================

The review after the repairs of the timing code ran a mutation draw (seed
20261223, 14 mutants, each applied to a copy and judged by ``python -m
pytest``). The nine that changed a figure or a verdict and passed every test, and
the one caught only by a crash in CI, each have a test now, shown to fail on the
mutant applied to a copy of the sources and to pass on the project. Every
stage's Markdown report is rendered in a test from small fake results, with one
figure of each table read back from the text. I1 to I3 were found while doing
so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - ``timing/power.py``, output energy: ``energy - leakage * window`` to ``+``. The leakage correction had no test by hand (the mutant was in fact also caught by the second method's test).
     - medium
     - A hand figure of one event: 400 fC drawn at 1.08 V, less a 0.3 pF load taken up 1.0 V, less 50 nA of leakage over 2 ns, 0.107892 pJ.
     - ``tests/test_power.py::test_written_energy_is_the_event_less_load_charge_and_leakage``
   * - K2
     - ``timing/power.py``, ``second_method``: the envelope matched on pin, type, edge ``or`` ``when``, so a cell with ``when``-split arcs can be checked on the wrong envelope.
     - medium
     - Two envelopes differing only in ``when``, the wrong one first.
     - ``tests/test_power.py::test_second_method_takes_the_envelope_of_its_own_when``
   * - K3
     - ``timing/power.py``, the report's energy-centre rows: ``"none" if not`` to ``"none" if``. No test rendered that report with a centre check.
     - low
     - The power reports rendered with a centre within its limit, one just past it and a cell without one.
     - ``tests/test_timing_reports.py::test_power_reports_carry_their_figures``
   * - K4
     - ``timing/delay.py``, ``simulate``: ``hit["cached"] = True`` to ``False``, so cached sessions would count in the cost figures.
     - medium
     - A real cache record in a temporary build; the session comes back cached and adds no transients or CPU.
     - ``tests/test_timing.py::test_cached_session_adds_no_cost``
   * - K5
     - ``timing/searching.py``, ``predict``: the column's known points sorted by ``abs(a + first)``, so windows are placed from the wrong neighbours.
     - low
     - Known values at 0.1, 0.5 and 0.9 ns and a point at 0.8 ns: the two nearest give 7.5, the mutant's two 4.5.
     - ``tests/test_constraint.py::test_column_extrapolation_takes_the_two_nearest_points``
   * - K6
     - ``fit.py``, ``SECOND_TEMPS`` ``(25.0, 125.0)`` to ``(25.0, 250.0)``: β's second simulation at the wrong temperature passed.
     - medium
     - The second simulation on a closed-form curve of known β (0.035 at 25 °C, 0.055 at 125 °C): its four temperatures and its difference quotient against the fit.
     - ``tests/test_fit.py::test_second_method_runs_either_side_of_25_and_125``
   * - K7
     - ``fit.py``, the states a shipped group lacks: ``is None or ... not in curves`` to ``and``, so a group with a state without a number or a fit would be placed.
     - medium
     - A group with a state without a number, and one with a state without a fit; each is left out and named.
     - ``tests/test_fit.py::test_group_without_a_number_or_fit_is_not_placed``
   * - K8
     - ``thermal.py``, ``rise_k``: ``temperature - ambient`` to ``+``.
     - medium
     - By hand: 25 °C + 0.2 K/W × 6 W is 26.2 °C, a rise of 1.2 K.
     - ``tests/test_thermal.py::test_rise_above_ambient_by_hand``, ``tests/test_stage_reports.py::test_thermal_report_reads_back``
   * - K9
     - ``curves.py``, ``apparent_temperature``: the bracket ``gaps[index + 1]`` to ``gaps[index - 1]``.
     - medium
     - A group shipped at 14.8823 pW, whose root lies at −38.5 °C in the second grid interval; the mutant gives −37 °C.
     - ``tests/test_fit.py::test_apparent_temperature_in_the_second_grid_interval``
   * - K10
     - ``fit.py``, ``_extension_table``: ``+`` to ``-`` in its header, caught only by a crash of ``run --sample`` in CI, because no test rendered the table.
     - low
     - The fit reports rendered with every kind of extension row.
     - ``tests/test_fit.py::test_extension_table_by_corner``, ``tests/test_stage_reports.py::test_fit_report_reads_back``
   * - K11
     - No test rendered the stage reports (fit, thermal, timing, constraints, power, audit), so a report line first ran in CI.
     - medium
     - Each is rendered from small fake results, with one figure of every table read back by column.
     - ``tests/test_stage_reports.py`` (fit, thermal, audit), ``tests/test_timing_reports.py`` (timing, constraints with the pulse rejections, power)
   * - I1
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless one is given, so every comparison of joules, farads or watts below about 1e-12 passed whatever the value: the share of leakage in internal power (``test_share_is_the_mean_per_output_less_leakage``), the energy centre's limit and error, the capacitance parse, the energy unit of 1 mV, the power from all sources and the counter's hand sum.
     - high
     - Those comparisons state ``abs=0`` and a relative bound. A run of the whole suite with no absolute floor anywhere (a probe, not kept) found no other.
     - the tests named, in ``tests/test_power.py``, ``test_timing.py``, ``test_capacitance.py``, ``test_session.py``, ``test_counter.py`` and ``test_fit.py``
   * - I2
     - With its floor gone, ``tests/test_session.py::test_state_alone_equals_state_in_session`` fails: at -40 °C state 8 of sg13g2_dfrbp_1 measured alone and inside the session differ by one count in the sixth printed digit (4.6e-6 apart in power, 5.7e-6 from VDD), over the 1e-6 it asks; at 125 °C they are equal.
     - low
     - The case stays as it is, held as an expected failure that turns into a failure if it ever passes, and stands in ``signoff/pending`` as a listed miss with its figures.
     - ``signoff/pending`` row ``cla:miss:test_session.state_alone_equals_state_in_session``
   * - I3
     - The hand figure of K9's test was 14.884 pW, 0.01% from the exact 14.8823 pW, and passed only under the absolute floor of I1.
     - low
     - The exact figure, held to 1e-5 with no floor.
     - ``tests/test_fit.py::test_apparent_temperature_in_the_second_grid_interval``

14. More changes that the tests let through, dont_use and path inputs
=====================================================================

Five more changes passed every test. Each has a test now, shown to fail on the
change applied to a copy of the sources and to pass on the project. U6 and U7
came with them; U8 and U9 were found while doing so. U10 and U11 bring the
pending list up to the locked limits and the requirements' later release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - ``capacitance.py``, ``ac_capacitance``: ``hit["cached"] = True`` to ``False``, so cached small-signal sessions would count as simulated.
     - low
     - A stored record of the small-signal deck, read with ngspice replaced by a failure.
     - ``tests/test_capacitance.py::test_cached_small_signal_session_is_marked_cached``
   * - U2
     - ``thermal.py``, ``fit_reach``: ``temp > RANGE[1]`` to ``>=``. No test held a block whose point lies exactly at 125 °C.
     - medium
     - 1 W of constant leakage from 115 °C at 10 K/W puts the point at 125 °C, which keeps the fit, and at 10.001 K/W at 125.001 °C, which asks for direct runs from 130 to 180 °C.
     - ``tests/test_thermal.py::test_point_at_125_keeps_the_fit_and_one_just_above_needs_direct_runs``
   * - U3
     - ``timing/constraint.py``, ``write_reports``: ``if not results`` to ``if results``, so a report with results would say that no timed cell was characterised.
     - low
     - The constraint reports rendered without a cell and with one.
     - ``tests/test_timing_reports.py::test_constraint_reports_say_no_cell_only_without_one``
   * - U4
     - ``cli.py``, the constraints stage's failure: ``+`` to ``-``. No test drove a failing stage through the command line, so a failure would end in a TypeError traceback instead of its message.
     - medium
     - Each stage that collects failures (timing, constraints, power, paths, counter, audit, report, fit, thermal) is driven through ``cli.main`` with its run function returning two failures; the exit code is 1 and both stand under the stage's heading on stderr.
     - ``tests/test_cli.py::test_failing_stage_exits_one_with_its_failures``
   * - U5
     - ``timing/delay.py``, the outputs' final voltages: ``"raw": True`` to ``False``, which scales a voltage as a time. No test parsed a delay session's final voltages and supply charge, which feed internal power.
     - medium
     - A delay session's output built from the run's own measure names, read back with Q's final voltage in volts and the supply charge in coulombs, and the event energy of that run by hand.
     - ``tests/test_timing.py::test_parse_keeps_final_voltages_in_volts_and_supply_charge_in_coulombs``
   * - U6
     - The kit marks sg13g2_sdfbbp_1 and sg13g2_slgcp_1 (and sg13g2_lgcp_1) ``dont_use : true``, and the written library dropped it, so a flow that reads the written library beside the kit's may place a cell that the kit withholds.
     - medium
     - The writer reads each cell's ``dont_use`` from the kit's Liberty of its corner and writes it where the kit has it. The read-back check does not compare it, so the committed library, written before this change, lacks it and still reads back until it is published again.
     - ``tests/test_liberty.py::test_kit_dont_use_is_written_and_reads_back``, ``test_dont_use_follows_the_kit_file``
   * - U7
     - ``paths.sources`` takes the description's ``inputs`` as the data port and then the reset port, and any other list ended in a ValueError traceback; a swapped pair would drive the reset with the data pattern.
     - low
     - ``load_description`` refuses by name a list that is not two distinct ports, a port that is also the clock or the output or on no pin, a data port on a RESET_B or SET_B pin, and a reset port on any other pin.
     - ``tests/test_paths.py::test_inputs_other_than_data_and_reset_are_refused``, ``test_reset_input_on_a_data_pin_is_refused``, ``test_committed_description_is_well_formed``
   * - U8
     - ``thermal.py``, ``fit_reach``, the second test past 125 °C (whether the operating point joins the reach): ``>`` to ``>=`` passed every test too.
     - low
     - A point exactly at 125 °C with its tangent above and no θc has nothing to reach.
     - ``tests/test_thermal.py::test_point_at_125_is_not_a_reach``
   * - U9
     - ``capacitance.py`` held a second copy of the functional-operation constants inside the small-signal banner.
     - low
     - The copy is removed; the values were equal.
     - the tests of ``tests/test_capacitance.py``
   * - U10
     - The locked limits of the written library now name all six kit corners, and five have no written file, so the command fails each one's ``present`` item.
     - medium
     - Each of the five stands in ``signoff/pending`` as ``seq_library:liberty:CORNER/present`` until its file is written, so the library's verdict is SIGNOFF OPEN, which CI accepts and a release does not. The sample stays at slow_1p08V_125C and at SIGNOFF PASS.
     - ``signoff run signoff/seq_library.toml`` (SIGNOFF OPEN, five corners with no lib), ``signoff lock``
   * - U11
     - The requirements' later release (the hv cells, all MOS corners, the thermal solver over a placed block) was built nowhere and listed nowhere.
     - medium
     - One row each in ``signoff/pending`` under ``cla:later:``, naming the step of the architecture's order of work that builds it.
     - ``cutoff-leakage-audit pending``

15. Cheaper constraints
=======================

The constraint method was changed so that only the largest side state at the
ranking point is searched over the grid, the others being tried once at the
table's value, and so that a search places its trials by the delay push-out.
One reviewer who had no part in the change read the requirements, the plan and
the change before the publishing run, and worked cases through it with the
fake engine of the tests and a swept push-out of sg13g2_dfrbp_1; V1 to V4 are
its findings. The rows 6.P2 and 6.P4 are the cases of the review of the plan
past the first release (its section 6) that the change had to survive.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A search that fails at a gated centre of one table (its upper end still failing after three widenings) was sent again in every round of the gate's runs, and the runs then raised one error that was added to every pending table, so a correct table of another cell was left out.
     - high
     - A table with a problem gets no more runs; the gate's points still undecided after the last round fail their own table by name, and the others are gated as usual.
     - ``tests/test_gating.py::test_failed_gate_search_leaves_out_its_own_table_alone``
   * - V2
     - Every table of sg13g2_dlhq_1 has one side state but the pulse width, so trying side states once saves nothing there, and its holds had no measure to place a trial by, as no output moves. Over its refined grids (hold of D falling 9 × 9, setup of D falling 9 × 11) a search costs at least four transients, which puts the cell's timing above 2613 transients against the target of 2500.
     - high
     - An output that must not move gives its excursion toward the other rail, held against half the swing, as the measure that places the next trial, as a late output gives its push-out; a wrong stored value stays a bare fail. The latch's searches still mostly end at a wrong stored value, which leaves bisection, so the target is not met and its row stays on the pending list with the measured count.
     - ``tests/test_constraint.py::test_excursion_of_an_output_that_must_stay``, ``test_disturbed_output_that_flipped_is_a_bare_fail``; the count of ``cutoff-leakage-audit --cells sg13g2_dlhq_1 constraints`` in the datasheet's section 12
   * - V3
     - A confirmed centre was run at v ± b with b taken of the table's value v, while the gate takes the bound of the direct value, so a cell at 285.30 ps under a table of 300 ps (14.70 ps off, over 5% of 285.30 ps) was confirmed.
     - low
     - The two ends are the least and greatest direct values that v meets within their own bound (v/1.05 and v/0.95 where 5% governs for a positive v, v ± 2 ps where the floor does).
     - ``tests/test_gating.py::test_band_ends_meet_the_bound_and_just_past_them_do_not``, ``test_confirmed_band_rejects_what_the_searched_gate_rejects``, ``test_centre_is_confirmed_on_the_table_within_its_bound``
   * - V4
     - The search's placement share (a quarter of the resolution) and the pulse floor were not in the cache key, so a record made under one setting would answer a search under another, and the placement share alone moves a result by 0.125 ps.
     - low
     - Both are in the key beside the other search settings.
     - ``tests/test_gating.py::test_search_settings_are_part_of_the_cache_key``
   * - 6.P2
     - Two side states that cross inside the first cell: with only the top-ranked one bisected at the searched centre, a second side state larger there passes its one trial at the table's value and the direct value comes from the smaller one.
     - high
     - At a searched centre every other side state is tried at the direct value, any that fails is searched from there, the others are tried again at the larger value, and the direct value is the largest. At grid points the same holds for the table.
     - ``tests/test_gating.py::test_crossing_side_state_is_taken_by_the_table_and_the_searched_centre``, ``test_side_state_above_at_one_grid_point_is_searched_there_alone``, ``test_trial_at_exactly_the_table_value_and_just_above``
   * - 6.P4
     - Tables characterised by two correct runs can differ point by point, because the newer run may confirm centres that the older one split, so their indices differ.
     - low
     - The two libraries are compared by the ``compare`` stage: shared grid points within 0.5 ps, and at every point of one index that the other lacks, the other table's interpolation within 5% or 2 ps of the value there, each index difference named by the cell centre behind it. Against the committed library, one shared point is 1.25 ps apart (the longest ramps, where the 10 ps step moves the 10% point by about a picosecond), and 17 points of 7 tables lie outside the bound, all but one on a grid line between two cell centres of the table that misses, where the gate does not run. That weakness of the gate is listed in ``signoff/pending`` as an expected failure; the gate is unchanged in this step.
     - ``cutoff-leakage-audit compare`` (the datasheet's section 12); ``tests/test_compare.py``; ``tests/test_gating.py::test_bend_along_a_grid_line_between_centres_is_caught`` (expected failure)

16. Written corners
===================

The library was written at the five kit corners beside slow_1p08V_125C. W1 is the fault that the command found in the first files of
the new corners, and W2 and W3 the faults that the first left-out check, at
fast_1p65V_m40C, showed in the pending list's keys and texts. P1 is the row of
the shared review of the plan past the first
release (its section on CI with six written corners), with the CI runs that
measure it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - At fast_1p32V_m40C the SET_B to Q_N table of sg13g2_sdfbbp_1 held 326.7 ps at 1.263 ns and 23.4 fF, from side states that hold RESET_B low while SET_B falls, where the outputs go to the levels of ``clear_preset_var1`` and ``clear_preset_var2``; with RESET_B high the slowest is 300.2 ps, and the command failed the delay by 8.8% and the slew by 23.5%. At the other two corners the command's items on these arcs passed with the same side states kept.
     - high
     - A clear or preset arc is timed with every other asynchronous control released, so each SET_B arc of the scan flip-flop has 16 side states of 32; its SET_B arcs were characterised again at the written corners.
     - ``tests/test_timing.py::test_preset_arc_is_timed_with_the_clear_released``; the command's arcs check in CI at every written corner (datasheet section 19.5)
   * - W2
     - The pending key of a left-out arc or check named cell, pins and type but no corner. With the recovery of SET_B left out at fast_1p65V_m40C alone, a run that writes that check at slow_1p08V_125C would call the row stale and ask for its removal, and a miss at a second corner would share the first one's row.
     - medium
     - The key names the corner after the cell (``cla:left_out:CELL/CORNER/PIN/TYPE/RELATED``), and a row is stale only where its cell and corner were characterised in the run.
     - ``tests/test_pipeline.py::test_key_of_a_left_out_part``, ``test_row_of_a_corner_this_run_did_not_characterise_stands``
   * - W3
     - A table that still missed after the gate's last round failed with the band its confirmed points fell outside ("the cell is outside the table's 1.94 ps +- 2.00 ps"), so its left-out row could not give the measured error the requirements ask for.
     - medium
     - Those points are searched once more at the end, and the text gives table, direct value, error and limit (4.55 ps direct against 1.94 ps, 2.61 ps apart against 2.00 ps); a point that the search finds within its bound stands.
     - ``tests/test_gating.py::test_miss_after_the_last_round_names_its_measured_error`` (against a hand calculation), ``test_table_that_still_misses_after_the_last_round_fails_by_name``
   * - P1
     - CI with six written corners breaks its budget under load: each corner adds library sign-off, paths and counter to a run already near its limit.
     - high
     - CI is budgeted at 30 minutes on two quiet cores, so that a load of 2.1 ends within 60 minutes, with loaded figures beside quiet ones. With all six written corners CI took 3154 s on two quiet cores (clean clone of 511c7cf, 2026-12-21), 1354 s over the budget: the audit alone took 1766 s and the library's sign-off 860 s (127 s with one corner). With three corners it took 2525 s on two cores of a loaded machine (92f7cf9). The budget is not met and stands in ``signoff/pending`` as ``cla:cost:ci_budget``.
     - ``bash .ci/run`` on a clean clone (datasheet sections 4 and 19.8)

17. Gates on grid lines and the converged energy
================================================

A review of the landed library found two holes in what the project's own gates
could see (X1 and X2), seven changes that passed every test (X3) and a CI run
over its budget (X4). The rows 7.Q1 to 7.Q5 are the cases of the shared review
of the repair plan. Before the publishing run at slow_1p08V_125C, one reviewer
who had no part in the plan read the requirements and the plan, and ran small
ngspice decks on the kit to get numbers; Z1 to Z6 are its findings. E1 to E5
were found while building.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - Direct searches at midpoints of grid edges of two committed latch tables at slow_1p08V_125C missed the tables' interpolation by 9 to 19 ps against bounds of 6 to 12 ps, two of them optimistic, while every cell centre had passed. The gate sampled cell centres only, so a bend along one grid line showed only half its error, or none, at the centres on either side.
     - high
     - The population of the constraint gate and of the delay and slew gate is every cell centre and every grid-edge midpoint. An edge midpoint is confirmed as a centre is, with every side state, and a missed one splits the one axis in which it lies off the grid, with no probe. A missed centre takes the verdicts of its own cell's edge midpoints as its probes. An entry that a split puts on the grid is dropped, and a value inserted twice in one round is inserted once. The first cell's centre is still the point searched.
     - ``tests/test_gating.py::test_bend_along_a_grid_line_between_centres_is_caught`` (formerly a listed miss), ``test_edge_midpoint_in_the_last_interval_splits_that_axis``, ``test_edge_midpoint_exactly_at_its_bound_and_just_past``, ``test_two_unequal_edge_misses_both_split_in_either_order``, ``test_two_unequal_edge_misses_after_the_last_round_name_the_worse``, ``test_edge_midpoint_on_a_value_added_in_the_same_round``, ``test_edge_midpoint_never_gated_fails_by_name``, ``test_entry_left_on_a_grid_point_is_dropped``; the same cases for the delay gate in ``tests/test_timing.py`` (``test_delay_bend_along_a_grid_line_between_centres_is_caught`` and five more); the republished library at slow_1p08V_125C (datasheet section 12)
   * - X2
     - A separate run at a 2 ps step put the CLK to Q rise_power of sg13g2_dfrbp_1 at typ_1p20V_25C (174 ps, 108 fF) about 5% below the written 13.68 fJ, and the second method of internal power shared the delay runs' step, so it could not see this.
     - high
     - See E1 for the cause. The supply charge is a trapezoid sum over the solver's own time points, the maximum step keeps its load scaling with a cap of 15 ps instead of 30 ps, and every output power table is held within 1% of runs at a quarter of its step at every slew of the lightest and the heaviest load of each distinct step (the step convergence gate, an accuracy gate and the second method of internal power beside the long window). A table that misses is left out and listed. At typ_1p20V_25C, which is not characterised again yet, the CLK groups of Q and Q_N of sg13g2_dfrbp_1 lie 5.77% and 3.77% from a converged run and are left out of the committed file with their errors in ``signoff/pending``.
     - ``tests/test_energy_step.py::test_committed_case_at_the_30_ps_cap_fails_the_gate`` (ngspice), ``test_pair_just_inside_and_just_past_one_percent``, ``test_missing_run_fails``, ``test_garbled_run_fails``, ``test_worst_point_over_slews_in_both_orders``, ``test_table_just_past_one_percent_is_left_out_with_its_error``, ``test_step_convergence_never_stands_on_the_pending_list``; the gate in every characterisation run (datasheet section 13)
   * - X3
     - Seven changes passed every test: the sign of the load charge and of the leakage in an input pin's energy (``power.py``), ``if not checks`` negated in ``planning.plan_cell``, ``if not values`` negated in the β verdict (``fit.py``), ``>`` to ``>=`` in the held-state test (``session.py``), the third PWL time of an input with no edge (``searching.pwl``), and ``parents=False`` in ``plots.fit_plot``.
     - medium
     - Each has a test that fails on the change applied to a copy of the sources and passes on the project.
     - ``tests/test_input_power.py::test_input_energy_by_hand_from_recorded_runs`` and ``test_input_energy_by_hand_from_a_real_run`` (items 1 and 2), ``tests/test_planning.py::test_plan_of_the_latch_holds_every_kit_check`` and ``test_cell_without_a_constraint_is_refused`` (3), ``tests/test_fit.py::test_beta_verdict_counts_the_reference_range_at_its_ends`` and ``test_beta_verdict_without_a_fitted_state`` (4), ``tests/test_session.py::test_held_limit_exactly_at_ten_percent`` (5), ``tests/test_searching.py::test_pwl_times_rise_after_time_zero`` and ``test_input_without_ramps_holds_its_level_over_rising_times`` (6), ``tests/test_plots.py::test_fit_plot_makes_its_folders`` (7)
   * - X4
     - CI with six written corners took 1719 s on two cores of a partly loaded machine against a budget that a load of 2.1 would push past 60 minutes, and ``paths`` and the sample's build both wrote ``build/netlists/CELL.sp`` through one temporary name.
     - high
     - The budget is 28 minutes (1680 s) on two quiet cores. The tests, the library's sign-off, the paths and the counter run beside the sample's build, each in its own build folder with its own output and exit status, and CI fails when any fails; the sample's sign-off waits for them, because its faults copy the project and its build. A search that ends at a wrong stored value places its next trial by the level of the storage nodes read 0.3, 0.6 and 1.2 ns after they first cross mid-rail.
     - ``tools/check``; ``tests/test_search_measure.py``; the CI runs of the datasheet's section 19.8
   * - 7.Q1
     - CI misses its budget after the change: edge midpoints add at least 1358 constraint and 504 delay transients to the sample, and 30 minutes at a load of 2.1 is 63 minutes.
     - high
     - The budget is 28 minutes on two quiet cores, the stages that read only committed files run beside the build, and the latch searches that end at a wrong stored value get a continuous measure (X4). CI is measured with the new code on a clean clone before it lands.
     - the CI runs of the datasheet's section 19.8; ``cla:cost:ci_budget`` in ``signoff/pending`` while the figure is not met
   * - 7.Q2
     - An energy check at one slew misses a step error that changes sign with slew (+4.0%, −2.2%, +7.4% at 18.6, 96.6 and 174 ps of the committed typ_1p20V_25C table).
     - high
     - The quarter-step check runs at every slew, at the lightest and the heaviest load of each distinct step (X2, Z3).
     - ``tests/test_energy_step.py::test_points_are_every_slew_of_both_end_loads_of_each_step``, ``test_worst_point_over_slews_in_both_orders``, ``test_committed_case_at_the_30_ps_cap_fails_the_gate``
   * - 7.Q3
     - A finer step raises the CPU of each transient while the counts stay equal, which a count alone cannot show.
     - high
     - Every transient count in the timing, constraint and power reports gives its maximum step and the CPU per transient beside it, and the sample's CPU per transient at the 15 ps cap was measured before any budget was claimed.
     - ``build/report/timing.md``, ``constraints.md`` and ``power.md``; the datasheet's sections 4 and 13
   * - 7.Q4
     - Republishing six corners is more than one issue, and the known misses stay in the committed files meanwhile.
     - high
     - slow_1p08V_125C is characterised again and published in this step with ``run --rewrite slow_1p08V_125C --publish``; each of the five other corners has a row in ``signoff/pending`` saying that its tables were gated at cell centres only and its energies never held against a quarter step, and the tables measured to miss at typ_1p20V_25C are left out of its file and listed.
     - ``signoff/pending`` (``cla:republish:CORNER`` and the ``cla:left_out`` rows of typ_1p20V_25C); ``tests/test_pipeline.py::test_rewrite_characterises_and_writes_its_corners_alone``
   * - 7.Q5
     - Side stages still wrote the build folder: ``paths`` and the sample's build wrote ``build/netlists/CELL.sp`` through one fixed temporary name, ``stage()`` exited only its own job, and the command's time-outs were never measured with shared cores.
     - medium
     - Each side stage has its own build folder under ``build/side/``, every job's exit status is collected and a missing status is a failure, and a loaded run was measured against the time-outs.
     - ``tools/check``; the loaded CI run of the datasheet's section 19.8
   * - Z1
     - The budget rests on a load factor of 2.1 where the library's sign-off grew by 2.25 times (382 s to 860 s), and the plan costed the edge midpoints of a 4 × 4 constraint table at twice the centres (they are 24 against 9) and left out those of the delay tables (588 transients for the sample's seven delay events) and the quarter-step runs.
     - high
     - The added runs are counted as transients with their maximum step (datasheet sections 4 and 19.9), and CI was measured on a clean clone with the new code: 1718 s on two quiet cores, 38 s over the 28 minutes, and about 3180 s with each core shared with a busy loop (a factor of 1.81 on the audit). The budget stays at the figure the review of the repair plan set, and the miss stands in ``signoff/pending``.
     - the CI runs of the datasheet's section 19.8
   * - Z2
     - Five corners keep tables gated at cell centres only under a pending row, which reads as an accuracy gate waived; and leaving out only the rise_power of sg13g2_dfrbp_1's CLK to Q at typ_1p20V_25C keeps a half-characterised event in the library.
     - high
     - Both edges of that event were measured (5.77% and 3.77% from a converged run), so the whole CLK internal_power groups of Q and Q_N are left out and each table is listed with its error. The five corners stay written: each is signed off by the command, and the rows say plainly which of the project's gates were not run there and that the next issues characterise them again. A gate that ran and missed never stands on the list.
     - ``signoff/pending``; the command's library sign-off (SIGNOFF PASS at all six corners)
   * - Z3
     - At one step the energy's error grows as the load falls: at 20 ps the heaviest load converges within 0.83% at every slew while the 1 fF row misses by 1.20%; the input pins' tables were not named.
     - medium
     - The check runs at every slew of the lightest and the heaviest load of each distinct step, on the energy after the load's CV² and leakage are taken off. The input pins run at the finest step of the rule (4.3 ps) with no load charge taken off; against a quarter step they agreed within 0.39% (sg13g2_dfrbp_1, 210 points) and 0.25% (sg13g2_dlhq_1, 56 points) at slow_1p08V_125C, so they are not held in every run, because that would add about 170 s of ngspice CPU to the sample.
     - ``tests/test_energy_step.py::test_points_are_every_slew_of_both_end_loads_of_each_step``; the datasheet's section 13
   * - Z4
     - The latch's continuous measure was undefined, and a rule of the storage node past mid-rail puts a setup about 43 ps early (sg13g2_dlhq_1, 18.6 ps and 2507.4 ps GATE ramps).
     - medium
     - The measure only places the next trial and never decides a verdict: a wrong stored value is still a fail and a search still ends at a 0.5 ps interval. The levels are read 0.3, 0.6 and 1.2 ns after each storage node first crosses mid-rail, and a point closer than 0.375 ps to an end is moved inside it. The saving is claimed only as measured (2647 to 2369 transients for sg13g2_dlhq_1, 2181 to 2155 for sg13g2_dfrbp_1, every shared grid point within 0.5 ps).
     - ``tests/test_search_measure.py``; the datasheet's section 12
   * - Z5
     - A side stage that shares two busy cores runs its tools up to 3.4 times slower than on quiet cores, so a tool near 29% of its time-out on quiet cores would time out in CI.
     - low
     - The longest tool runs of both sign-off configurations were read from the command's logs of a loaded run and held against their time-outs: at most 57 s against 3 minutes for a leakage deck (an upper bound that includes any wait for a core), 121 s and 149 s against 60 minutes for an arcs deck and a fault's build, so ``patience`` stays at its default.
     - the loaded CI run of the datasheet's section 19.8
   * - Z6
     - A value can be inserted in one round by up to three gated points (two edge midpoints and a centre), and an index that repeated it would have an interval of zero width.
     - low
     - A value already on the index is not inserted again. The ``compare`` stage names the interval whose midpoint an added value is, which holds for a centre and an edge midpoint alike.
     - ``tests/test_gating.py::test_edge_midpoint_on_a_value_added_in_the_same_round``, ``tests/test_timing.py::test_delay_edge_midpoint_on_a_value_added_in_the_same_round``
   * - E1
     - ngspice's ``meas integ`` takes Simpson's rule wherever time points are equally spaced, which the maximum step makes the usual case, and that does not hold the charge of a trapezoidal solution. Of the 6.0% error of the typ_1p20V_25C case at 30 ps, 5.1% was the measure and 0.8% the step.
     - high
     - The supply charge is a trapezoid sum of the supply current over the solver's own points, in the deck.
     - ``tests/test_energy_step.py::test_deck_sums_the_supply_current_by_trapezoids_at_the_step_asked``; the datasheet's section 13
   * - E2
     - The capacitance deck also takes its charge with ``meas integ``. On the CLK pin of sg13g2_dfrbp_1 at slow_1p08V_125C (8.3 ps step) it gives 3.837 and 3.829 fC against 3.841 and 3.842 fC from a trapezoid sum of the same run, 0.11% and 0.34% apart.
     - low
     - None in this step: the difference is far inside the command's comparison and the small-signal second method's 10%, and changing the measure would move every committed capacitance at all six corners. It is named in the closing note of this step.
     - a deck of the capacitance stage run with both sums, 2026-12-21
   * - E3
     - ngspice loads a PWL source whose times go backwards with a warning alone ("non-increasing PWL time points"), which the session's error pattern did not catch.
     - medium
     - The warning voids the session like any error line.
     - ``tests/test_session.py::test_backward_pwl_warning_voids_the_runs``; ``tests/test_searching.py::test_pwl_times_rise_after_time_zero``
   * - E4
     - An input pin's run record without its output voltage stopped the power stage with a bare KeyError.
     - low
     - The energy of every run is read through one function that names the run and the missing value.
     - ``tests/test_input_power.py::test_run_without_its_output_voltage_is_named``
   * - E5
     - The hand figure of the clock gate's setup in OpenSTA always took the rise_constraint of GATE, while OpenSTA reports the edge on the worst path. With the tables of slow_1p08V_125C characterised again, the falling edge of GATE is the worse (147.5 ps against 143.6 ps at 50 ps slews), and the test failed in a CI run on a correct library.
     - low
     - The test reads the edge of GATE on the reported path and takes the rise_constraint for a rising edge and the fall_constraint for a falling one.
     - ``tests/test_flows.py::test_reported_check_is_the_written_table_at_the_slews``

18. Energy at a finer step where a table misses
===============================================

The first publishing run at fast_1p32V_m40C stopped in the power stage. The
CLK to Q rise_power of sg13g2_dfrbpq_2 missed its step convergence by 1.017%
(96.6 ps and 39 fF, 15 ps against 3.75 ps), and with it left out the long
window found no arc of the cell with both tables written. A table that misses
is now run again at half its step before it is left out. One reviewer who had
no part in the change read the requirements and the plan of it; Z7 to Z14 are
its findings. F1 to F3 were found while building, F4 in a report on the
documents.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - At −40 °C the fastest edges make the energy at the 15 ps cap miss a quarter step by just over 1% (sg13g2_dfrbpq_2, CLK to Q rise_power, 1.017%), so the table was left out, and the stage then stopped, because the long window needs a written table.
     - high
     - A table that misses is run again at every grid point and cell centre, every kept side state, at half its step, and held again at a quarter of the new step, up to two rounds (7.5 ps, then 3.75 ps at the cap). Its delay and slew tables keep the delay runs. The table above passed at 7.5 ps with 0.255% (85 transients, 19.3 s of ngspice CPU in a run of the power stage on the publishing run's cache).
     - ``tests/test_energy_step.py::test_table_that_misses_converges_at_half_its_step``, ``test_second_round_just_inside_and_just_past_one_percent``; the publishing run at fast_1p32V_m40C (datasheet section 19.10)
   * - F2
     - ngspice ended one run of that refinement at its own stop with "Timestep too small" (the run of 951.9 ps slew and 240 fF, stop 5.1165 ns, step 7.5 ps), and the same run 0.1 ps longer, or at 7.4 ps, ends normally. Once in about 190000 transients of the two publishing runs.
     - medium
     - A run of the step convergence or a refinement that ends so, at its stop time and nowhere else, is made again with its stop 0.1 ps later, once. The least step reached earlier in a run still fails it.
     - ``tests/test_energy_step.py::test_run_that_ends_at_its_stop_on_the_least_step_is_made_again_later``, ``test_least_step_before_the_stop_fails``, ``test_least_step_at_the_stop_only``
   * - Z7
     - With a table still missing after both rounds, the long window could again find no arc with both tables written, and the stage would stop for every cell of the corner.
     - high
     - Where every pair is left out, the long window holds the largest written energy of any arc alone, against runs of its own edge. A cell with no written table at all still fails by name.
     - ``tests/test_energy_step.py::test_second_point_without_a_pair_holds_the_largest_written_energy`` (both orders), ``test_second_point_without_any_written_table_fails``; ``tests/test_power.py::test_second_method_holds_a_falling_table_alone``
   * - Z8
     - Leaving out one table kept the group with the other edge alone, which a timer reads as zero energy for the missing edge, so the counter's power would read low.
     - high
     - A group with a table that misses goes whole, and each of its tables stands in the pending list by name, the one that missed with its error and the other with its own figure.
     - ``tests/test_energy_step.py::test_table_just_past_one_percent_is_left_out_with_its_error``
   * - Z9
     - The leakage taken off over the window is that of the held state before the edge, while the cell sits in the state after it for most of the window.
     - low
     - None: the held state is the one named, and the difference is small against the limit. At slow_1p08V_125C the counter's eight flip-flops leak 22.7 nW, about 2.8 nW each, so even the whole leakage of a flip-flop over a 5 ns window is 0.014 fJ against CLK to Q energies of 10 to 14 fJ (0.1%).
     - hand figure from the datasheet's section 19.6
   * - Z10
     - The gate holds the mean over side states, so errors of opposite sign in two side states cancel.
     - low
     - None: the written table is that mean, and the gate judges the value that is written.
     - not covered, by design
   * - Z11
     - Q and Q_N share the runs of one event, and a refined table could leave its twin at the old step.
     - medium
     - The two tables of one event hold the same share of the same runs, so they miss together and are refined together from one set of runs. The long window reports the step of its own runs.
     - ``tests/test_energy_step.py::test_table_that_misses_converges_at_half_its_step`` (both tables refined in one session)
   * - Z12
     - Where the step's error is first order, the distance from a quarter-step run is three quarters of the error itself, so a table at 0.99% may be about 1.3% from a converged value.
     - medium
     - None in this step: the gate's bound is the distance from a quarter-step run, as the specification of the step convergence sets it. It is named in the closing note.
     - not covered
   * - Z13
     - The refinement's cost was not given.
     - low
     - Its transients and CPU are counted with the step convergence and given per corner in the datasheet (section 19.10). At the CI sample's corner no table misses, so CI runs none.
     - the publishing runs of the datasheet's section 19.10
   * - Z14
     - A refinement run giving no number could be written into the table at a point the convergence does not hold again, and no case stood at the limit in the second round.
     - medium
     - Every refined energy must be a finite number, or the stage fails by name; the second round is tested just inside and just past 1%.
     - ``tests/test_energy_step.py::test_garbled_energy_of_a_refinement_fails``, ``test_second_round_just_inside_and_just_past_one_percent``, ``test_missing_run_of_a_refinement_fails``
   * - F3
     - A constraint trial read a storage node's level at a time that the deck writes to six digits as the run's own stop (1.1813367 ns against a stop of 1.18134 ns, sg13g2_sdfbbp_1, setup of SCE at typ_1p50V_25C), where ngspice has no value, so the trial failed and the check was left out.
     - medium
     - A read is asked for only where its time, as written, lies before the stop as written. A deck whose reads all lay before the stop is unchanged, so no other search moved.
     - ``tests/test_search_measure.py::test_read_written_as_the_stop_is_not_asked_for``; the publishing run at typ_1p50V_25C (datasheet section 19.11)
   * - F4
     - Not stated: the tables describe the cells before layout; a constraint trial starts from its ``.ic`` state; fast_1p65V_m40C already misses between grid points.
     - medium
     - Stated in datasheet sections 1, 12 and 19.1, README section 3 and the pending row.
     - documents alone
