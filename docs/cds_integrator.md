# cds_integrator: the fully differential CDS charge integrator

cds_integrator is release 1's block: the correlated-double-sampling charge
integrator of *Design of a Low Power Capacitive Sensor for a Micromachined
Accelerometer* (section 4.4, Fig. 4-5), made fully differential, with the
sensor emulated by MiM strings on chip.  `make views` writes its netlist
`build/spice/cds_integrator.spice` (committed as
`views/spice/cds_integrator.spice`) from the topology in
`designs/integrator.py` and the switch sizes in `designs/cds_switches.json`.
The cell is judged on its schematic until it is drawn.

## Ports

| port | direction | what |
|---|---|---|
| outp, outn | out | differential output; the next stage samples it at the end of phase 2 |
| beam_p, beam_n | in/out | the beam node X of each half; the bench puts the sensor's 1.5 pF to ground here |
| drv1_p_ph1, drv2_p_ph1 | in | half p's plate levels in phase 1, Cs1 and Cs2 |
| drv1_p_ph2, drv2_p_ph2 | in | half p's plate levels in phase 2 |
| drv1_n_ph1, drv2_n_ph1, drv1_n_ph2, drv2_n_ph2 | in | the same for half n |
| vcm | in | the output common mode wanted, 0.65 V |
| ibias | in | bias current into the OTA's nfet diode, 0.25 uA |
| rst, rst_b | in | reset and its complement; it acts only in phase 1 |
| ph1, ph1_b, ph2, ph2_b | in | the two non-overlapping phases and their complements |
| ph1e, ph1e_b, ph2e, ph2e_b | in | early copies, which fall first |
| ph1l, ph1l_b, ph2l, ph2l_b | in | late copies, which fall last |
| vdda, vssa | supply | 1.3 to 1.5 V; the n-wells sit on vdda, the p-substrate on vssa |

vicm, vcmfb and vcmfb_ref are made inside (by ota and cmfb) and are no pins.

## Circuit

Each half has its sense pair Cs1 and Cs2 from its two plates to the beam
node X, a hold capacitor CH of 2 pF from X to the OTA input, and CFB of
9.55 pF from the output to its free plate.  Half p closes its loop through
the OTA's inn, since outp rises with inp.

- **Phase 1.** X sits at vicm, the OTA's own input common mode.  CH stores
  the OTA's input error, and CFB's free plate sits on the OTA input, so the
  output holds.  The plates return to their phase-1 levels, and the charge
  they move goes into vicm.
- **Phase 2.** CFB's free plate goes to X and the plates step to their
  phase-2 levels.  The packet integrates on CFB while CH subtracts the
  stored error, which cancels offset and 1/f noise and leaves a gain error
  of order 1/A^2.
- **Reset.** The outputs short to each other and CFB's free plates go to
  vicm, each path through a gate on rst in series with a gate on ph1.  The
  reset therefore acts only in phase 1 and never ties an output to an OTA
  input.  The charge that the free plates give up moves vicm, so the OTA
  inputs can leave the reset well above vicm.  From outputs stuck at the
  supply at ss_cold, the first packets after the release are not integrated.

The cells inside are cfb_array (both CFBs and the emulator, docs/cfb_array.md),
hold_caps (CH), ota (docs/ota.md) and cmfb (docs/cmfb.md).  hold_caps is the
array compiler's: two routed members of four 0.5 pF units each, in a ring of
dummies with a p+ guard ring on vssa.  It has 24 MiM units and covers
112.11 by 75.98 um, and it passes drc, lvs, pex and lef in signoff.

### Switches

Every switch is a transmission gate of nfet_01v8_lvt (gate on the clock) and
pfet_01v8_lvt (gate on its complement).  `fumarole size switches`
(src/fumarole/switches.py) sizes each role from the device tables at the
seven corners and writes `build/sizing/cds_switches.json` and the report
`build/sizing/cds_switches.txt`.  L is the tables' shortest, 0.5 um for the
nfet and 0.35 um for the pfet, and one W serves both devices of a gate.

