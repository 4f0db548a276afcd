# ota: the integrator's two-stage Miller OTA

The OTA of the CDS integrator is sized by the project's engine from the
specification and drawn later by the array compiler.  You size it with
`make sizing`, which writes `build/sizing/ota.json` and the report
`build/sizing/ota.txt`.  The committed description `designs/ota.json` is a
copy made by `make update-sizing`, and signoff's rebuilt check holds it equal
to the sizing of every run.  The netlister turns it into
`build/spice/ota.spice` (committed as `views/spice/ota.spice`).  The same code
sizes a second OTA, `designs/ota2.json`, for the agreement check.

## Ports

| port | direction | what |
|---|---|---|
| inp, inn | in | differential input; inp drives outp without inversion |
| outp, outn | out | differential output |
| vcmfb | in | common-mode control; a rising vcmfb lowers the output common mode |
| vcmfb_ref | out | the replica's vcmfb, the reference of the cmfb cell |
| vicm | out | the input common mode, the reference of the integrator's hold capacitor |
| ibias | in | bias current into an nfet diode, 0.25 uA |
| vdda, vssa | supply | 1.3 to 1.5 V; the n-wells sit on vdda, the p-substrate on vssa |

vcmfb_ref and vicm are made inside the cell from ibias.  They are outputs
for the cells beside ota, no bench drives them, and cds_integrator will have
no pin for them.

## Circuit

A pfet_01v8_lvt input pair with a pfet tail feeds nfet current-source loads.
Each first-stage output drives an nfet common-source second stage with a pfet
current source.  A MiM Miller capacitor with a res_xhigh_po nulling resistor
joins each first-stage output to its output.  Every current comes from
ibias: ibias enters an nfet diode, one nfet mirror feeds the pfet diode
`bias_p`, and the pfet sources mirror that diode finger for finger.  Every
finger is 2 um wide except the two feeds.

| device | model | fingers | W um | L um | drain gate source body |
|---|---|---|---|---|---|
| bias_n | nfet_01v8_lvt | 1 | 2 | 4 | ibias ibias vssa vssa |
| bias_mirror | nfet_01v8_lvt | 1 | 2 | 4 | vbp ibias vssa vssa |
| bias_p | pfet_01v8_lvt | 1 | 2 | 2 | vbp vbp vdda vdda |
| tail | pfet_01v8_lvt | 10 | 2 | 2 | tail vbp vdda vdda |
| pair_p, pair_n | pfet_01v8_lvt | 96 | 2 | 2 | d1p/d1n inp/inn tail vdda |
| load_p, load_n | nfet_01v8_lvt | 5 | 2 | 4 | d1p/d1n vbn vssa vssa |
| cm_source | pfet_01v8_lvt | 1 | 2 | 2 | vbn vbp vdda vdda |
| cm_feed | pfet_01v8_lvt | 1 | 1 | 4 | vbn vbp vdda vdda |
| cm_diode | nfet_01v8_lvt | 1 | 2 | 4 | vbn vbn vssa vssa |
| cm_control | nfet_01v8_lvt | 1 | 2 | 4 | vbn vcmfb vssa vssa |
| stage2_p, stage2_n | nfet_01v8_lvt | 12 | 2 | 1 | outp/outn d1p/d1n vssa vssa |
| source_p, source_n | pfet_01v8_lvt | 8 | 2 | 2 | outp/outn vbp vdda vdda |
| replica_tail | pfet_01v8_lvt | 1 | 2 | 2 | replica_tail vbp vdda vdda |
| replica_pair | pfet_01v8_lvt | 19 | 2 | 2 | replica_drain vicm replica_tail vdda |
| replica_load | nfet_01v8_lvt | 1 | 2 | 4 | replica_drain replica_drain vssa vssa |
| replica_mirror | nfet_01v8_lvt | 1 | 2 | 4 | vcmfb_ref replica_drain vssa vssa |
| replica_source | pfet_01v8_lvt | 1 | 2 | 2 | vcmfb_ref vbp vdda vdda |
| replica_feed | pfet_01v8_lvt | 1 | 1 | 4 | vcmfb_ref vbp vdda vdda |
| replica_control | nfet_01v8_lvt | 1 | 2 | 4 | vcmfb_ref vcmfb_ref vssa vssa |
| vicm_source | pfet_01v8_lvt | 1 | 2 | 2 | vicm vbp vdda vdda |

