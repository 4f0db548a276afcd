# cmfb: the switched-capacitor common-mode feedback

The cmfb cell holds the output common mode of the integrator's OTA at vcm.
It is the circuit of *Design of a Low Power Capacitive Sensor for a
Micromachined Accelerometer*, section 5.3.3 (Fig. 5-6), with the phases
moved so that the switched capacitors meet the outputs in phase 1, while the
output is held.  You size its switches with `make sizing`, which writes
`build/sizing/cmfb.json` and the report `build/sizing/cmfb.txt`.  The
committed description `designs/cmfb.json` is a copy made by
`make update-sizing`, and signoff's rebuilt check holds it equal to the
sizing of every run.  `make views` draws the cell with `fumarole layout
designs/cmfb.json` and writes its drawn netlist `build/spice/cmfb.spice`
(committed as `views/spice/cmfb.spice`), its GDS and its LEF (committed as
`views/lef/cmfb.lef`).

## Ports

| port | direction | what |
|---|---|---|
| outp, outn | in | the OTA's outputs |
| vcmfb | out | the common-mode control, to the OTA's vcmfb |
| vcm | in | the output common mode wanted, 0.65 V |
| vcmfb_ref | in | the OTA's replica output, the vcmfb that balances its first stage |
| ph1, ph1_b | in | phase 1 and its complement |
| ph2, ph2_b | in | phase 2 and its complement |
| vdda, vssa | supply | the pfet switches' n-well and the nfet switches' substrate |

## Circuit

A sense capacitor joins each output to vcmfb and is never switched.  Two
switched capacitors share one top node, `switched_top`.  In phase 1 their
bottom plates meet the outputs and their top node meets vcmfb.  In phase 2
the bottom plates go to vcm and the top node to vcmfb_ref, which charges
each to vcm less vcmfb_ref.  Both top plates always go to the same node, so
one top node serves both.  In steady state no charge moves, and the sense
capacitors hold vcm less vcmfb_ref, so vcmfb equals vcmfb_ref plus the output
common mode less vcm.  The OTA's loop then puts the output common mode at
vcm plus the difference between the vcmfb it needs and vcmfb_ref, which the
OTA's replica keeps near zero.

Each switch is a transmission gate of nfet_01v8_lvt (gate ph1 or ph2) and
pfet_01v8_lvt (gate ph1_b or ph2_b).

| switch | phase | joins | W um, nfet and pfet | L um, nfet / pfet |
|---|---|---|---|---|
| phase1_outp, phase1_outn | 1 | switched_p to outp, switched_n to outn | 1.14 | 0.5 / 0.35 |
| phase1_top | 1 | switched_top to vcmfb | 0.42 | 0.5 / 0.35 |
| phase2_vcm_p, phase2_vcm_n | 2 | switched_p and switched_n to vcm | 1.14 | 0.5 / 0.35 |
| phase2_top | 2 | switched_top to vcmfb_ref | 0.42 | 0.5 / 0.35 |

The four capacitors are the array `cmfb_caps` of the MiM compiler
(`designs/integrator.py`), one 0.2 pF unit each (9.85 um square), drawn as
two point-symmetric direct pairs in a ring of dummies with a p+ guard ring
on vssa.  The sense pair's top plates are on vcmfb and the switched pair's
on switched_top, the nodes that the outputs do not drive.  The array has 18
MiM units and covers 69.85 by 47.86 um.  It passes drc, lvs and pex in
signoff and the own guard-ring check.

## Layout

`fumarole layout designs/cmfb.json` (src/fumarole/cmfb_layout.py) puts the
twelve switch devices into four interdigitated arrays of the MOS compiler,
one for each kind and width, and places them in a row under cmfb_caps.  In
each array every device's drain is on its own net, as the compiler asks.  A
transmission gate's two sides are alike, so the plan takes outp, outn,
switched_p, switched_n, vcmfb and vcmfb_ref as the drains and the other side
as the source.  Each device has one finger, so the arrays are not centred.

| array | devices | W / L um | fingers (dummies) | size um |
|---|---|---|---|---|
| cmfb_nfet_wide | phase1_outp, phase1_outn, phase2_vcm_p, phase2_vcm_n | 1.14 / 0.5 | 4 (5) | 10.8 x 8.7 |
| cmfb_nfet_narrow | phase1_top, phase2_top | 0.42 / 0.5 | 2 (3) | 7.7 x 6.8 |
| cmfb_pfet_wide | phase1_outp, phase1_outn, phase2_vcm_p, phase2_vcm_n | 1.14 / 0.35 | 4 (5) | 9.6 x 8.8 |
| cmfb_pfet_narrow | phase1_top, phase2_top | 0.42 / 0.35 | 2 (3) | 7.0 x 6.9 |

