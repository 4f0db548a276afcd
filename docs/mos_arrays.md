# MOS array compiler

The compiler turns one description of a transistor array into its SPICE
subcircuit, GDS cell and LEF abstract, so the three views can't disagree.
You write the description in Python and `fumarole build` writes the views
into build/.  The code is in `src/fumarole/mos.py` (description, placement
and SPICE) and `src/fumarole/mos_layout.py` (GDS).  The LEF comes from
`views.py`, as for the MiM arrays.

## The description

An array is a `MosArray` with these fields.

| field | meaning |
|---|---|
| cell | the cell's name |
| device | "nfet" for sky130_fd_pr__nfet_01v8_lvt, "pfet" for sky130_fd_pr__pfet_01v8_lvt |
| w, l | the width and length of every finger, in um |
| pattern | "cross_quad" or "interdigitated" |
| members | the transistors, each a `Member` |
| rows | rows of an interdigitated array (default one); a cross-quad has two, or a multiple of four |
| source | where the sizes came from, for the netlist's header |
| centred | True (the default) lets one member only own the middle of an interdigitated array |
| mirrored | True draws member i and member N-1-i as mirrored twins about the array's centre |

A member has a name, a finger count and the nets of its drain, gate and
source.  Its body is the rail: vssa for an nfet array and vdda for a pfet
array.  The rail also carries the tap ring and the dummies' gates, which
keeps every dummy off.

This description from the test list is a small pfet input pair.

```python
from fumarole import mos

def mos_pair_p() -> mos.MosArray:
    members = (mos.Member("a", 8, drain="outn", gate="inp", source="tail"),
               mos.Member("b", 8, drain="outp", gate="inn", source="tail"))
    return mos.MosArray(cell="mos_pair_p", device="pfet", w=2, l=2, pattern="cross_quad",
                        members=members)
```

A design file holds such functions in its `ARRAYS` table, and
`fumarole build --design FILE.py --out DIR CELL` writes DIR/spice/CELL.spice,
DIR/gds/CELL.gds and DIR/lef/CELL.lef.