| device | model | size | value at the typical corner |
|---|---|---|---|
| miller_p, miller_n | cap_mim_m3_1, top plate on the resistor | 34.20 um square | 2.360 pF |
| null_p, null_n | res_xhigh_po_0p35 | L 2.79 um | 20.4 kohm |
| vicm_resistor | res_xhigh_po_0p35 | L 226 um | 1.667 Mohm |

The pair's finger count is a multiple of 16, so that the input-pair fault
below can take an eighth of it.

### Common-mode input

The loads take their gate voltage from `cm_diode`, which `cm_source` feeds
with one unit of current.  `cm_feed`, a pfet twice as long and half as wide
as a unit, feeds a fraction of a unit more, and `cm_control`, driven by
vcmfb, takes that fraction.  A rising vcmfb therefore lowers the loads'
gate, the loads sink less, the first stage rises and the second stage pulls
both outputs down.  That is the sign the SC common-mode loop needs.  Gating
the loads or the tail with vcmfb directly would raise the outputs and latch
them at a rail.  The fault cm_sign_reversed below plants that case.

The fraction sets the common-mode loop's gain, whose crossover must stay
well under the second stage's pole and the pole at vbn.  The engine takes
the fewest diode units, then the widest feed of 2, 1.5, 1 and 0.5 um, that
keeps the predicted margin at 55 degrees at every corner.
tests/test_ota.py prints the margins of the wider feeds, each under 55.

### References on chip

vcmfb_ref comes from a replica of one half's first stage at one tail unit:
`replica_tail` and `replica_pair` (its gate on vicm) feed the diode
`replica_load`, which runs at the loads' current density, and
`replica_mirror`, `replica_source`, `replica_feed` and the diode
`replica_control` copy the common-mode path.  vcmfb_ref is therefore the
vcmfb at which the first stage balances, the state in which the outputs sit
at vcm.  The replica draws three units and a feed.

vicm is one mirrored unit (`vicm_source`) through `vicm_resistor`.  It
follows the resistor's corner, so it sits highest at the high-resistance
corners.  The engine chooses the resistor's length so that vicm keeps the
most room in the pair's input window over the corners.  ngspice applies no
temperature coefficient to res_xhigh_po (see the device tables below), so
in silicon vicm would also move with temperature.

## How the engine sizes it

`fumarole size integrator` (src/fumarole/ota.py) takes the loop's needs from
specs/integrator.toml and the binding rows of
signoff/integrator.limits.toml.  The report prints each requirement with the
equation it comes from and the predicted figures at each corner.  The steps
are these.

1. The feedback factor of the integrating phase comes from CFB, the beam's
   1.5 pF, Cs1 + Cs2, a 2 pF CH and the pair's input capacitance
   (`loop.feedback_factor`).  It is 0.595.
2. The packet lands on the beam node before the OTA answers.  It shares
   itself among every capacitor there and kicks the output the wrong way, so
   the output starts 3.57 steps from its final value, not one
   (`ota.kick`).
3. Slew plus two-pole settling to 0.1 % in 60 % of the 2.5 us row, with the
   second pole 2.5 times above the crossover, asks the crossover
   (`loop.settling_requirements`).  This is the first cut.  The rest of the
   row is left to the switches and the common-mode loop.  The engine raises
   the crossover until every corner settles in that share, by the longer of
   the first cut and the large-signal model (section "The settling model").
4. The pair's white noise may take 35 % of the noise budget, which sets its
   gm.  The tail current follows from gm/ID at two thirds of its
   weak-inversion peak at the typical corner, rounded up to whole units.
5. The Miller capacitor gives the UGF at the corner with the least gm1.
6. The second stage's gm puts the second pole where step 3 placed it.  Its
   finger count is the least that keeps a first vicm of 0.40 V 50 mV above
   the lower edge of the pair's input window at every corner, since its gate
   voltage is the pair's drain voltage.
7. The nulling resistor is centred on 1/gm6 over the corners.  The zero then
   sits as far into the right half plane at one corner as into the left at
   another.  A left-half-plane zero near the UGF leaves a slow doublet in the
   settling.
8. The pair is widened by 16 fingers while the predicted noise exceeds 80 %
   of the row at any corner, and the whole sizing repeats until the input
   capacitance settles.