| role | gates | clock | joins | W um | set by |
|---|---|---|---|---|---|
| sample | sample_p, sample_n | ph1e | X to vicm | 1.14 | X settles to 0.1 % in 5 % of a phase, at ss_cold |
| hold | hold_p, hold_n | ph1 | CFB's free plate to the OTA input | 3.91 | its pole with CH stays 10 times above the phase-1 loop's crossover, at ss_cold |
| integrate | integrate_p, integrate_n | ph2e | CFB's free plate to X | 2.31 | its pole with X stays 10 times above the phase-2 loop's crossover, at ss_cold |
| drive | one a plate and phase | ph1l, ph2l | each plate to its level | 0.57 | a 150 fF plate settles to 0.1 % in 5 % of a phase, at ss_cold |
| reset | reset_out, reset_p, reset_n and their ph1 gates | rst, ph1 | outputs together, free plates to vicm | 0.42 | the least width; it starts the integrator |

The early copy of phase 1 opens X first, so the charge that the plates put
on X in phase 2 is sealed against vicm before anything else moves.  The
early copy of phase 2 opens CFB's free plate before the drive switches let
go of the plates, so the integrated charge is sealed first.

At vicm the pfets of sample, hold and integrate carry almost nothing, and
the nfets' channel charge goes uncompensated.  The two halves inject alike,
so that charge moves the common mode.  Only its mismatch reaches the
differential output (see "Offset" below).

### Switch arrays

The MOS compiler draws the switches as ten arrays, one for each role and
device kind (`switch_array` in designs/integrator.py, docs/mos_arrays.md).
Each array holds both halves on one row.  Half p's gates stand in the
order of the switch table, a gate of both halves stands in the middle, and
half n's twins follow mirrored, so each net of half p has a twin in half n
of equal length and equal neighbours.  Each gate is one finger of its role's
W, and end dummies and a tap ring close each array as in the OTA.  The
drain of each finger is the terminal that fewer of the role's gates share,
so that no two fingers drain into one net.

`make views` builds them from designs/cds_switches.json, and signoff's run of
this commit finds drc, lvs, pex and lef clean on every one.  The areas come
from that run.

| array | gates | W / L um | fingers and dummies | area um2 |
|---|---|---|---|---|
| cds_sample_nfet | sample_p, sample_n | 1.14 / 0.5 | 2 and 3 | 53.3 |
| cds_sample_pfet | sample_p, sample_n | 1.14 / 0.35 | 2 and 3 | 49.2 |
| cds_hold_nfet | hold_p, hold_n | 3.91 / 0.5 | 2 and 3 | 79.2 |
| cds_hold_pfet | hold_p, hold_n | 3.91 / 0.35 | 2 and 3 | 72.8 |
| cds_integrate_nfet | integrate_p, integrate_n | 2.31 / 0.5 | 2 and 3 | 66.9 |
| cds_integrate_pfet | integrate_p, integrate_n | 2.31 / 0.35 | 2 and 3 | 61.6 |
| cds_drive_nfet | the eight drive gates | 0.57 / 0.5 | 8 and 9 | 212.2 |
| cds_drive_pfet | the eight drive gates | 0.57 / 0.35 | 8 and 9 | 182.9 |
| cds_reset_nfet | the seven reset gates | 0.42 / 0.5 | 7 and 8 | 162.2 |
| cds_reset_pfet | the seven reset gates | 0.42 / 0.35 | 7 and 8 | 140.9 |

The middle dummy of sample, hold and integrate stands between the twin
nets of the two halves, X of half p and X of half n for sample.  Its gate
sits on the rail, so it is off and leaks as an open switch does.  The
integrator's netlist still places each gate as its own pair of devices and
holds none of these dummies, and the integrator's rows are judged on it
until the top cell is drawn.

### Clocks

The benches drive the clocks from benches/clocks.inc.  The period is
10 us.  Phase 1 starts each period and phase 2 starts half a period later.
Every edge takes 2 ns.  Each phase's early, main and late copies fall
10 ns apart, and the late copy falls 20 ns before the other phase rises.
The next stage's sample is taken as the integrate switch starts to open.

