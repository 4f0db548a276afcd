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
  reset therefore acts only in phase 1, never ties an output to an OTA
  input, and leaves the OTA inputs at vicm, inside the pair's window.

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
| reset | reset_out, reset_p, reset_n and their ph1 gates | rst, ph1 | outputs together, free plates to vicm | 0.42 | the least width; it only starts the integrator |

The early copy of phase 1 opens X first, so the charge that the plates put
on X in phase 2 is sealed against vicm before anything else moves.  The
early copy of phase 2 opens CFB's free plate before the drive switches let
go of the plates, so the integrated charge is sealed first.

At vicm the pfets of sample, hold and integrate carry almost nothing, and
the nfets' channel charge goes uncompensated.  The two halves inject alike,
so that charge moves the common mode.  Only its mismatch reaches the
differential output (see "Offset" below).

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
leave vcmfb without a DC value, so each deck first finds vcmfb_ref in an
operating point and starts the transient with vcmfb there and the outputs at
vcm.  The decks run at reltol 1e-5 with a largest step of 10 ns, and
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

RESULTS_TABLE

## Crossings

CROSSINGS_TABLE
