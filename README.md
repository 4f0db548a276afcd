# fumarole-sizer

Sizes and draws low-power switched-capacitor readouts for capacitive MEMS
accelerometers on SKY130, and signs them off over corners, mismatch and
extraction.  Release 1 is the fully differential CDS charge integrator at
1.4 V (1.3 to 1.5 V).

## Set-up and test

The whole set-up on a fresh machine, from the project's root:

    make
    make test

`make` makes the virtual environment `.venv` from PyPI (pyproject.toml) and
builds every view from source into build/.  `make test` builds the device
tables, sizes both OTAs, the CMFB's and the integrator's switches, runs the
tests and the own checks (guard rings, floating nets, the emulator's
middle-node parasitics, the pending list), sizes the family of OTA
specifications in tests/cases/ota_family (`make check-family`), compares the
sizing engine with ngspice (`make agree`), and runs the four sign-off
configurations whole.  The integrator's sign-off runs beside the
rest, so each part's output appears whole when that part ends.  CI runs
`bash .ci/run`, which first installs the Debian packages it uses and checks
that every tool below answers.

## Tools the project needs

ngspice, Magic, Netgen, KLayout (with its Python module), OpenVAF, the SKY130
kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine.
`signoff run signoff/integrator.toml` judges the design, and
`signoff run signoff/arrays.toml`, `signoff/mos_arrays.toml` and
`signoff/res_arrays.toml` judge the array compiler on its fixed test lists.
Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failing item stands on the pending list,
`signoff/pending`, which also lists each part of the brief not built yet.

## Layout of the repository

| path | what |
|---|---|
| specs/, signoff/integrator.limits.toml | the locked specification (equal copies; `make lock` refreshes them) |
| signoff/integrator.toml | the sign-off configuration: cells, views, benches, faults |
| signoff/arrays.toml, mos_arrays.toml, res_arrays.toml | the array compiler's test lists through sign-off |
| signoff/pending | what is not met or not built yet |
| src/fumarole/ | the sizing engine, the kit's mismatch terms, array compiler, netlister, views and own checks (see "The engine's files") |
| designs/ | the one description of each block; integrator.py holds the arrays and the integrator's topology, and ota.json, ota2.json, cmfb.json and cds_switches.json are the sizing engine's, copied by `make update-sizing` |
| benches/ | ngspice benches that signoff runs; clocks.inc and start.inc hold the integrator benches' clocks, reset and starting point |
| tests/ | tests; tests/cases own inputs (the compiler's test list among them), tests/faults planted faults |
| docs/ | design notes: the compiler's MiM arrays (mim_arrays.md), MOS arrays (mos_arrays.md) and res_xhigh_po chains (res_arrays.md), cfb_array, the OTA, its sizing and layout (ota.md), the common-mode feedback and its layout (cmfb.md), the integrator, its switches, benches and crossings (cds_integrator.md) |
| doc/design_review.rst | the review's failing cases, their fixes and the tests or runs that cover them |

## The engine's files

Each cell that the engine sizes has three files: what the cell is, what it
will do, and how it is chosen.  The other files serve them all.

| file | what it holds |
|---|---|
| ota_cell.py | the OTA's devices, topology, description (JSON) and netlist |
| ota_prediction.py | the OTA's operating point from the device tables, its predicted figures and common-mode loop |
| ota.py | the loop's needs from the specification, the OTA's sizing, its search where a limit is missed, and its report |
| cmfb_cell.py | the CMFB's switches, description and netlist |
| cmfb_prediction.py | the CMFB switches' on-resistance and injected charge from the device tables |
| cmfb.py | the CMFB's sizing and its report |
| switches.py, integrator.py | the integrator's switches (description, sizing, report) and its netlist |
| loop.py, spread.py | the loop equations, and the gain spread of the drawn arrays |
| transient.py | the OTA's large-signal settling in its network, solved in time |
| devices.py, models.py | the device tables (characterisation and lookups), and the kit's mismatch terms |
| simulate.py, benches.py, measure.py | ngspice runs at the corners, the OTA's own runs, and the integrator benches' measures |
| arrays.py, floorplan.py, layout.py, netlist.py, views.py | the array compiler's MiM arrays (placement, drawing, SPICE) and the LEF of every view |
| mos.py, mos_layout.py | the compiler's MOS finger arrays: description and placement, drawing |
| resistors.py, resistor_layout.py | the compiler's res_xhigh_po segment chains: description and value, drawing |
| assembly.py, ota_layout.py, cmfb_layout.py | cells assembled from compiled arrays: the OTA's and the CMFB's floor plans |
| kit.py, spec.py, descriptions.py | the kit's facts, the specification and the design files |
| cli.py | the `fumarole` command |
| checks/ | the own checks, the agreement check and the family check |
| settling_study.py | the settling waveform of the agreement bench beside the large-signal model's and the first cut's |

A test, tests/test_imports.py, holds that no file imports another that
imports it back.

## Sizing

| command | what |
|---|---|
| `make tables` | characterise the kit's lvt devices at every corner into build/devices |
| `make sizing` | size both OTAs, the cmfb's switches and the integrator's switches into build/sizing, each with its report |
| `make update-sizing` | copy the sizing to designs/ after a change to the engine |
| `fumarole size path/to/spec.toml` | size an OTA from a specification in the form of specs/ota2.toml, or name the limit that binds |
| `make check-family` | size or refuse each OTA specification of tests/cases/ota_family against its expectation |
| `make agree` | compare the engine's predictions with ngspice and print one table |
| `python -m fumarole.settling_study ota2 ff_hot` | set the agreement bench's settling waveform beside the large-signal model's and the first cut's |
| `fumarole layout designs/ota.json` | draw the OTA (or the CMFB, from designs/cmfb.json): its drawn netlist, GDS and LEF under build/ |
| `fumarole predict designs/ota.json` | predict a description's figures at every corner |
| `make check-floating` | hold that the emulator's string middle nodes are cfb_array's only nets without a DC path |
| `make check-parasitics` | measure each middle node's parasitic and each half's drive-to-X coupling with Magic |

docs/ota.md describes the OTA, the steps of its sizing and its figures,
docs/cmfb.md the common-mode feedback and the loop's bench, and
docs/cds_integrator.md the integrator's ports, switches, clocks, benches and
figures.  signoff/outside_ci/crossings.toml adds the crossings of the operating ranges
that the locked corners leave out, for `signoff sim` runs outside CI.
`fumarole size integrator` ends its report with the gain spread predicted
for cfb_array at the MiM mismatch term of each of the kit's two model sets
(docs/cfb_array.md).
