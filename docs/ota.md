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
| ibias | in | bias current into an nfet diode, 0.25 uA |
| vdda, vssa | supply | 1.3 to 1.5 V; the n-wells sit on vdda, the p-substrate on vssa |

## Circuit

A pfet_01v8_lvt input pair with a pfet tail feeds nfet current-source loads.
Each first-stage output drives an nfet common-source second stage with a pfet
current source.  A MiM Miller capacitor with a res_xhigh_po nulling resistor
joins each first-stage output to its output.  Every current is a whole
multiple of ibias: ibias enters an nfet diode, one nfet mirror feeds the pfet
diode `bias_p`, and every pfet source mirrors that diode finger for finger.
Every finger is 2 um wide.

| device | model | fingers | L um | drain gate source body |
|---|---|---|---|---|
| bias_n | nfet_01v8_lvt | 1 | 4 | ibias ibias vssa vssa |
| bias_mirror | nfet_01v8_lvt | 1 | 4 | vbp ibias vssa vssa |
| bias_p | pfet_01v8_lvt | 1 | 2 | vbp vbp vdda vdda |
| tail | pfet_01v8_lvt | 10 | 2 | tail vbp vdda vdda |
| pair_p, pair_n | pfet_01v8_lvt | 80 | 2 | d1p/d1n inp/inn tail vdda |
| load_p, load_n | nfet_01v8_lvt | 5 | 4 | d1p/d1n vbn vssa vssa |
| cm_source | pfet_01v8_lvt | 2 | 2 | vbn vbp vdda vdda |
| cm_diode | nfet_01v8_lvt | 1 | 4 | vbn vbn vssa vssa |
| cm_control | nfet_01v8_lvt | 1 | 4 | vbn vcmfb vssa vssa |
| stage2_p, stage2_n | nfet_01v8_lvt | 12 | 1 | outp/outn d1p/d1n vssa vssa |
| source_p, source_n | pfet_01v8_lvt | 8 | 2 | outp/outn vbp vdda vdda |

| device | model | size | value at the typical corner |
|---|---|---|---|
| miller_p, miller_n | cap_mim_m3_1, top plate on the resistor | 35.11 um square | 2.487 pF |
| null_p, null_n | res_xhigh_po_0p35 | L 2.79 um | 20.4 kohm |

The pair's finger count is a multiple of 16, so that the input-pair fault
below can take an eighth of it.

### Common-mode input

The loads take their gate voltage from `cm_diode`, which `cm_source` feeds
with two units of current.  `cm_control`, driven by vcmfb, steals part of
that current.  A rising vcmfb therefore lowers the loads' gate, the loads
sink less, the first stage rises and the second stage pulls both outputs
down.  The sign is the one the SC common-mode loop needs.  With the outputs
at vcm, `cm_control` and `cm_diode` each carry one unit, so vcmfb sits near
the diode's own voltage.

## How the engine sizes it

`fumarole size integrator` (src/fumarole/ota.py) takes the loop's needs from
specs/integrator.toml and the binding rows of
signoff/integrator.limits.toml.  The report prints each requirement with the
equation it comes from and the predicted figures at each corner.  The steps
are these.

1. The feedback factor of the integrating phase comes from CFB, the beam's
   1.5 pF, Cs1 + Cs2, a 2 pF CH and the pair's input capacitance
   (`loop.feedback_factor`).  It is 0.627.
2. The packet lands on the beam node before the OTA answers.  It shares
   itself among every capacitor there and kicks the output the wrong way, so
   the output starts 3.6 steps from its final value, not one
   (`ota.kick`).
3. Slew plus two-pole settling to 0.1 % in 60 % of the 2.5 us row, with the
   second pole 2.5 times above the crossover, asks the crossover
   (`loop.settling_requirements`).  The rest of the row is left to the
   switches and the common-mode loop.  The engine raises the crossover until
   every corner settles in that share.
4. The pair's white noise may take 35 % of the noise budget, which sets its
   gm.  The tail current follows from gm/ID at two thirds of its
   weak-inversion peak at the typical corner, rounded up to whole units.
5. The Miller capacitor gives the UGF at the corner with the least gm1.
6. The second stage's gm puts the second pole where step 3 placed it.  Its
   finger count is the least that keeps vicm 50 mV above the lower edge of
   the pair's input window at every corner, since its gate voltage is the
   pair's drain voltage.
7. The nulling resistor is centred on 1/gm6 over the corners.  The zero then
   sits as far into the right half plane at one corner as into the left at
   another.  A left-half-plane zero near the UGF leaves a slow doublet in the
   settling.
8. The pair is widened by 16 fingers while the predicted noise exceeds 80 %
   of the row at any corner, and the whole sizing repeats until the input
   capacitance settles.