The compiler refuses a description it can't draw, with a message that names
the cause.  It refuses W under 0.42 um (diff/tap.2), L under 0.15 um on the
nfet (the model's shortest bin) and L under 0.35 um on the pfet (poly.1b).
It also refuses a W or L off the 5 nm grid, a member without fingers, and two
members on one drain.

## Patterns

A cross-quad holds two members A and B of equal finger count on one source
net, as an input pair or a load pair.  Two fingers that share a drain form a
pair, so every drain diffusion belongs to one member and every source
diffusion is shared.  The upper row holds the pairs in the order ABBA, the
lower row in the order BAAB, repeated as far as needed.  Each row holds half
of each member's pairs, so the finger count must be divisible by four.  A
long pair folds onto four rows, BAAB, ABBA, ABBA and BAAB from the bottom,
and then its finger count must be divisible by eight.  Keep a cross-quad to
four rows: the ring holds the array's only taps, and eight rows of 2 um
fingers leave the middle ones more than 15 um from the n+ tap (LU.3).

An interdigitated array holds any number of members with their own nets, as
a mirror or a row of switches.  Each member puts half of its drain-sharing
pairs on each side of the middle, spread evenly among the other members, and
the right half mirrors the left.  A member with an odd number of pairs, or
with an odd finger count, puts the pair or the finger left over at the
middle.  In a centred array only one member may do that, so give the others
finger counts divisible by four.  An array with `centred=False` takes the
odd pairs and fingers of several members at the middle in the order of the
description: use it for bias devices of one finger, whose centroids then
move off the centre by up to half the middle's length.  With more than one row, the sequence folds into rows of
equal length, and each row below the middle is mirrored into its image row
above.

A mirrored array holds two halves of a differential circuit on one row.
You list half p's members, then a member of both halves if there is one,
then half n's twins in reverse order.  The compiler lays the first half and
the middle member, and draws the second half as their mirror image, each
finger on its twin's nets.  It pairs member i's drain, gate and source with
those of member N-1-i, and refuses twins of unequal finger counts and a net
with two twins.  A middle member of an odd finger count swaps its drain and
source in the mirror.  The CDS integrator's switch arrays use it
(docs/cds_integrator.md).  A mirrored array keeps each twin's centroid at the
image of the other's, not at the centre.

In a cross-quad and in an interdigitated array that is not mirrored, each
member's centroid lies at the array centre within one poly pitch.
Every finger has a dummy or another finger on both sides, so all of them see
the same neighbours.

## Dummies

Each row ends with a dummy finger at both ends.  An end dummy's outer
diffusion joins its inner one, so both its diffusions are on one net and it
joins no two nets.  Where two neighbouring diffusions carry different nets,
as between two switches, a dummy finger separates them.  Its gate is on the
rail, so it is off, but it leaks between the two nets as any off finger does
and adds one gate overlap to each.

The SPICE subcircuit gives each member one line, its finger count as `m`
and the model's multiplier beside it, and each set of dummies on the same
nets one line.  It leaves out the dummies with every terminal on the rail,
which LVS drops from the layout as shorted dummies.  LVS merges the drawn
fingers in parallel and matches these lines, and a simulation pays for a
line, not for each finger.

## The finger

Gates run vertically across a row's diffusion at the poly pitch L + S.  S is
the width of a diffusion between two gates.  It is 0.29 um, a licon column
and licon.11 plus one grid step on each side, and it grows to 0.5 um - L for
gates shorter than 0.21 um, so that the gate contacts keep li.3 and poly.2
apart.  S is rounded up to 10 nm, so each licon column lies centred on the
grid.  The diffusions at a row's ends are S wide too, which covers poly.7.

Each gate has a poly head under the row with one licon, 0.27 um from the
diffusion.  That clears Magic's 0.235 um from a poly contact to
p-diffusion, and keeps the head's li pad li.3 from the diffusions' li
columns.  npc covers the heads of a row in one strip.  Each diffusion takes a licon column along its
width, an li column and an mcon column.  nsdm or psdm covers the row's
diffusion by 0.125 um, and lvtn covers it by lvtn.4b.

## Routing

Each row has a channel of met2 tracks under it, one for each gate net of the
row and one for the rail, and a channel over it, one track for each
diffusion net.  A met1 stub runs from each gate's mcon down to its net's
track and a met1 column from each diffusion up to its net's track, each
ending on a via1.  Tracks are 0.3 um wide on a 0.6 um pitch.  A net with
tracks in more than one channel joins them on a met1 column left of the
rows.

The rail's tracks cross the whole array and land on the ring's met1 on both
sides through a via1.  A diffusion on the rail, such as the sources of an
nfet load pair on vssa, joins the ring in the same way.

## The ring and the ports

A closed tap ring 0.41 um wide surrounds the rows and the join columns,
0.6 um from the wiring.  It is p+ tap on the substrate around an nfet array
and n+ tap around a pfet array, whose n-well covers the ring by diff/tap.10.
It carries licon, li, mcon and met1 along its whole length.
`python -m fumarole.checks.guard` holds each ring closed, contacted and on
its net.

| port | layer | where |
|---|---|---|
| each drain, gate and source net | met2 | a pin 0.8 um long at the left edge, 1 um outside the ring, on the net's lowest track |
| the rail | met1 | a pin 2 um long at the middle of the ring's lower side |
| the rail | met2 | a pin 0.8 um long at the left edge, from a via1 at the ring's lower left corner |

The subcircuit's ports are each member's drain, gate and source in the
order of the description, then the rail.

## The test list

`tests/cases/mos_arrays.py` holds a fixed list of descriptions.  `make
case-views` builds them into build/cases/, and `signoff run
signoff/mos_arrays.toml` judges their drc, lvs, pex and lef.  The table gives
the figures of that run on this commit.

| cell | device | pattern | W / L | members (fingers) | rows | devices | size | area |
|---|---|---|---|---|---|---|---|---|
| mos_pair_p | pfet | cross_quad | 2 / 2 um | a 8, b 8 | 2 | 20 | 30.19 x 14.92 um | 450 um2 |
| mos_load_n | nfet | cross_quad | 1 / 4 um | a 4, b 4 | 2 | 12 | 31.58 x 11.61 um | 367 um2 |
| mos_mirror_p | pfet | interdigitated | 1 / 1 um | ref 2, out1 4, out2 8 | 1 | 16 | 25.13 x 7.50 um | 188 um2 |
| mos_mirror_p2 | pfet | interdigitated | 1 / 1 um | ref 4, out1 4, out2 8 | 2 | 20 | 18.79 x 12.92 um | 243 um2 |
| mos_switch_n | nfet | interdigitated | 0.42 / 0.5 um | s1 4, s2 2, s3 4 | 1 | 16 | 16.38 x 9.21 um | 151 um2 |

The devices column counts the dummies too.  The bench and rows of the list
are in "Sign-off" below.

`tests/test_mos.py` builds the list and a three-row mirror through the
command line's compiler.  It holds each member's centroid at the centre
within one pitch, and compares the finger counts, W and L of the SPICE lines
with the gates of the GDS and the LEF's size with the GDS.  It runs the guard
check on each cell and feeds the compiler descriptions just past each limit.

## Sign-off

The bench `benches/mos_arrays.sp` judges what the compiler is for, matching
by construction.  It biases each cell of the test list on its extracted
netlist and prints one member against another, so the rows hold only what
the wiring and the drawn geometry do, since the netlist has no mismatch.  The
configuration extracts each cell with `parasitics = "rc"`, because a
capacitance alone changes no DC current.  With capacitance only, every row
reads under 1e-9 %.

| row | what it compares | bias | bound |
|---|---|---|---|
| pair_p | drain current of b against a | both gates at 0.5 V, both drains at 0.2 V, 20 uA tail | ±0.1 % |
| pair_p_gm | transconductance of b from inn against a from inp | as pair_p, tail held at 1 kHz | ±0.1 % |
| load_n | drain current of b against a | gates on a kit diode of one member's size at 10 uA, drains at its voltage | ±0.1 % |
| mirror_p_out1, mirror_p_out2 | each output over ref, against the finger ratio of 2 and 4 | 5 uA through ref, drains at ref's voltage | ±0.5 % |
| mirror_p2_out1, mirror_p2_out2 | each output over ref, against the finger ratio of 1 and 2 | 10 uA through ref, drains at ref's voltage | ±0.5 % |
| switch_s1, switch_s2, switch_s3 | on-conductance per finger against the mean of the other two switches' | gate at the supply, 10 mV across from 0 V, one switch on at a time | ±1 % |

The pair's bound of 0.1 % is 0.12 mV of input offset at its transconductance
at tt.  The deck writes each finger ratio itself, so a finger that the
compiler drops or puts on another net shows as an error.  A finger dropped
from a member of mos_pair_p moves pair_p by 14 %, and a finger of a on inn
moves pair_p_gm by 14 %.  A finger dropped from out1 of mos_mirror_p moves
mirror_p_out1 by 25 %, and one dropped from s1 moves switch_s1 by 24 %.  Row
pair_p_gm is there because the gates of pair_p sit at one voltage, where a
finger on the other member's gate still carries its share.

The table gives the rows' figures from `signoff run signoff/mos_arrays.toml`
on this commit, which ended SIGNOFF PASS in 6 s.

| row | tt | ss_hot | ff_cold | verdict |
|---|---|---|---|---|
| pair_p | +0.00006 % | +0.00005 % | +0.00008 % | met |
| pair_p_gm | +0.00014 % | +0.00011 % | +0.00018 % | met |
| load_n | +0.0006 % | +0.0006 % | +0.0008 % | met |
| mirror_p_out1 | +0.008 % | +0.008 % | +0.009 % | met |
| mirror_p_out2 | +0.122 % | +0.112 % | +0.137 % | met |
| mirror_p2_out1 | +0.0004 % | +0.0004 % | +0.0004 % | met |
| mirror_p2_out2 | +0.228 % | +0.209 % | +0.256 % | met |
| switch_s1 | +0.309 % | +0.198 % | +0.486 % | met |
| switch_s2 | -0.069 % | -0.044 % | -0.109 % | met |
| switch_s3 | -0.239 % | -0.154 % | -0.376 % | met |

The deck also prints what the rows are made of.  At tt, in the same run, each
pair member carries 10.000 uA at 81.80 uS, and each load member 9.966 uA
against the kit diode's current.  A finger of the switch row conducts 138.2 uS
(s1), 137.8 uS (s2) and 137.7 uS (s3), against 152.4 uS for one kit finger.
That 9 % comes from the contact and wiring resistance that Magic extracts in
series with every finger, nearly alike, so it doesn't part the switches.
Size a switch from the extracted figure, not the kit finger's.