| clock | rises at | falls at |
|---|---|---|
| ph1e | 0 | 4.960 us |
| ph1 | 0 | 4.970 us |
| ph1l | 0 | 4.980 us |
| ph2e | 5 us | 9.960 us |
| ph2 | 5 us | 9.970 us |
| ph2l | 5 us | 9.980 us |

## Benches

Three plain ngspice decks under benches/ hold the integrator, with 1.5 pF
from each beam node to ground and 1 pF on each output.  Each starts with the
reset held over two periods, released in phase 2.  The CMFB's capacitors
leave vcmfb without a DC value, so benches/start.inc bisects, over sixteen
operating points of the transient, for the vcmfb that puts the outputs at
vcm, and the transient starts from it.  Starting vcmfb at vcmfb_ref instead
left some mismatch samples with the outputs at a rail for the first periods,
since the common-mode gain turns the replica's offset of a few mV into
volts.  The decks run at reltol 1e-5 with a largest step of 10 ns, and
`.options rshunt=1e12` gives the emulator's string middle nodes a DC path.

| bench | what it does | figures |
|---|---|---|
| integ | a staircase of largest packets, both plates of a half stepping 1.1 V the same way and the halves opposite: 20 packets from reset toward one edge, then 42 back past the other edge; `fumarole.measure` reads the waveforms | t_settle_us, idd_ua, fs_vpp, inl_pct, vocm_err_mv, vin_cm_min_v, vin_cm_max_v |
| mc_gain | after one still period, half p takes a largest packet up and one down, then half n; each half's gain from the difference of its two output steps, against 200 fF / 9.55 pF | gain_err_pct (the worse half, with its sign), gain_p_err_pct, gain_n_err_pct |
| offset | clocks running, every plate held at one level; the drift of the differential output over four periods, referred to an imbalance of the sense pair at the 1.1 V drive on 9.55 pF | offset_af, drift_uv |

The settling time runs from the start of phase 2 to the last instant the
differential output is off its final value by more than 0.1 % of the step it
makes in that phase.  The final value is taken where the integrate switch's
clock has fallen a tenth of its swing, before that switch's charge kicks the
output.  The bench keeps the worse of the two outward steps at the edges of
full scale.  Full scale is the span of the second run's settled samples, and
INL their largest distance from the line through its end points.  The supply
current is averaged over whole periods after the release and includes
ibias, whose source hangs on the supply.

A phase-1 plate level moves just before a period starts and a phase-2 level a
quarter period in, each while its switch is open.  A level that moved in the
middle of phase 2 would couple through its open switch into the packet.

The own row vocm_err (signoff/integrator.toml) holds the output common mode
within 50 mV of vcm at every settled sample, at every corner.

## Figures at each corner

The figures come from signoff's run in the CI run of commit 06f4798
(`signoff run signoff/integrator.toml`, its runs under
`build/signoff/integrator/spec/`).  The integrator is not drawn, so its
benches take the schematic: the integrator's netlist with the drawn
netlists of ota and cmfb (docs/ota.md, section "Layout").  The predicted settling is the engine's
(build/sizing/cds_switches.txt of this commit): the OTA's large-signal model in
its network (docs/ota.md, section "The settling model") with the integrate
switch's worst on-resistance between CFB's plate and X.  It adds no CMFB kick
in phase 2, since the CMFB's switched capacitors meet the outputs only in
phase 1.  The window is
the engine's input window of the OTA's pair (build/sizing/ota.txt).