The channels between the rows take the arrays' pins and cmfb_caps' met2
pins.  The capacitors' top plates, vcmfb and switched_top, leave the array on
met5 and come down to their tracks through via4 and via3.  The cell is 82.65
x 85.56 um, 7,071 um2, as `fumarole layout` reports it.

## How the engine sizes the switches

`fumarole size cmfb` (src/fumarole/cmfb.py) reads the device tables at the
seven corners.  The channel length is the tables' shortest for each kind.
The widths follow from two requirements.

1. The charge that `phase1_top` leaves on vcmfb as it opens shifts the
   output common mode by about q (1/C_W + 1/C_S), with C_W and C_S the two
   switched and the two sense capacitors.  The shift must stay under 3 mV,
   under a third of the common-mode recovery row.  The two switches on
   switched_top take the least width within that budget.
2. The bottom-plate switch and the top switch of one phase, in series,
   charge a switched capacitor.  ln(1000) times that time constant must
   stay within 5 % of a phase (250 ns).  The four bottom-plate switches take
   the least width that settles.

The on-resistance comes from the tables with each transistor's source on the
terminal that gives it the least overdrive, at every voltage that the switch
passes: the outputs from 0.25 V to 0.25 V under vdd, vcm, and vcmfb and
vcmfb_ref from 0.33 to 0.53 V.  A test holds the OTA's predicted vcmfb and
vcmfb_ref inside that range at every corner.

| corner | C pF | worst R, bottom switch, kohm | worst R, top switch, kohm | ln(1000) tau ns | charge fC | shift mV |
|---|---|---|---|---|---|---|
| tt | 0.200 | 15.3 | 17.0 | 44.6 | 0.343 | 1.71 |
| ss_hot | 0.227 | 23.5 | 33.0 | 88.7 | 0.272 | 1.20 |
| ss_cold | 0.227 | 119.6 | 38.8 | 248.6 | 0.227 | 1.00 |
| ff_hot | 0.175 | 8.9 | 12.0 | 25.2 | 0.453 | 2.59 |
| ff_cold | 0.175 | 10.2 | 9.1 | 23.3 | 0.412 | 2.36 |
| sf_cold | 0.200 | 101.1 | 21.9 | 169.9 | 0.274 | 1.37 |
| fs_hot | 0.200 | 13.9 | 25.1 | 54.0 | 0.250 | 1.25 |

The figures are those of `fumarole size cmfb` for this commit.  Settling
binds at ss_cold and the charge at ff_hot.  The tables are built on 2 um
fingers, so they read a narrow gate's on-resistance low.
tests/test_cmfb.py compares one 1.14 um bottom-plate gate at tt and 0.7 V
with ngspice: 12.46 kohm from the tables against 13.19 kohm, 6 % low.  The charge budget counts only the switch on
vcmfb.  The charge of `phase2_top` onto vcmfb_ref and that of the
bottom-plate switches onto the outputs are left out.  The ota bench's
recovery figure holds all of them.

## The loop in the ota bench

benches/ota.sp runs a second OTA with this cell on its outputs.  The
common-mode loop is broken at the OTA's vcmfb pin by a voltage source in
series (`vbreak`), with the clocks held in phase 1, where both sense and
switched capacitors sit on vcmfb and the loop gain is largest.  A B-source
through 1 Gohm gives vcmfb the switched capacitors' DC relation, since the
capacitors alone leave it floating.  That path is out of the way above a
few hundred hertz.  The bench prints the loop gain at 1 Hz (`cm_gain_db`),
its sign, its unity-gain frequency and the phase margin (`cm_pm_deg`).  A
loop that starts near 180 degrees feeds back positively, and its margin
comes out negative.  A loop under 0 dB at 1 Hz holds nothing and gets a
margin of -180 degrees.

Then the bench clocks the cell at 100 kHz, with gaps of 20 ns and edges of
2 ns, starting both outputs 0.3 V above vcm.  The sense capacitors keep that
error until each refresh in phase 1 shares it with the switched capacitors,
which removes about half of it a period.  `cm_recover_mv` is the output
common mode's distance from vcm at the end of phase 2 of the tenth period.

The own rows `cm_loop_pm` (at least 45 degrees) and `cm_recover` (at most
10 mV) in signoff/integrator.toml judge both figures at every corner.  Their
results are in docs/ota.md.
