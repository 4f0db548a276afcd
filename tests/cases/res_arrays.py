"""res_xhigh_po chains of the compiler's fixed test list."""

from __future__ import annotations

from fumarole import resistors


def res_nulling() -> resistors.ResistorChain:
    # one segment, as the OTA's netlist holds xnull_p
    return resistors.ResistorChain(cell="res_nulling", segments=1, segment_l=2.79, a="d1p", b="zp",
                                   body="vssa", source="views/spice/ota.spice (xnull_p, l=2.79)")


def res_vicm() -> resistors.ResistorChain:
    return resistors.ResistorChain(cell="res_vicm", segments=resistors.split(226, 22.6), segment_l=22.6,
                                   a="vicm", b="vssa", body="vssa",
                                   source="views/spice/ota.spice (xvicm_resistor, l=226)")


def res_one_dummy() -> resistors.ResistorChain:
    return resistors.ResistorChain(cell="res_one_dummy", segments=4, segment_l=5.0, a="a", b="b",
                                   body="vssa", dummies=1)


ARRAYS = {f.__name__: f for f in (res_nulling, res_vicm, res_one_dummy)}