| corner | settling us, predicted | settling us, first edge | settling us, second edge | supply uA | full scale Vpp | INL % | vocm error mV | OTA input common mode V | window V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.105 | 1.228 | 1.249 | 8.682 | 1.9345 | 0.0090 | 2.59 | 0.439 to 0.488 | 0.107 to 0.817 |
| ss_hot | 1.343 | 1.462 | 1.527 | 8.453 | 1.9345 | 0.0038 | 2.48 | 0.483 to 0.539 | 0.162 to 0.743 |
| ss_cold | 0.907 | 1.379 | 1.430 | 7.841 | 1.9345 | 0.0032 | 1.11 | 0.469 to 0.520 | 0.000 to 0.591 |
| ff_hot | 1.312 | 1.060 | 1.083 | 9.256 | 1.9342 | 0.0290 | 3.98 | 0.386 to 0.433 | 0.202 to 1.029 |
| ff_cold | 0.895 | 0.999 | 1.009 | 8.913 | 1.9342 | 0.0436 | 2.42 | 0.384 to 0.429 | 0.037 to 0.875 |
| sf_cold | 1.023 | 1.294 | 1.340 | 7.807 | 1.9344 | 0.0073 | 1.61 | 0.407 to 0.453 | -0.112 to 0.535 |
| fs_hot | 1.171 | 1.249 | 1.257 | 8.967 | 1.9305 | 0.0060 | 0.64 | 0.451 to 0.496 | 0.353 to 0.924 |

Every binding row of the integrator and the own row vocm_err are met on the
schematic at every corner.  They stay open in signoff/pending until the
integrator is drawn and judged after extraction.  The benches start with the
outputs at vcm, so they cover no reset from another state.

Against the later of the two edges, the engine's settling prediction is
within 12 % of the bench at tt, ss_hot, ff_cold and fs_hot.  It reads 37 %
short at ss_cold, 24 % short at sf_cold and 21 % long at ff_hot.  The first
cut, the prediction before the large-signal model, read 34 % short at both
cold corners and 33 % long at ff_hot.  tests/test_integrator_decks.py holds
the prediction to 25 % at tt.  At the cold corners the integ bench, with the
cmfb in place, settles its last part more slowly than the model, and the
prediction gives no margin to size against there.

### Gain spread

mc_gain ran 40 mismatch samples at each of tt, ss_hot and ff_cold in the
same run.  The samples load the combined model set, whose MiM term is
0.0665 % a unit (docs/cfb_array.md).  The worse half's error and each half's
spread are these.

| corner | worse half, mean % | sigma % | mean - 3 sigma % | mean + 3 sigma % | half p sigma % | half n sigma % |
|---|---|---|---|---|---|---|
| tt | -0.074 | 0.018 | -0.127 | -0.020 | 0.026 | 0.018 |
| ss_hot | -0.072 | 0.019 | -0.128 | -0.015 | 0.026 | 0.021 |
| ff_cold | -0.076 | 0.017 | -0.126 | -0.026 | 0.027 | 0.017 |

`fumarole size integrator` predicts a half's sigma of 0.0245 % at the
combined set and a worse-half 3 sigma of 0.094 % (build/sizing/ota.txt).
The bench's halves agree within 30 %.  Its mean of -0.07 % is the
schematic's own error, finite gain and the switches' charge among it.  With
the extracted hold_caps the halves move apart, and half p driven alone fails
the row (signoff/pending).  The ngspice set's larger term, 0.406 % a unit, is
never sampled by signoff (signoff/pending,
`fumarole:check:gain_spread_ngspice_set`).

### Offset

offset ran 40 mismatch samples at tt in the same run.  The drift reads from
-71.8 to +100.7 aF, sigma 38.0 aF, and 35 samples fall outside the stretch
row's 10 aF.  On the sizing's netlists, in the CI run of commit c8af128, it
read -71.1 to +69.0 aF, sigma 35.9 aF.  With no mismatch the cell reads
-0.00001 aF at tt (the cell runs of tests/test_integrator_decks.py in that
CI run).  The engine predicts
the switches' share from their threshold mismatch, with both halves' gates
equal so that nothing is left nominally.

| source | 3 sigma aF |
|---|---|
| engine, half of each channel's charge on its sealed node | 72 |
| engine, weighted by where each charge goes in the network | 206 |
| bench, 40 samples at tt | 114 |

At vicm the pfets of sample, hold and integrate hold no channel, so the
nfets' charge goes uncompensated, and hold's charge on the OTA input
counts 2.85 times on CFB.  The stretch row stands in signoff/pending as
`fumarole:check:residual_offset_stretch`.