9. The common-mode path takes the fewest diode units and the widest feed
   whose loop keeps 55 degrees of predicted margin at every corner, 10
   degrees over the own row cm_loop_pm.  The engine refuses a description
   whose vcmfb raises the outputs (`ota.cm_sign` traces the sign through the
   devices).
10. vicm_resistor takes the length that leaves vicm the most room in the
   pair's window over the corners, and vicm must stay 50 mV inside it at
   every corner.
11. The OTA, its replica and vicm may draw at most 80 % of the 12 uA row at
   any corner.  The cmfb draws only its switching charge, and the rest is
   margin.

The second OTA (`fumarole size ota2`) follows the same steps for a plain SC
integrator with specs/ota2.toml.  Its 0.5 V steps make it slew, so it may
spend up to half of its settling time slewing.  Its whole current limit is
the OTA's, less a tenth as margin.

### Where the plain sizing misses a limit

The steps above are the plain sizing, and the engine keeps it whenever its
predictions meet every limit at every corner.  Both committed OTAs are plain
sizings.  Where the plain sizing misses a limit, the engine moves the choices
that act on that limit and sizes again, the candidate whose parent missed
least first, for at most 24 candidates (`ota.size`).

| missed limit | choices moved |
|---|---|
| noise | the pair's length (0.5, 1, 2, 4 um), the white noise's share of the budget down to 0.1 |
| gain | the pair's length |
| settling | the settling share down to 0.4, the slew share down to 0.2, the second stage's inversion |
| supply current | the unit current down to a quarter; where the second stage takes most of it, also the settling share, the slew share both ways, the second stage's inversion and the second pole's ratio down to 2 |
| common-mode recovery | the next common-mode path that keeps the margin |
| vicm window | vicm up to 0.6 V, the second stage's largest finger count, its inversion |

A faster crossover asks a wider second stage, whose own capacitance pulls
its pole down.  When one more speed-up settles slower, the engine returns to
the fastest sizing it had and lets the limit itself judge it.

When no candidate meets every limit, `fumarole size` stops with the binding
limit, its corner, the best figure reached and what ran out.  Where every
candidate draws more than its share, the limit that sets the current binds:
the noise where the pair's tail takes more than the second stage, the
settling otherwise.  A candidate that stops at the common-mode margin counts
here too, with the current of its first common-mode path, since a pair sized
past the share loads the common-mode loop as well.  Where the share would
still meet that limit, the current itself binds and the search's choices
ran out.  An example is the family's case infeasible_noise_at_3ua, from the
CI run of commit 7a59e6c:

    infeasible_noise_at_3ua: noise binds at ss_hot: best 31.9 nV/sqrt(Hz) against at most 40
    on 15.67 uA against a share of 2.70 uA; supply current: 2.70 uA gives gm1 at most 11.7 uS
    at ss_hot; noise needs 62.2 uS (5 candidates tried)

### Sizing a new OTA

You size an OTA for your own switched-capacitor integrator without editing
the code.  Write its specification in the form of specs/ota2.toml and give
the file to the engine.

    make tables
    .venv/bin/python -m fumarole size path/to/third.toml --out build/sizing

The cell takes the file's stem as its name, so the stem must be a cell name
of letters, digits and underscores.  The engine writes third.json and the
report third.txt.  `fumarole netlist build/sizing/third.json --out
build/spice/third.spice` writes its subcircuit.

### The family of specifications

tests/cases/ota_family/ holds fourteen specifications in the form of
specs/ota2.toml.  Their clocks run from 50 to 250 kHz, their capacitors from
half to twice ota2's, their settling limits from 1 to 3 us and their current
limits from 3 to 20 uA.  Each file's [case] table says whether the engine must
size it or refuse it, and for a refusal the binding limit and the reason.
Two are infeasible on purpose.  infeasible_noise_at_3ua asks 40 nV/sqrt(Hz)
on 3 uA, and infeasible_swing_past_supply asks 2.5 Vpp of differential swing
from a 1.3 V supply.

