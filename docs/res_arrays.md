# res_xhigh_po chains

The compiler turns one description of a poly resistor chain into its SPICE
subcircuit, GDS cell and LEF abstract, so the three views can't disagree.
You write the description in Python, as `tests/cases/res_arrays.py` does,
and `fumarole build` writes the views into build/.  The code is in
`src/fumarole/resistors.py` (description, value and SPICE),
`resistor_layout.py` (GDS) and `views.py` (LEF).  The OTA's nulling resistor
is drawn with it, and the bandgap's trim ladder will be.

## The description

A chain is a `ResistorChain` with these fields.

| field | meaning |
|---|---|
| cell | the cell's name |
| segments | segments in series, one or more |
| segment_l | each segment's length between its contacts, in um |
| a, b | the chain's end nets |
| body | the net of the substrate, the dummies and the guard ring |
| dummies | dummy segments at each end (default 2) |
| w | the segment's width, 0.35 um, the only width drawn |
| source | where the sizes came from, for the netlist's header |

Every segment is sky130_fd_pr__res_xhigh_po_0p35 of the same length.  The
compiler refuses a description it can't draw, with a message that names the
cause: no segment, no dummy, a width other than 0.35 um, a length under the
kit's least of 0.5 um or off the 5 nm grid, a missing net, both ends on one
net, or an end net named like the chain's inner joints (joint1, joint2 and
so on).  The end b may be the body net, as the OTA's vicm resistor is.

When you know the total length, let `resistors.split(length, segment_l)`
give the count.  It refuses a length that does not divide into whole
segments and names the counts on either side and the segment lengths that
divide it, for example "226 um is 9.826 segments of 23 um: take 9 x 23 um =
207 um or 10 x 23 um = 230 um, or keep 226 um as 10 x 22.6 um".

## The segment

Each segment copies the kit's own generator for the device
(sky130::res_draw in libs.tech/magic/sky130A.tcl).  Its poly is 0.35 um wide.
The poly resistor marker (66/13) covers the body between the two contacts,
and its length is the device's l, as Magic extracts it.  Each head is 2.08 um
of poly beyond the marker with a 0.19 by 2.0 um licon slot, li over the
head, a column of six mcon and a met1 strip.  npc stands 0.095 um around the
poly and urpm 0.2 um around the whole row, as Magic writes them.  The
segments stand side by side at a pitch of 0.83 um, 0.48 um apart (poly.9),
as the kit's generator spaces them.

## The value

The value comes from the kit's model as ngspice reads it through
sky130.lib.spice (section tt, ll or hh for the resistor corner nom, low or
high).  A segment of length l at temperature T is

    R = rs (l - 0.0592) / w' + 2 x 188.2 hf t / (w' + 1.41)

with w' = 0.35 - 0.056 - 0.0672 (0.69 - 0.35) = 0.2712 um and
t = 1 - 4.3e-4 dT - 1.3e-5 dT^2, dT = T - 25 C.  The chain is n such
segments.  The compiler reads every number of the formula from the model
files and fails if one of its lines has another form.

| resistor corner | rs | head factor hf |
|---|---|---|
| low | 1700 ohm/sq | 0.875 |
| nom | 2000 ohm/sq | 1 |
| high | 2300 ohm/sq | 1.125 |

ngspice applies the model cards' temperature coefficients to the two heads
but not to the body, whose value is an expression of its own voltage, and
the value follows the simulator.  At 10 mV across a chain the model's voltage
and substrate terms move it by about 1e-5.  `tests/test_resistors.py` holds
the value of every listed chain to ngspice within 1e-4 at the three sign-off
corners.  That catches a missing head, which is 1.1 % of a 2.79 um segment,
and the heads' temperature term, which moves it by 0.08 % at 85 C.

## The chain

Segment k's upper head joins segment k+1's upper head on li and met1 where k
is odd, and the lower heads join where k is even, so the chain folds up and
down across the row.  The dummies stand at both ends of the row, and every
head on the body net runs on met1 to the guard ring, a closed p+ tap ring on
the body net 0.48 um from the poly.  psdm covers the ring and all inside it.

| port | layer | where |
|---|---|---|
| a | met2 | from the first segment's lower head over the ring to the cell's lower edge |
| b | met2 | from the last segment's free head over the ring to the upper or lower edge |
| body | met1 | from the ring's lower side to the cell's lower edge |

An end on the body net runs to the ring instead and has no pin of its own.

The SPICE view holds every segment as its own device line, left to right,
each with its body terminal on the body net.  It leaves out the dummies: a
dummy has both ends on the body net, signoff's lvs drops such a shorted
dummy from the layout too, and each kit resistor costs a simulation as much
as a transistor.  The device name carries the width, so a line gives l
alone, as Magic extracts it.

## The test list

`tests/cases/res_arrays.py` holds three chains.  `make case-views` builds them
into build/cases/, and `make signoff-res` runs `signoff run
signoff/res_arrays.toml` on them.  The table gives the figures of that run on
this commit, which ended SIGNOFF PASS, and each chain's value from the model
at the three sign-off corners.

| cell | segments | dummies each end | nets a, b, body | tt, 27 C | ss_hot, 85 C | ff_cold, -40 C | area |
|---|---|---|---|---|---|---|---|
| res_nulling | 1 x 2.79 um | 2 | d1p, zp, vssa | 20.366 kohm | 23.397 kohm | 17.311 kohm | 61 um2 |
| res_vicm | 10 x 22.6 um | 2 | vicm, vssa, vssa | 1664.832 kohm | 1914.320 kohm | 1415.112 kohm | 391 um2 |
| res_one_dummy | 4 x 5 um | 1 | a, b, vssa | 146.667 kohm | 168.572 kohm | 124.669 kohm | 79 um2 |

res_nulling is the OTA's xnull_p in one segment, the same device line as the
OTA's netlist.  res_vicm stands for the OTA's xvicm_resistor of 226 um.  The
model takes 0.0592 um off each segment's body, so the ten segments hold
0.53 um less body than the one long resistor (0.24 %), and their 18 more
heads add 0.12 %.  The chain is 0.12 % lower.

The bench `benches/res_arrays.sp` drives each chain on the extracted netlist
at 0.1 V beside the kit resistor it stands for, and each row holds the
difference within ±1 %, so a dropped or added segment of res_vicm (10 %)
fails.

| row | reference | tt | ss_hot | ff_cold | verdict |
|---|---|---|---|---|---|
| res_nulling | one resistor of 2.79 um | -0.005 % | -0.005 % | -0.005 % | met |
| res_vicm | one resistor of 226 um | -0.118 % | -0.129 % | -0.117 % | met |
| res_one_dummy | four resistors of 5 um in series | -0.001 % | -0.001 % | -0.001 % | met |

Magic extracts each segment as its own sky130_fd_pr__res_xhigh_po_0p35 with
its l.  signoff's lvs merges resistors in series and drops shorted dummies
before it compares sizes within 1 %, so it holds a chain's total length but
not each segment's.  A segment of res_vicm drawn 1.3 % long passes it.
`tests/test_resistors.py` therefore measures every resistor body and its
length between the contacts in the GDS against the SPICE view.
