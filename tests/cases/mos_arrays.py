"""MOS arrays of the compiler's fixed test list."""

from __future__ import annotations

from fumarole import mos


def mos_pair_p() -> mos.MosArray:
    """A small pfet input pair: two members of eight fingers on one tail."""
    members = (mos.Member("a", 8, drain="outn", gate="inp", source="tail"),
               mos.Member("b", 8, drain="outp", gate="inn", source="tail"))
    return mos.MosArray(cell="mos_pair_p", device="pfet", w=2, l=2, pattern="cross_quad",
                        members=members)


def mos_load_n() -> mos.MosArray:
    """A first-stage nfet load pair on vssa, on one bias."""
    members = (mos.Member("a", 4, drain="outn", gate="nbias", source="vssa"),
               mos.Member("b", 4, drain="outp", gate="nbias", source="vssa"))
    return mos.MosArray(cell="mos_load_n", device="nfet", w=1, l=4, pattern="cross_quad",
                        members=members)


def mos_mirror_p() -> mos.MosArray:
    """A pfet mirror of a diode and two outputs of 1, 2 and 4 times its size."""
    members = (mos.Member("ref", 2, drain="pbias", gate="pbias", source="vdda"),
               mos.Member("out1", 4, drain="iout1", gate="pbias", source="vdda"),
               mos.Member("out2", 8, drain="iout2", gate="pbias", source="vdda"))
    return mos.MosArray(cell="mos_mirror_p", device="pfet", w=1, l=1, pattern="interdigitated",
                        members=members)


def mos_mirror_p2() -> mos.MosArray:
    """A pfet mirror folded on two rows, each member a multiple of four fingers."""
    members = (mos.Member("ref", 4, drain="pbias", gate="pbias", source="vdda"),
               mos.Member("out1", 4, drain="iout1", gate="pbias", source="vdda"),
               mos.Member("out2", 8, drain="iout2", gate="pbias", source="vdda"))
    return mos.MosArray(cell="mos_mirror_p2", device="pfet", w=1, l=1, pattern="interdigitated",
                        members=members, rows=2)


def mos_switch_n() -> mos.MosArray:
    """A row of three nfet switches with their own clocks and terminals."""
    members = (mos.Member("s1", 4, drain="a1", gate="ph1", source="b1"),
               mos.Member("s2", 2, drain="a2", gate="ph2", source="b2"),
               mos.Member("s3", 4, drain="a3", gate="rst", source="b3"))
    return mos.MosArray(cell="mos_switch_n", device="nfet", w=0.42, l=0.5, pattern="interdigitated",
                        members=members)


ARRAYS = {f.__name__: f for f in (mos_pair_p, mos_load_n, mos_mirror_p, mos_mirror_p2,
                                  mos_switch_n)}