`make check-family` (`python -m fumarole.checks.family`) sizes every case
into build/family/ and prints a table.  A sizing must meet every predicted
limit at every corner again when the check reads it back.  A feasible case
that is refused, an infeasible one that sizes, or a refusal on another limit
is a miss.  A miss stands in signoff/pending as `fumarole:family:CASE`, and a
listed case that meets its expectation fails the check.  In the CI run of
commit 7a59e6c, 13 of the 14 cases meet their expectation.  slow_clock is
refused at 2.83 uA against its 2.70 uA share and
stands listed.  Its second stage takes whole units of the 125 nA bias, and
half the unit current takes the pair's source 1.02 V below its body at
ff_hot, past the pfet tables' 1 V.

`make agree` compares three of the sized cases, fastest_clock, large_caps
and low_noise, with ngspice as it compares the two OTAs.

## Layout

`fumarole layout designs/ota.json` (src/fumarole/ota_layout.py) draws the
OTA from its sized description.  It groups the transistors into arrays of
one kind, W and L, compiles each with the MOS compiler (docs/mos_arrays.md),
draws the three resistors as res_xhigh_po chains (docs/res_arrays.md) and the
two Miller capacitors as single MiM devices in their own p+ rings.  It then
places them in three rows and routes each pin into the channel beside its
row (src/fumarole/assembly.py).  The command writes the drawn netlist
build/spice/ota.spice, build/gds/ota.gds and build/lef/ota.lef.  The drawn
netlist is the one that signoff's lvs and the benches on the schematic take.
It gives each array's members one line each, with the finger count as `m`,
and each set of dummies on the same nets one line.  It leaves out the dummies
with every terminal on the rail and writes each resistor as the sizing's one
device, since lvs drops shorted dummies and merges the drawn segments in
series.  Each dummy or segment left in costs the simulations as much as a
transistor: with the vicm resistor's ten segments and the shorted dummies,
an mc_gain run took 18.9 s alone at tt, and 12.5 s with one resistor in
their place.
`fumarole netlist` still writes the sizing's netlist, which `make agree`
simulates.

| row | array | devices | pattern | fingers (dummies) | size um |
|---|---|---|---|---|---|
| 0 | ota_loads | load_p, load_n | interdigitated | 10 (4) | 63.8 x 7.8 |
| 0 | ota_stage2 | stage2_p, stage2_n | cross-quad, 2 rows | 24 (4) | 24.6 x 14.8 |
| 0 | ota_mirrors | bias_n, bias_mirror, cm_diode, replica_load, replica_mirror | interdigitated, not centred | 5 (6) | 53.0 x 10.8 |
| 0 | ota_controls | cm_control, replica_control | interdigitated, not centred | 2 (3) | 25.9 x 8.4 |
| 1 | ota_pair | pair_p, pair_n | cross-quad, 2 rows, 8 um fingers | 48 (4) | 66.8 x 26.9 |
| 1 | ota_sources | tail, source_p, source_n | interdigitated | 26 (2) | 67.9 x 8.5 |
| 1 | ota_biases | bias_p, cm_source, replica_tail, replica_source, vicm_source | interdigitated, not centred | 5 (6) | 29.7 x 9.7 |
| 1 | ota_replica | replica_pair | interdigitated | 19 (3) | 54.2 x 7.3 |
| 1 | ota_feeds | cm_feed, replica_feed | interdigitated, not centred | 2 (3) | 25.2 x 6.9 |
| 2 | ota_null_p, ota_null_n | null_p, null_n | one 2.79 um segment each | 1 (4) | 5.7 x 10.7 |
| 2 | ota_vicm_resistor | vicm_resistor | ten 22.6 um segments | 10 (4) | 13.2 x 29.7 |
| 2 | ota_miller_p, ota_miller_n | miller_p, miller_n | one MiM each, 34.2 um | 1 | 37.6 x 40.2 |

The arrays lie turned by a quarter, their pins at the bottom.  The sizes in
the table are the arrays' own, before the turn.  The cell is 124.07 x
202.33 um, 25,103 um2, as `fumarole layout` reports it.

Three choices depart from the plain plan.
- The first-stage loads are interdigitated, not a cross-quad.  The sizing
  gives them five fingers each and a cross-quad needs a multiple of four, so
  their odd fingers stand side by side at the middle.
- The bias devices of one finger share arrays that are not centred.  Their
  centroids move off the centre by a few pitches, which costs a mirror
  ratio a fraction of a percent from a gradient and nothing from mismatch.
