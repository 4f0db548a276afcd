Design review: cases and their answers
======================================

The table gives you each failing case that the reviews of the plan found, its
severity, the fix or the reason for none, and the test or run that covers it.
You find DR-1 to DR-11 in the shared design-review notes, *Design review of the
release-1 plan*, CM-1 to CM-3 in its section "Review of the common-mode
loop (second round on the changed plan)", and the corrected DR-1 with EM-1 to
EM-4 in its section "Emulator mismatch (third round, on the changed plan)".
R2-1 and R2-2 come from the second review of the plan, a reading of the plan
and the specification with nothing simulated.  DI-1, DI-3 and DI-4 come from
the notes' section "The drawn integrator (fourth round, on section 9 of the plan)".
EX-1 comes from runs of the integrator with the extracted ota, cmfb, cfb_array
and hold_caps inside.
A cell that says "open:" names the row of signoff/pending that keeps the part
not built yet or the figure not met.

.. list-table::
   :header-rows: 1
   :widths: 22 10 36 32

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1 Emulator mismatch too large for the gain row (corrected in the
       third round)
     - Serious
     - The first answer took 0.066 % a unit, the term of the kit's combined
       set, as the kit's only term.
       The ngspice set gives 0.40 % a unit, and with one unit a capacitor the
       worse half's 3 sigma is 1.11 %, over the row.
       Each of Cs1 and Cs2 is now two strings of two units (half the unit's
       sigma, 0.57 % for the worse half at the larger term).
       ``fumarole.models`` reads both terms from the kit's text, and
       ``fumarole size integrator`` prints the spread at each.
       signoff's mismatch samples load the combined set, so the gain_spread
       row will see the smaller term.
     - ``tests/test_models.py`` (200 units drawn by ngspice at tt_mm from each
       set, within 10 % of the term read),
       ``tests/test_loop.py::test_gain_spread_of_the_design_review``,
       ``test_worse_half_variance_against_a_draw`` and
       ``tests/test_spread.py::test_the_larger_term_needs_the_strings``.
       Bench mc_gain's 40 samples at tt give each half's gain a sigma of
       0.024 % (p) and 0.021 % (n) on the schematic, against 0.0245 %
       predicted at the combined set's term (docs/cds_integrator.md).
       The larger term is never sampled: ``fumarole:check:gain_spread_ngspice_set``.
   * - DR-2 The staircase can't span full scale and settling can't start at the edge
     - Serious
     - Packets of Vs (Cs1 + Cs2) make a staircase of 40 steps or more across
       full scale, and settling is measured on the step near the edge.
     - Bench integ: 20 packets from reset, then 42 back across full scale,
       settling on the outward step at each edge, at every corner
       (docs/cds_integrator.md).
       ``tests/test_measure.py::test_quadratic_bow_gives_the_hand_inl`` and
       ``test_settling_takes_the_worse_edge``.
   * - DR-3 A single emulator unit can't have its centroid central
     - Serious
     - Each half's pair Cs1 + Cs2 is the ratio-setting group, placed
       point-symmetric, and CFB's remainder is two point-symmetric rectangles
       matched in P/A.
     - ``tests/test_arrays.py::test_group_centroid_is_central``,
       ``test_single_emulator_unit_is_not_central``,
       ``test_rectangles_hold_k_units_of_area`` and
       ``test_every_capm_has_the_units_perimeter_over_area``.
   * - DR-4 The 1/8-width input-pair fault may not fail the gain row
     - Serious
     - The pair has 96 fingers, and the engine predicted the faulted figures
       before the patch was planted (docs/ota.md, section "The input-pair fault").
     - Fault ``input_pair_eighth_noise`` is caught.
       The gain entry stands as ``integrator:faults:input_pair_eighth_gain``.
   * - DR-5 The offset bench measured the emulator's own mismatch
     - Serious
     - The offset bench runs the clocks with the plates held still, and a test
       with unequal emulator units checks it.
     - ``tests/test_integrator_decks.py::test_unequal_emulator_units_leave_the_offset_alone_with_still_plates``
       (cs1 units 10 % larger, on the cell at tt).
       The stretch row is missed on the switches' mismatch:
       ``fumarole:check:residual_offset_stretch``.
   * - DR-6 Sign-off simulations overran the CI time
     - Serious
     - Benches are merged, and gain_spread and the stretch rows run at fewer
       corners.
       The integrator's sign-off runs with ``-j`` of the cores times its
       faults, at most twice the cores, so that each fault, dropped_cfb_unit's
       120 mc_gain runs among them, gets several cores.  The compiler's two
       faults that need no simulation are judged in signoff/arrays.toml.
       ``.ci/run`` prints the wall time and CPU minutes of every run and each
       sign-off's wall time.
     - The CI runs' wall time and CPU minutes before and after, and the run
       tally in docs/cds_integrator.md, section "Runs".
       ``tests/test_faults.py::test_integrator_signoff_runs_two_simulations_a_core``.
       The drawn input pair takes four sized fingers as one, so that the
       extracted ota bench runs in 32 s at tt, not 50 s, and the drawn
       netlists give each member one line with its finger count
       (docs/ota.md, section "Layout").
       The noise bench is open: ``fumarole:bench:noise``.
   * - DR-7 Magic extraction of about 500 MiM units overran the budget
     - Serious
     - CH and the CMFB capacitors use a few large units, and each Miller
       capacitor of ota is one large unit.
     - cfb_array's 262 units extract in 0.8 s (docs/cfb_array.md, section
       "Figures").
       The cmfb's four capacitors are one 0.2 pF unit each in cmfb_caps,
       18 MiM units with its dummies, signed off in signoff/integrator.toml.
       CH is hold_caps, four 0.5 pF units a side, 24 MiM units with its
       dummies, signed off there too.
       The drawn ota, with its two Miller capacitors of one unit each, and
       the drawn cmfb extract in 2.4 and 1.4 s (``signoff extract``,
       docs/ota.md, section "Layout").
   * - DR-8 Sizing to tau <= T/10 misses the settling row
     - Serious
     - The engine sizes the OTA from the 2.5 us row with the real feedback
       factor and the packet's kick.
       Each corner must settle in its share by the longer of that first cut
       and the large-signal model of the OTA in its network (docs/ota.md,
       section "The settling model").
       T/10 stays a tested necessary check.
     - ``tests/test_loop.py::test_sizing_to_t_over_10_misses_the_row_and_sizing_to_the_row_meets_it``
       and ``test_tau_rule_edges``.
       ``tests/test_transient.py`` holds the model to hand figures, and
       ``make agree`` holds its settling times to ngspice within 25 %.
       Bench integ meets the row at every corner on the schematic, and
       ``tests/test_integrator_decks.py::test_predicted_settling_agrees_with_integ``
       holds the engine's prediction to it at tt.
   * - DR-9 Benches measured below the simulator's accuracy
     - Serious
     - The decks run at tight tolerances: reltol 1e-5 in every bench, and a
       largest step of 10 ns in integ, mc_gain and offset.
     - ``tests/test_hand_checks.py::test_halving_the_tolerances_moves_each_figure_little``
       (ota),
       ``tests/test_integrator_decks.py::test_halving_the_tolerances_moves_each_figure_under_a_tenth_of_its_margin``
       (integ, mc_gain, offset) and
       ``tests/test_measure.py::test_single_pole_settles_in_ln1000_tau``.
       open: ``fumarole:bench:noise``.
   * - DR-10 The guard-ring fault's phrase also printed on a clean run
     - Serious
     - The fault says "guard ring missing", printed only on a miss, and
       signoff's faults check runs the command on a clean copy first.
     - ``tests/test_guard.py::test_intact_ring_passes`` and
       ``test_missing_ring``.
   * - DR-11 Own pending rows never went stale
     - Serious
     - Own rows sit under the name ``fumarole``, and the own checks fail a
       listed row whose item now exists or agrees.
     - ``tests/test_pending.py::test_cell_row_is_stale_when_its_layout_exists``
       (with its bench and fault forms),
       ``test_own_row_under_a_configuration_name_fails``,
       ``test_garbled_row_fails_naming_file_and_line``,
       ``test_repository_pending_list_passes`` and
       ``tests/test_agree.py::test_listed_row_that_agrees_fails``.
   * - R2-1 The passive CMFB gives positive feedback when vcmfb gates the
       first stage
     - Serious
     - vcmfb steals current from the diode that biases the first-stage loads
       (an inverting mirror inside ota), so a rising vcmfb lowers the output
       common mode.
       The ota bench breaks the common-mode loop at vcmfb with the cmfb
       capacitors in place.
     - Bench ota's ``cm_pm_deg`` and ``cm_recover_mv`` at every corner (own
       rows ``cm_loop_pm`` and ``cm_recover`` in signoff/integrator.toml),
       fault ``cm_sign_reversed`` (tests/faults/cm_sign_reversed.patch),
       ``tests/test_ota.py::test_sign_check_on_both_signs`` and
       ``tests/test_hand_checks.py::test_reversed_sign_fails_both_common_mode_rows``.
   * - R2-2 No block generates vcmfb_ref
     - Serious
     - A replica (``replica_tail``, ``replica_pair``, ``replica_load``,
       ``replica_mirror``, ``replica_source`` and ``replica_control`` in
       designs/ota.json) makes vcmfb_ref from ibias.
       It is an output of ota and no pin of cds_integrator, and its current
       counts in the OTA's.
     - ``tests/test_ota.py::test_replica_current_is_counted``,
       ``tests/test_hand_checks.py::test_replica_offset_against_the_bench``
       and the output common mode in bench ota (``cm_recover_mv``).
   * - CM-1 The CMFB refresh in the integrating phase kicks the differential
       output
     - Serious
     - The switched capacitors meet the outputs in phase 1 (cell cmfb).
     - ``tests/test_cmfb.py::test_each_switch_takes_its_phase_and_joins_its_nodes``
       holds the switched capacitors on the outputs in phase 1.
       Bench integ measures settling at both edges and keeps the worse, at
       every corner (``settle_first_us``, ``settle_second_us``).
   * - CM-2 A reset across CFB puts the OTA inputs where the pfet pair starves
     - Serious at ss_cold
     - vicm is made on chip from ibias (``vicm_source`` into ``vicm_resistor``
       in designs/ota.json), and the engine places it inside the pair's input
       window at every corner.
       The reset shorts the outputs and puts CFB's free plates on vicm, each
       path through a gate on rst and one on ph1.
     - ``tests/test_ota.py::test_vicm_inside_the_window_at_every_corner``,
       ``tests/test_integrator.py::test_reset_is_gated_with_phase_one`` and
       bench integ, which holds the reset over two periods at every corner,
       ss_cold among them, from outputs at vcm, and prints the OTA input
       common mode.
       ``tests/test_integrator_decks.py::test_input_common_mode_stays_inside_the_predicted_window``
       at tt.
   * - CM-3 No bench sees the common-mode loop
     - Serious
     - The fix of R2-1, whose ota bench breaks the common-mode loop at vcmfb.
     - As for R2-1.
   * - EM-1 Matched stubs on a floating middle node divide the packet
     - Serious
     - A string's two units stand one over the other across the guard.
       Each contacts its top plate through one via3 at the capm edge that
       faces the guard, and a bridge joins them over their own plates but
       for the guard's crossing.
       A met4 U on the drive net takes the bridge's fringe on the drive side.
       The worst middle node has 0.186 fF to anything but its own plates.
     - ``make check-parasitics`` (Magic with every coupling kept, 0.2 fF a
       node), ``tests/test_parasitics.py`` (cases past each bound and the
       hand calculation) and ``tests/test_arrays.py::test_bridge_lies_over_its_own_plates_but_where_it_crosses_the_guard``.
   * - EM-2 X on met3 bottom plates beside driven met3 plates
     - Serious
     - Every drive-side plate stands in the band's upper row and every X-side
       plate in its lower row, and a met3 guard on the dummy net runs between
       them.
       The drive couples 0.083 fF to X outside the devices in each half.
     - ``make check-parasitics`` (0.1 fF a half) and
       ``tests/test_arrays.py::test_guard_parts_every_drive_plate_from_every_beam_plate``.
   * - EM-3 Series strings longer than two leave a bottom-plate middle node
     - Serious
     - The compiler draws strings of two units only and refuses another
       length with the reason.
     - ``tests/test_arrays.py::test_three_units_in_series_are_refused_with_the_reason``
       and ``test_impossible_series_description_fails``.
   * - EM-4 rshunt is global and hides floating nodes
     - Serious
     - Each deck that holds the emulator sets rshunt to 1e12 ohm.
       An own check holds that the string middle nodes are the only nets
       without a DC path, on the schematic and on signoff's extracted
       netlist.
       signoff's run of signoff/arrays.toml keeps the deck's ``.options``
       line in the deck it writes.
     - ``make check-floating``, ``tests/test_floating.py`` and
       ``tests/test_arrays.py::test_ngspice_ratio_at_each_corner``, which
       fails on a singular matrix.
   * - DI-1 Charge at the OTA input weighs M times charge at X
     - Serious
     - The integrator's switches are drawn as arrays, the hold gates in
       their own array.
       The top cell, with the hold gates and hold_caps against the OTA's
       input pair and the coupling check weighting the OTA input by M, is
       not drawn yet.
     - ``tests/test_integrator.py::test_each_gate_stands_once_in_its_roles_array``.
       open: ``fumarole:cell:cds_integrator``.
   * - DI-3 The middle-node bound was measured on the array alone
     - Minor
     - Not fixed yet.
       The middle-node row is held on cfb_array alone until the top cell,
       with its met5 keep-out over every bridge, is drawn.
     - ``make check-parasitics`` on cfb_array.
       open: ``fumarole:cell:cds_integrator``.
   * - DI-4 The drive row leaves its offset share unbudgeted
     - Minor
     - The drive gates of each half stand as mirrored twins in one array a
       device kind, half n the mirror of half p.
       The plates' routes in the top cell are not drawn yet.
     - ``tests/test_integrator.py::test_switch_array_mirrors_half_n_from_half_p``.
       open: ``fumarole:cell:cds_integrator``.
   * - EX-1 The reset's charge moves vicm, and hold_caps' unequal parasitics
       split the halves
     - Serious
     - Not fixed yet.
       docs/cds_integrator.md states both cases as failing.
     - open: ``integrator:spec:settling`` and ``integrator:spec:gain_spread``.
