# Design review: what answers each finding

The findings DR-1 to DR-11 of the first review of the release-1 plan
(*Design review of the release-1 plan*, the project's shared design-review
notes) and the test or run that answers each.  'open' names the part that
will answer it and its row in signoff/pending.  The cases of the second
review are in doc/design_review.rst.

| finding | answer | state |
|---|---|---|
| DR-1 emulator mismatch against the gain row | the engine's spread from the kit's sw_mm_cmim term against the mc_gain Monte Carlo row | open: fumarole:engine:gain_spread, fumarole:bench:mc_gain |
| DR-2 staircase span and settling at the edge | bench integ: packets of Vs (Cs1 + Cs2), 40 steps or more across full scale, settling on the step near the edge | open: fumarole:bench:integ |
| DR-3 a single emulator unit can't be central | tests/test_arrays.py: test_group_centroid_is_central (cfb_p, cfb_n, emu_p, emu_n within 0.5 um of the array centre), test_single_emulator_unit_is_not_central (cs1_p alone is 12.6 um off); CFB's remainder as two point-symmetric P/A rectangles, test_rectangles_hold_k_units_of_area, test_every_capm_has_the_units_perimeter_over_area | answered for cfb_array |
| DR-4 the 1/8-width input-pair fault | pair with a multiple of 16 fingers, faulted figures predicted first | open: fumarole:fault:input_pair_eighth_gain, fumarole:fault:input_pair_eighth_noise |
| DR-5 offset bench measured the emulator's mismatch | bench offset with plates held still; test with unequal emulator units | open: fumarole:bench:offset |
| DR-6 sign-off simulations over the CI time | .ci/run prints the wall time and CPU minutes of every run; the run tally of the plan stands until benches exist | partly: the tally is open with the benches |
| DR-7 Magic extraction of many MiM units | CH, CMFB capacitors and Cc as a few large units (open with cmfb, ota); cfb_array's 262 units extract in 0.8 s (docs/cfb_array.md, signoff run of this commit) | partly: fumarole:cell:cmfb, fumarole:cell:ota |
| DR-8 sizing to tau <= T/10 misses settling | OTA sized from the 2.5 us row with the real feedback factor; T/10 kept as a necessary check with its test | open: fumarole:engine:settling, fumarole:engine:tau_rule |
| DR-9 benches below the simulator's accuracy | tight tolerances, halving test, single-pole stand-in for the settling measure | open: fumarole:bench:integ, fumarole:bench:noise |
| DR-10 the guard-ring fault's phrase on a clean run | fault guard_ring_removed says "guard ring missing"; tests/test_guard.py: test_intact_ring_passes holds a clean run free of the phrase, test_missing_ring finds it; signoff's faults check runs the command on a clean copy first | answered |
| DR-11 own pending rows never went stale | rows under fumarole:, tests/test_pending.py: test_cell_row_is_stale_when_its_layout_exists (and the bench and fault forms), test_own_row_under_a_configuration_name_fails, test_garbled_row_fails_naming_file_and_line, test_repository_pending_list_passes | answered for cell, bench and fault rows; agree rows with fumarole:engine:agreement |