### The dropped-unit fault

The fault dropped_cfb_unit (tests/faults/dropped_cfb_unit.patch) takes one
unit from cfb_p.  `fumarole size integrator` predicts half p's error at
+0.957 % with a 3-sigma spread of 0.073 % at the combined set.  That
prediction counts the drawn middle-node parasitic (-0.100 %), which the
schematic does not have, and the bench's own -0.08 % then takes its place.

signoff's fault run in the CI run of commit 06f4798 gives half p's error on
the schematic, with the drawn netlists of ota and cmfb, as follows.

| corner | mean % | sigma % | mean + 3 sigma % |
|---|---|---|---|
| tt | +0.922 | 0.024 | 0.993 |
| ss_hot | +0.927 | 0.024 | 1.000 |
| ff_cold | +0.918 | 0.026 | 0.995 |

The row fails at ss_hot only, at 1.000357 % against at most 1 %, so the fault
is caught by 0.0004 %.  On the sizing's netlists, in the CI run of commit
c8af128, it was caught at ss_hot by 0.007 % (1.007 %).  A catch this narrow
holds only while the bench's own error stays where it is, and the drawn
integrator will move it again.  The engine's mean is 0.04 % high.  With one
half driven, the beam nodes move together, so the other half's CFB takes a
part of the packet, and the engine's model of a half leaves that out.

## Runs

`make test` runs the integrator's sign-off beside the tests and the other
checks.  signoff hands each fault `-j` // faults cores and lets the spec
check run up to `-j` simulations at once.  The Makefile gives the
integrator's sign-off `-j` of the machine's cores times its faults, at most
twice the cores: 16 on an 8-core machine, so that each of the four faults
gets four cores and the spec check runs two simulations to a core.  The
compiler's two faults that need no simulation, mim_spacing_cut and
guard_ring_removed, are judged in signoff/arrays.toml, on the test list and
on cfb_array.

Three CI runs (`bash .ci/run` on a clean clone, an empty HOME) on the same
8-core machine show the choice.  Commit dd6d577 ran the sign-off at signoff's
default of one simulation a core, commit ba4f9eb at four to a core (every
fault on every core), and commit 7a59e6c at two to a core.  The run of
7a59e6c also sized the family of OTA specifications and ran 21 more
agreement runs beside the sign-off.

| figure | dd6d577 | ba4f9eb | 7a59e6c |
|---|---|---|---|
| `-j` of the integrator's sign-off | 8 | 32 | 16 |
| CI wall time | 59 min 17 s | 40 min 17 s | 42 min 20 s |
| CPU minutes | 221.4 | 248.7 | 286.8 |
| the integrator's sign-off | | 36 min 22 s | 38 min 40 s |
| its spec check | 1112 s | 1646 s | 1431 s |
| its fault check | 2285 s | 535 s | 888 s |
| dropped_cfb_unit | 2280 s | 532 s | 884 s |
| input_pair_eighth_gain | 472 s | 275 s | 352 s |
| input_pair_eighth_noise | 456 s | 281 s | 355 s |
| cm_sign_reversed | 469 s | 278 s | 350 s |
| mim_spacing_cut on cfb_array | 26 s | 25 s, in signoff/arrays.toml | 21 s, in signoff/arrays.toml |
| guard_ring_removed | 34 s | 42 s, in signoff/arrays.toml | 65 s, in signoff/arrays.toml |
| longest spec run | 174 s (integ at tt) | 974 s (integ at tt) | 503 s (integ at sf_cold) |
| ngspice runs at once, at most | 15 | 39 | 23 |
| memory in use at the peak | 3.4 GB | 8.9 GB | 5.0 GB |

Every figure and verdict of the integrator's sign-off is the same in the
three runs.  Their spec/values.csv and spec/table.md files are equal, and
each fault is caught or missed with the same figure (dropped_cfb_unit at
1.000357 %).  A fault's length runs from its folder's creation to its last
file, and a spec run's from its deck to its log.