- The pair draws four sized fingers as one 8 um finger, 24 a member where
  the sizing has 96 of 2 um.  The total width is the same and lvs merges
  parallel fingers, but a simulation pays for every drawn finger: with 192
  of them one extracted ota bench run took 50 s alone at tt, and with 48 it
  takes 32 s.  The sizing's netlist took 5.2 s a run on average in the spec
  check of commit c8af128's CI run.  The extracted figures move little
  (68.97 to 69.44 dB of gain at tt, the noise within 0.1 %).  A pair of many
  fingers that does not fold would take four rows.  Eight rows would leave
  its middle fingers more than 15 um from the n+ ring (LU.3), so four is the
  most.

A channel holds one met3 track for each net that leaves a row there.  A pin
comes into the channel on met2 and meets its track through a via2.  A net
that leaves in two channels joins its tracks on a met4 spine right of the
rows.  Each port has a met3 pin at the cell's left edge.

## Figures at each corner

The predicted figures come from `fumarole size integrator` (build/sizing/ota.txt)
for this commit.  The simulated ones come from benches/ota.sp on the
extracted ota and cmfb, in the signoff run of this commit (`signoff run
signoff/integrator.toml`, its runs under `build/signoff/integrator/spec/ota/`).
The bench sets the inputs about the OTA's own vicm, loads each output with
the 3.01 pF that it drives in the integrating phase, and holds the output
common mode at 0.65 V with an ideal loop of the block's sign, referred to the
OTA's vcmfb_ref.  A servo that acts only at DC nulls the differential offset
of a mismatch sample.

| corner | gain dB, predicted | gain dB, schematic | gain dB, extracted | noise nV/sqrt(Hz), predicted | noise, schematic | noise, extracted | UGF MHz, extracted | phase margin, extracted | current uA, predicted |
|---|---|---|---|---|---|---|---|---|---|
| tt | 68.8 | 69.0 | 69.4 | 55.3 | 54.5 | 54.5 | 1.417 | 53.4 | 8.38 |
| ss_hot | 69.2 | 69.3 | 69.8 | 63.4 | 62.9 | 62.9 | 1.165 | 54.2 | 8.29 |
| ss_cold | 68.0 | 68.0 | 68.2 | 48.4 | 48.4 | 48.9 | 1.258 | 64.8 | 7.90 |
| ff_hot | 68.1 | 68.5 | 69.5 | 61.0 | 59.6 | 59.7 | 1.521 | 43.1 | 8.74 |
| ff_cold | 68.0 | 68.2 | 68.5 | 45.4 | 44.5 | 44.9 | 1.765 | 52.3 | 8.44 |
| sf_cold | 67.9 | 67.9 | 68.1 | 48.2 | 48.3 | 48.7 | 1.366 | 58.4 | 7.93 |
| fs_hot | 65.9 | 66.6 | 68.7 | 61.9 | 60.9 | 61.1 | 1.343 | 48.9 | 8.69 |

The schematic columns come from the signoff run of the commit before the
layout, on the sizing's netlist.  The extracted phase margin lies 4.9 to 6.1
degrees under the schematic's at every corner, which no row judges; the
integrator's settling row holds it (docs/cds_integrator.md).

The predicted current counts ibias, every mirror branch, the replica and
vicm.  The bench adds nothing, since ibias comes from the same supply.

The common-mode loop, broken at vcmfb with the cmfb in place (docs/cmfb.md):

| corner | vicm V | window V | loop dB, predicted | loop dB, extracted | UGF kHz, predicted | UGF kHz, extracted | margin deg, predicted | margin deg, extracted | recovery mV, predicted | recovery mV, extracted |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.442 | 0.107 to 0.817 | 67.3 | 68.5 | 479 | 507 | 64.5 | 60.0 | 4.14 | 1.23 |
| ss_hot | 0.501 | 0.162 to 0.743 | 67.5 | 68.3 | 392 | 401 | 66.4 | 62.5 | 4.46 | 1.66 |
| ss_cold | 0.489 | 0.000 to 0.591 | 68.7 | 69.6 | 572 | 579 | 64.2 | 58.4 | 2.72 | 1.19 |
| ff_hot | 0.391 | 0.202 to 1.029 | 66.3 | 67.9 | 454 | 503 | 62.6 | 56.9 | 5.34 | 0.33 |
| ff_cold | 0.382 | 0.037 to 0.875 | 66.5 | 68.2 | 602 | 665 | 62.1 | 56.5 | 3.83 | 0.19 |
| sf_cold | 0.429 | -0.112 to 0.535 | 68.6 | 69.3 | 644 | 628 | 59.4 | 54.3 | 2.79 | 1.12 |
| fs_hot | 0.455 | 0.353 to 0.924 | 66.4 | 68.4 | 399 | 458 | 66.4 | 59.7 | 5.24 | 1.02 |

