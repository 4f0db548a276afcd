Second review of the plan: cases
================================

Cases found by reading the plan and the specification (nothing simulated),
each entered here where it held for the plan.  The findings of the first
review, DR-1 to DR-11, and the test or run that answers each are in
docs/design-review.md.

R2-1 The passive CMFB gives positive feedback when vcmfb gates the first stage
------------------------------------------------------------------------------

Held for the plan.  Rising outputs raise vcmfb through the sense capacitors.
Gating the first stage's nfet loads (or its pfet tail) with vcmfb then raises
the outputs further, and the common mode latches at a rail; gating the second
stage's pfet sources has the right sign but leaves a current-loaded first
stage's common mode undefined.  The plan named neither the controlled device
nor an inversion, and the ota bench closes the loop with an ideal element
whose sign suits the OTA, so every ota row would pass.

Rule, in the integrator's description (designs/integrator.py): a rising vcmfb
lowers the output common mode; the ota bench's ideal loop uses that sign; ota
is simulated with cmfb before layout.  Status: not built yet (no ota, no cmfb);
listed as fumarole:case:cmfb_polarity in signoff/pending.

R2-2 No block generates vcmfb_ref
---------------------------------

Held for the plan.  The SC CMFB settles at vcm + (vcmfb needed - vcmfb_ref),
and the needed vcmfb is a gate voltage that moves with process and
temperature.  A fixed or per-corner ideal vcmfb_ref hides that error: at
1.3 V a 150 mV shift takes one end of full scale to 0.10 V or 1.20 V, and the
generator's current stays out of idd_ua.

Rule, in the integrator's description: vcmfb_ref is made on chip from ibias
through a replica of the device that vcmfb controls, is no pin of
cds_integrator, and its current counts in idd_ua.  Status: not built yet;
listed as fumarole:case:vcmfb_ref_on_chip in signoff/pending.