At four simulations to a core the fault check took a quarter of its former
time, but the spec check's runs slowed each other.  The check took half as
long again, and the longest run, integ at tt, took 974 s of its bench's
30 min time-out.  At two to a core the longest run took 503 s, and the
fault check 888 s, where dropped_cfb_unit ran on four cores after the other
faults had ended.  The sign-off took 38 min 40 s there and 34 min 6 s in the
CI run of commit c6f5f6c, against 36 min 22 s at four to a core, so the two
choices differ by less than the runs' spread.  The drawn integrator's
benches will run more slowly, so the Makefile keeps the time-out's margin.  Each ngspice run
held about 220 MB, and the peak stayed at 5.0 GB of the machine's 23 GB.
`.ci/run` prints each sign-off's wall time beside the total.

The ngspice runs of a CI run are these.

| part | runs |
|---|---|
| bench ota, 7 corners and 40 samples at tt, on the extracted ota and cmfb | 47 |
| bench integ, 7 corners | 7 |
| bench mc_gain, 40 samples at each of tt, ss_hot and ff_cold | 120 |
| bench offset, 40 samples at tt | 40 |
| faults: the input pair twice and the common-mode sign at 7 corners each, dropped_cfb_unit at 120 samples | 141 |
| signoff/arrays.toml, mos_arrays.toml and res_arrays.toml, 3 each | 9 |
| `make agree`, two OTAs and three cases of the family at 7 corners | 35 |
| device tables | 14 |
| decks written under pytest's temporary folders | 77 |
| total | 490 |

An extracted ota bench run took 31.7 s alone at tt, where the sizing's
netlist took 5.2 s a run on average in the spec check of commit c8af128's CI
run.  Two mc_gain runs at tt, one after the other on an idle machine, took
14.6 and 18.0 s with the drawn netlists and 11.9 and 12.5 s with the
sizing's.

## Crossings

The locked corners pair low supply with slow devices and high supply with
fast ones.  signoff/outside_ci/crossings.toml adds three crossings that the
ranges allow and the corners leave out, and you run them outside CI, one
bench and corner at a time:

    signoff sim signoff/outside_ci/crossings.toml integ --schematic --samples 0 --corner ss_cold_low
    signoff sim signoff/outside_ci/crossings.toml ota --schematic --samples 0 --corner ss_cold_low

and the same for ff_hot_low_supply and tt_hot_low_supply.  The figures below
come from those runs on commit c8af128.

| crossing | process, supply, temperature, res and cap | settling us | supply uA | full scale Vpp | INL % | vocm error mV | OTA input common mode V | OTA gain dB | noise nV/sqrt(Hz) | common-mode margin deg | recovery mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss, 1.3 V, -40 C, low | 1.235 | 7.993 | 1.9343 | 0.0094 | 2.58 | 0.341 to 0.382 | 67.8 | 47.3 | 56.5 | 0.55 |
| ff_hot_low_supply | ff, 1.3 V, 85 C, high | 1.460 | 8.921 | 1.9333 | 0.0054 | 2.94 | 0.513 to 0.566 | 68.8 | 61.5 | 66.3 | 2.32 |
| tt_hot_low_supply | tt, 1.3 V, 85 C, typical | 1.335 | 8.696 | 1.9343 | 0.0065 | 3.39 | 0.431 to 0.480 | 68.8 | 61.8 | 62.6 | 1.89 |

Every row holds at each crossing, so none needed a mend or a row of its own.
At ss_cold_low the low resistor corner lowers vicm, and the OTA input sits
at 0.34 to 0.38 V.  The engine sizes no window at the crossings; at ss_cold
the window reaches down to 0.000 V, so the pair keeps its tail there.

A first run of the ota bench at ss_cold_low also drew the 40 mismatch
samples of the stretch rows psrr and cmrr.  Three of them stopped in the
common-mode recovery transient with "timestep too small" on the bench's
ideal loop (node bcm).  The crossings are runs at corners, so the table
runs with `--samples 0`; those three samples were not followed further.