vicm and the window are the engine's.  vicm keeps at least 102 mV from the
nearer edge at every corner, 52 mV more than the engine's margin.  The
predicted recovery is the replica's offset, vcmfb needed less vcmfb_ref
(-2.3 to -4.9 mV), plus what ten refreshes leave of the 0.3 V start.  The
offset alone agrees with the bench's operating point, where the ideal loop
leaves the outputs at vcm plus the offset: -3.70 mV from the engine against
-3.02 mV in the bench at tt (tests/test_hand_checks.py,
test_replica_offset_against_the_bench).  The prediction leaves out the charge
that the cmfb's switches inject, which in the clocked bench partly cancels
the offset, so the extracted cells' recovery reads 0.2 to 1.7 mV.  The loop's gain,
crossover and margin are held to the bench at tt by
test_common_mode_loop_gain_against_the_bench in the same file.

The rows ota_dc_gain (at least 60 dB) and ota_noise (at most 80 nV/sqrt(Hz))
and the own rows cm_loop_pm (at least 45 degrees) and cm_recover (at most
10 mV) are met after extraction at every corner.

The stretch rows psrr and cmrr are measured on 40 mismatch samples at tt,
on the extracted cells, where every drawn finger draws its own mismatch.
On the schematic the kit's mismatch terms divide by the device's multiplier
`mult`, so the netlisters write it beside `m` on every many-finger device,
and a sample draws the whole device's mismatch.  tests/test_hand_checks.py holds the input
pair's threshold difference over 40 samples to the kit's term over
sqrt(w l mult) (test_input_pair_threshold_mismatch_against_the_kit).  In
signoff's run of this commit psrr spans 76.0 to 128.4 dB (none under 70) and
cmrr 76.0 to 119.6 dB (9 samples under 80).  On the schematic, before the
layout, they spanned 76.0 to 130.5 dB and 75.6 to 121.7 dB (8 under 80).
Before `mult` was written, each sample gave a many-finger device one
finger's mismatch, and the same rows read 69.0 to 116.6 dB and 68.0 to
109.6 dB.  The same 40 samples, run with
`signoff sim signoff/integrator.toml ota --samples 40`, move the output common
mode after recovery by up to 26.4 mV, 33.4 mV before (cm_recover has no
mismatch samples).  The feed's fraction of a unit makes vcmfb_ref sensitive
to the mismatch of the unit mirrors.

## Device tables

`make tables` characterises nfet_01v8_lvt and pfet_01v8_lvt with ngspice at
the seven corners into build/devices/ (never committed).  Each table holds
ID/W, gm, gds, cgg, cgd and the gate-referred noise at 10 kHz per um of
width, on a 2 um finger, over L, VGS (10 mV steps), 14 VDS points and 4 VSB
points.  Lookups interpolate in VGS, VDS and VSB at the table's lengths only.
One ngspice run per device and corner, 14 in all, runs on its own core with
one thread.  The build time is printed at its end.  tests/test_devices.py
holds a grid point within 0.001 % and an off-grid point within 1 % (4 % for
gds near the saturation edge) of a fresh operating point, and the noise
within 1 % of a fresh `.noise`.

The tables give the intrinsic cgd.  The overlap capacitance (about
0.24 fF/um a side) is not in them, so the engine's input capacitance is a
few percent low.

## Agreement with ngspice

`make agree` (`fumarole agree`) compares, for this OTA, ota2 and three sized
cases of the family at every corner, the engine's input-pair gm, UGF, 0.1 %
settling time and input noise at 10 kHz with ngspice on the sized netlist.  The settling run places the OTA
in its switched-capacitor network with ideal switches, and ideal sources
hold vicm at its typical value and the common mode.  ngspice starts its
operating point at the engine's (`benches.nodesets`), since with the replica
and vicm it otherwise wandered into gmin stepping at some corners.  The
tolerance is the 25 % of specs/agreement.toml.  A miss must stand in
signoff/pending as `fumarole:agree:DESIGN/CORNER/QUANTITY`, and a listed row
that agrees fails the check.  CI prints the whole table.  In the `make agree`
run of this commit's CI, all 140 quantities agree.  Every gm, UGF and
noise figure lands within 7 %, and every settling time within 13 %.

