# Design review: what answers each finding

The findings DR-1 to DR-11 of the first review of the release-1 plan
(*Design review of the release-1 plan*, the project's shared design-review
notes) and the test or run that answers each.  'open' names the part that
will answer it and its row in signoff/pending.  The cases of the second
review are in doc/design_review.rst.

| finding | answer | state |
|---|---|---|
| DR-1 emulator mismatch against the gain row | `loop.gain_spread` from the kit's sw_mm_cmim term; tests/test_loop.py: test_gain_spread_of_the_design_review (0.066 % a unit, the worse half's 3 sigma 0.19 %), test_worse_half_variance_against_a_draw; the comparison with the mc_gain Monte Carlo row waits for that bench | partly: fumarole:bench:mc_gain |
| DR-2 staircase span and settling at the edge | bench integ: packets of Vs (Cs1 + Cs2), 40 steps or more across full scale, settling on the step near the edge | open: fumarole:bench:integ |
| DR-3 a single emulator unit can't be central | tests/test_arrays.py: test_group_centroid_is_central (cfb_p, cfb_n, emu_p, emu_n within 0.5 um of the array centre), test_single_emulator_unit_is_not_central (cs1_p alone is 12.6 um off); CFB's remainder as two point-symmetric P/A rectangles, test_rectangles_hold_k_units_of_area, test_every_capm_has_the_units_perimeter_over_area | answered for cfb_array |
| DR-4 the 1/8-width input-pair fault | pair of 80 fingers; `fumarole predict designs/ota.json --pair-fingers 10` predicted the faulted figures before the patch was planted (docs/ota.md); entry input_pair_eighth_noise is caught, input_pair_eighth_gain is not, as predicted | answered; the gain entry stands as integrator:faults:input_pair_eighth_gain |
| DR-5 offset bench measured the emulator's mismatch | bench offset with plates held still; test with unequal emulator units | open: fumarole:bench:offset |
| DR-6 sign-off simulations over the CI time | .ci/run prints the wall time and CPU minutes of every run; the run tally of the plan stands until benches exist | partly: the tally is open with the benches |
| DR-7 Magic extraction of many MiM units | CH and the CMFB capacitors as a few large units (open with cmfb); each Miller capacitor of ota is one 35.37 um square (designs/ota.json); cfb_array's 262 units extract in 0.8 s (docs/cfb_array.md) | partly: fumarole:cell:cmfb, fumarole:cell:ota |
| DR-8 sizing to tau <= T/10 misses settling | the engine sizes the OTA from the 2.5 us row with the real feedback factor and the packet's kick (docs/ota.md); tests/test_loop.py: test_sizing_to_t_over_10_misses_the_row_and_sizing_to_the_row_meets_it, test_tau_rule_edges; the integ bench that measures the row is open | partly: fumarole:bench:integ |
| DR-9 benches below the simulator's accuracy | benches/ota.sp at reltol 1e-5; tests/test_hand_checks.py: test_halving_the_tolerances_moves_each_figure_little, test_settling_measure_on_a_single_pole_stand_in (the agreement's settling measure, ln(1000) tau within 2 %) | partly: fumarole:bench:integ, fumarole:bench:noise |
| DR-10 the guard-ring fault's phrase on a clean run | fault guard_ring_removed says "guard ring missing"; tests/test_guard.py: test_intact_ring_passes holds a clean run free of the phrase, test_missing_ring finds it; signoff's faults check runs the command on a clean copy first | answered |
| DR-11 own pending rows never went stale | rows under fumarole:, tests/test_pending.py: test_cell_row_is_stale_when_its_layout_exists (and the bench and fault forms), test_own_row_under_a_configuration_name_fails, test_garbled_row_fails_naming_file_and_line, test_repository_pending_list_passes | answered; agree rows are judged by `make agree`, tests/test_agree.py holds a listed row that now agrees failing with 'remove the row' |