9. The sizing fails if the OTA draws more than 70 % of the 12 uA row at any
   corner.  The common-mode loop, its replica and the switches take the rest.

The second OTA (`fumarole size ota2`) follows the same steps for a plain SC
integrator with specs/ota2.toml.  Its 0.5 V steps make it slew, so it may
spend up to half of its settling time slewing.

## Figures at each corner

The predicted figures come from `fumarole size integrator`.  The simulated
ones come from benches/ota.sp on the schematic, in the `make test` run of
this commit (signoff's spec table, `build/signoff/integrator/spec/`).  The
bench holds the output common mode at 0.65 V with an ideal loop of the
block's sign, sets the inputs at 0.4 V, and loads each output with the
2.96 pF that it drives in the integrating phase.

| corner | gain dB, predicted | gain dB, bench | noise nV/sqrt(Hz), predicted | noise nV/sqrt(Hz), bench | UGF MHz, bench | phase margin, bench | current uA, predicted |
|---|---|---|---|---|---|---|---|
| tt | 68.7 | 68.8 | 56.0 | 55.1 | 1.400 | 60.9 | 7.75 |
| ss_hot | 68.8 | 68.9 | 63.7 | 63.1 | 1.155 | 61.2 | 7.69 |
| ss_cold | 68.0 | 68.0 | 48.1 | 48.1 | 1.282 | 70.9 | 7.37 |
| ff_hot | 68.3 | 68.4 | 62.0 | 60.5 | 1.526 | 50.8 | 8.07 |
| ff_cold | 68.2 | 68.3 | 45.9 | 44.9 | 1.779 | 59.6 | 7.79 |
| sf_cold | 67.9 | 67.9 | 48.5 | 48.7 | 1.371 | 65.1 | 7.34 |
| fs_hot | 64.1 | 64.1 | 62.6 | 61.5 | 1.333 | 57.1 | 8.04 |

The rows ota_dc_gain (at least 60 dB) and ota_noise (at most 80 nV/sqrt(Hz))
are met on the schematic at every corner.  They stay open in signoff/pending
until the OTA is drawn and judged after extraction.  The stretch rows psrr
and cmrr are measured only with mismatch samples.  Without mismatch the bench
prints some 250 dB for both, the simulator's rounding.

The predicted current counts ibias and every mirror branch.  The bench adds
nothing, since ibias comes from the same supply.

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

`make agree` (`fumarole agree`) compares, for this OTA and ota2 at every
corner, the engine's input-pair gm, UGF, 0.1 % settling time and input noise
at 10 kHz with ngspice on the sized netlist.  The settling run places the OTA
in its switched-capacitor network with ideal switches.  The tolerance is the
25 % of specs/agreement.toml.  A miss must stand in signoff/pending as
`fumarole:agree:DESIGN/CORNER/QUANTITY`, and a listed row that agrees fails
the check.  CI prints the whole table.  In the `make test` run of this
commit all 56 quantities agree.  The worst are settling times: ota2's at
fs_hot (+19 %) and tt (+15 %), and this OTA's at ss_hot (-14 %).  The
settling model holds two poles and the Miller zero, and the first
microseconds ring with the kick, so its time lands within 20 % where the
other three quantities land within 10 %.

## The input-pair fault

tests/faults/input_pair_eighth.patch sets both input devices to 10 fingers,
an eighth of 80.  Before it was planted, the engine predicted its figures
with `fumarole predict designs/ota.json --pair-fingers 10`.  The measured
figures come from signoff's fault runs in the same `make test` run.

| corner | gain dB, predicted | gain dB, measured | noise nV/sqrt(Hz), predicted | noise nV/sqrt(Hz), measured |
|---|---|---|---|---|
| tt | 69.5 | 69.5 | 73.3 | 72.5 |
| ss_hot | 69.3 | 69.4 | 84.2 | 83.6 |
| ss_cold | 69.3 | 69.2 | 60.8 | 61.0 |
| ff_hot | 69.0 | 69.1 | 82.5 | 81.0 |
| ff_cold | 69.5 | 69.6 | 58.4 | 57.6 |
| sf_cold | 69.1 | 69.1 | 61.3 | 61.7 |
| fs_hot | 66.3 | 66.4 | 84.5 | 83.5 |

The noise row fails at ss_hot, ff_hot and fs_hot, so the entry
input_pair_eighth_noise is caught.  The gain does not fall.  The denser pair
needs a larger gate-source voltage, which raises the tail node, gives the pair
more drain-source voltage and lowers its gds.  The gain row therefore holds,
and input_pair_eighth_gain stands in signoff/pending as
`integrator:faults:input_pair_eighth_gain` with its predicted figure.