### The settling model

The engine predicts the settling time with a large-signal model of the OTA
in its network (`transient.settling`).  It solves both halves in time, with
these parts.

| part | in the model |
|---|---|
| network | each half's CFB, sense, beam and hold capacitors as the agreement bench places them, and the load on each output |
| step | the packet lands on the summing node and shares itself among the capacitors there before the OTA answers |
| input pair | the tail current times tanh(gm1 vid / I_tail), into the first stage's node and its capacitance |
| Miller branch | Cc behind the nulling resistor at the corner's res_xhigh_po value |
| second stage | a device current of ln(1 + e^u)^2, fitted to gm6/ID at its bias, against a fixed source of the bias current |
| conductances | gds1 + gds3 on the first stage's node, gds6 + gds7 on each output |

The kick therefore moves the output and the first stage's node together
through Cc, and the second stage pulls the output back at its own rate.  The
pair's current compresses gradually as its input leaves the linear range,
and the class-A second stage pulls an output down harder than its source
pulls the other up.  The settling time runs to the last exit from 0.1 % of
the value at the end of the phase, as the agreement bench measures it, since
the finite gain leaves the output short of the ideal step.  The model holds
no common-mode loop.  The outputs' common mode settles through the second
stage's own Miller loop.

The sizing still asks the crossover from the first cut: slew, then two
poles started at the kicked error (`loop.settling_requirements`).  A draft
must then settle in its share at every corner by the longer of the first cut
and the model (`ota.sizing_settling`).  ota2 sizes the same by either form.
This OTA is set by the first cut at ff_hot, where the first cut is the
longer.  Sized by the model alone, this OTA would take seven second-stage
units instead of eight and 7.86 uA instead of 8.38 uA at tt, and settle in
1.45 us at its slowest corner against the 1.5 us share.  Its second stage
would take 11 fingers, which the drawn cross-quad can't hold, and the drawn
OTA and the integrator would need a new sign-off.

### The settling model against the waveform

`python -m fumarole.settling_study DESIGN CORNER...` runs the agreement bench
at each corner and prints the last instant the settling waveform lies
outside each error level.  Beside it stand the model's waveform and the
first cut's.  Before this model, the first cut was the prediction.

In the bench the packet kicks ota2's output 1.545 steps from its final value
and this OTA's 3.557 steps, within the first 1.3 ns (ff_hot and tt).  The
first cut's kick gives 1.503 and 3.512.  The second stage pulls the output
back inside one step after about 112 ns in both, while the slow mode has hardly
begun.  The first cut starts the whole two-pole response at the kicked
error instead, and it switches from slewing to linear settling where the
pair's current compresses gradually.  The model follows the kick to 1.554
and 3.595 steps and comes back inside one step at 118 and 112 ns.

The table gives the settling errors against ngspice before and after the
model, as counts of the seven corners within 15 % and the worst error.  The
times before are the first cut's (`Prediction.first_cut`), the prediction of
commit 6815ea2, on the same sizings.  ngspice's times and the model's come
from the `make agree` run of this commit's CI.

| OTA | within 15 %, before | worst, before | within 15 %, after | worst, after |
|---|---|---|---|---|
| ota | 7 | -14.2 % at ss_hot | 7 | +3.2 % at fs_hot |
| ota2 | 4 | +24.5 % at ff_hot | 7 | -12.3 % at tt |
| fastest_clock | 2 | +25.9 % at ff_cold | 7 | +3.6 % at ff_cold |
| large_caps | 1 | +32.9 % at tt | 7 | +5.1 % at tt |
| low_noise | 5 | -18.3 % at ss_cold | 7 | -9.3 % at sf_cold |

All 35 settling times lie within 15 %, against 19 before.  The outputs'
conductances damp the last ringing lobe near the 0.1 % band.  Without them,
in the model of commit eb0ca83, five times ran 16 to 23 % long.  Their last
lobe peaked at 0.14 to 0.18 % of the step, where ngspice's stays under
0.1 %.  The 0.1 % time is sensitive to such a lobe, so
the settling study prints every level from 50 % down.  ota2 at tt, the worst
after, crosses 50 %, 1 % and 0.2 % within 3 % of ngspice.  At 5 % and at
0.1 % ngspice's waveform has one more lobe outside the band than the
model's, so its last 0.1 % comes 0.15 us later.

The agreement bench holds the common mode with an ideal loop of 0.3 V/V
(`benches.CM_GAIN`), and its gain moves the cold corners' times.  With the
study's option `--cm-gain`, ota2's sizing at ss_cold settles in 1.130, 1.202
and 2.371 us at 0.03, 0.3 and 3 V/V.  The model leaves out a common-mode loop
and lands 4.3 % short of the 0.3 V/V run there.  The bench's ideal loop is
not the cmfb that the integrator uses, and a model that copies it would
predict the bench and not the circuit.

At each OTA's own sense share, 0.92 to 0.96 V/V, the loop is stiffer, and
the model misses more.  Run so with `--cm-gain`, 33 of the 35 times stay
within 15 % of the model.  low_noise at sf_cold (`--cm-gain 0.9169`) settles
in 1.488 us against the model's 1.106 us, and its output overshoots by 0.232
steps against the model's 0.108.  The stiff loop's answer to the class-A
stage's common-mode step reaches the differential output, and the model
leaves that out.  The integ bench's cold corners, where the prediction reads
up to 37 % short (docs/cds_integrator.md), show the same gap with the real
cmfb.

The nulling zero is no part of these errors.  It sits at 29 MHz and above,
nearly thirty times the crossover or more.

## The input-pair fault

tests/faults/input_pair_eighth.patch sets both input devices to 12 fingers,
an eighth of 96.  Before it was planted, the engine predicted its figures
with `fumarole predict designs/ota.json --pair-fingers 12`.  The fault's
build draws the faulted OTA again, so signoff's fault runs measure it after
extraction.  The extracted figures come from the CI run of commit 06f4798,
the schematic's from the CI run of the commit before the layout.

| corner | gain dB, predicted | gain dB, schematic | gain dB, extracted | noise nV/sqrt(Hz), predicted | noise, schematic | noise, extracted |
|---|---|---|---|---|---|---|
| tt | 69.6 | 69.7 | 69.7 | 71.2 | 70.5 | 70.5 |
| ss_hot | 69.7 | 69.7 | 69.7 | 82.4 | 81.9 | 81.9 |
| ss_cold | 69.2 | 69.2 | 69.2 | 60.9 | 61.0 | 61.0 |
| ff_hot | 68.9 | 69.2 | 69.2 | 79.5 | 78.2 | 78.3 |
| ff_cold | 69.5 | 69.6 | 69.6 | 56.2 | 55.5 | 55.5 |
| sf_cold | 69.0 | 69.0 | 69.0 | 60.2 | 60.3 | 60.3 |
| fs_hot | 67.6 | 68.0 | 67.9 | 81.8 | 80.9 | 81.2 |

The faulted pair has 12 fingers a member, too few to fold, so it is drawn
in 2 um fingers on two rows.

The noise row fails at ss_hot and fs_hot, so the entry
input_pair_eighth_noise is caught.  The gain does not fall.  The denser pair
needs a larger gate-source voltage, which raises the tail node, gives the pair
more drain-source voltage and lowers its gds.  The gain row therefore holds,
and input_pair_eighth_gain stands in signoff/pending as
`integrator:faults:input_pair_eighth_gain` with its predicted figure.

## The common-mode sign fault

tests/faults/cm_sign_reversed.patch gates the first-stage loads with vcmfb
in place of vbn, the wrong sign of the second review: a rising vcmfb then
raises the outputs.  Before it was planted, `fumarole predict` on a patched
copy of designs/ota.json traced the sign through the devices and predicted
positive feedback at every corner, a margin between -113.6 and -120.6
degrees, and outputs that do not return to vcm.  The engine keeps the
mirror's gain in that prediction and traces only the sign.  In signoff's
fault run on the extracted faulted OTA (CI run of commit 06f4798) the
outputs latch, so the loop has no gain left at 1 Hz and the bench gives a
margin of -180 degrees.  cm_recover_mv reads 624 to 850 mV at the seven
corners, against at most 10, so the entry cm_sign_reversed
(fails = "spec:cm_recover") is caught.
