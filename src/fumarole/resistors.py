"""res_xhigh_po segment chains."""

from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass

from . import kit, models
from .arrays import DescriptionError
from .resistor_layout import draw_chain

# resistor corner -> section of sky130.lib.spice with that resistor corner and
# the typical transistors
SECTIONS = {"nom": "tt", "low": "ll", "high": "hh"}
NUMBER = r"[0-9]+(?:\.[0-9]*)?(?:e[+-]?[0-9]+)?"
JOINT = re.compile(r"joint[0-9]+")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class ResistorChain:
    """A chain of segments of segment_l um in series from a to b, with dummies at each end."""
    cell: str
    segments: int
    segment_l: float             # um, between the contacts
    a: str
    b: str
    body: str                    # substrate, dummies and guard ring
    dummies: int = 2             # at each end
    w: float = kit.XHIGH_PO_W
    source: str = ""


@dataclass(frozen=True)
class Segment:
    name: str
    position: int                # left to right, dummies included
    bottom: str
    top: str
    dummy: bool


# ---- description -----------------------------------------------------------

def _whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def validate(chain: ResistorChain) -> None:
    # check the description's kind and name
    where = getattr(chain, "cell", "") or "chain"
    if not isinstance(chain, ResistorChain):
        raise DescriptionError(f"{chain!r} is no ResistorChain")
    if not isinstance(chain.cell, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", chain.cell):
        raise DescriptionError(f"cell name {chain.cell!r} is no SPICE name")

    # check the counts
    if not _whole(chain.segments) or chain.segments < 1:
        raise DescriptionError(f"{where}: a chain needs at least one segment, got {chain.segments!r}")
    if not _whole(chain.dummies) or chain.dummies < 1:
        raise DescriptionError(f"{where}: a chain needs at least one dummy at each end, "
                               f"got {chain.dummies!r}")

    # check the segment against the kit's device
    if not isinstance(chain.w, (int, float)) or not math.isclose(chain.w, kit.XHIGH_PO_W, abs_tol=1e-9):
        raise DescriptionError(f"{where}: width {chain.w!r} um: the compiler draws {kit.XHIGH_PO} "
                               f"only, {kit.XHIGH_PO_W} um wide")
    l = chain.segment_l
    if not isinstance(l, (int, float)) or isinstance(l, bool) or not math.isfinite(l):
        raise DescriptionError(f"{where}: segment length {l!r} is not a number")
    if l < kit.XHIGH_PO_L_MIN - 1e-9:
        raise DescriptionError(f"{where}: segment length {l} um is under the kit's least "
                               f"{kit.XHIGH_PO_L_MIN} um for {kit.XHIGH_PO}")
    if not kit.on_grid(l):
        raise DescriptionError(f"{where}: segment length {l} um is off the {kit.GRID} um grid")

    # check the nets
    for role in ("a", "b", "body"):
        net = getattr(chain, role)
        if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
            raise DescriptionError(f"{where}: net {role} is missing or no SPICE name: {net!r}")
    if chain.a == chain.b:
        raise DescriptionError(f"{where}: both ends on {chain.a} would short the chain")
    for role in ("a", "b", "body"):
        if JOINT.fullmatch(getattr(chain, role)):
            raise DescriptionError(f"{where}: net {role} is named {getattr(chain, role)}, as the "
                                   f"chain's inner joints are")


def split(length: float, segment_l: float) -> int:
    """Whole segments of segment_l in length; a remainder is refused with the
    nearest counts and the segment lengths that divide length exactly."""
    if not (isinstance(length, (int, float)) and length > 0 and math.isfinite(length)):
        raise DescriptionError(f"chain length must be positive, got {length!r}")
    if not (isinstance(segment_l, (int, float)) and segment_l > 0 and math.isfinite(segment_l)):
        raise DescriptionError(f"segment length must be positive, got {segment_l!r}")

    # take a whole count
    count = length / segment_l
    if abs(count - round(count)) < 1e-6 and round(count) >= 1:
        return round(count)

    # name the counts on either side, and the segments that divide length
    low, high = max(math.floor(count), 1), math.ceil(count)
    counts = [f"{n} x {segment_l:g} um = {n * segment_l:g} um" for n in sorted({low, high})]
    exact = [f"{n} x {length / n:g} um" for n in sorted({low, high})
             if kit.on_grid(length / n) and length / n >= kit.XHIGH_PO_L_MIN]
    keep = f", or keep {length:g} um as {' or '.join(exact)}" if exact else \
        f"; no segment near {segment_l:g} um on the {kit.GRID} um grid divides {length:g} um"
    raise DescriptionError(f"{length:g} um is {count:.3f} segments of {segment_l:g} um: take "
                           f"{' or '.join(counts)}{keep}")


def chain_segments(chain: ResistorChain) -> list[Segment]:
    """Every segment left to right: dummies, the chain, dummies."""
    n, d = chain.segments, chain.dummies

    def node(j):
        return chain.a if j == 0 else chain.b if j == n else f"joint{j}"

    found = [Segment(f"dummy{i + 1}", i, chain.body, chain.body, True) for i in range(d)]
    for k in range(n):
        # alternate the ends, so that each joint links two neighbours' heads
        bottom, top = (node(k), node(k + 1)) if k % 2 == 0 else (node(k + 1), node(k))
        found.append(Segment(f"segment{k + 1}", d + k, bottom, top, False))
    found += [Segment(f"dummy{d + i + 1}", d + n + i, chain.body, chain.body, True) for i in range(d)]
    return found


def ports(chain: ResistorChain) -> list[str]:
    return list(dict.fromkeys((chain.a, chain.b, chain.body)))


# ---- value -----------------------------------------------------------------

@dataclass(frozen=True)
class SegmentModel:
    """Body and head terms of sky130_fd_pr__res_xhigh_po at one resistor corner.

    R = rs (l - dl) / w' + 2 head hf t / (w' + head_w),
    w' = w - dw - crowding max(knee - w, 0), t = 1 + tc1 dT + tc2 dT^2,
    dT = temp - tnom, lengths in um.
    """
    corner: str
    rs: float                    # ohm per square
    head_factor: float
    dl: float
    dw: float
    crowding: float
    knee: float
    head: float                  # ohm um
    head_w: float
    head_tc1: float              # 1/K
    head_tc2: float              # 1/K^2
    head_tnom: float             # C

    def width(self, w: float) -> float:
        return w - self.dw - self.crowding * max(self.knee - w, 0.0)

    def body(self, l: float, w: float = kit.XHIGH_PO_W) -> float:
        return self.rs * (l - self.dl) / self.width(w)

    def heads(self, w: float = kit.XHIGH_PO_W, temp: float = 27.0) -> float:
        dt = temp - self.head_tnom
        return (2.0 * self.head * self.head_factor / (self.width(w) + self.head_w)
                * (1 + self.head_tc1 * dt + self.head_tc2 * dt * dt))

    def resistance(self, l: float, w: float = kit.XHIGH_PO_W, temp: float = 27.0) -> float:
        return self.body(l, w) + self.heads(w, temp)


def _arithmetic(expression: str, where: str, corner_factor: float) -> float:
    text = re.sub(r"\s+", "", expression).replace("corner_factor", repr(corner_factor))
    if not re.fullmatch(r"[0-9eE.+\-*()]+", text):
        raise ModelError(f"{where}: can't read {expression!r}")
    return float(eval(text, {"__builtins__": {}}, {}))


def _parameter(text: str, name: str, where: str) -> float:
    """A corner parameter {a + corner_factor * b} whose Monte Carlo term is off."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}(.*)$", text, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"{where}: {len(found)} definitions of {name}, expected one")
    expression, rest = found[0]
    factor = re.findall(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if len(factor) != 1:
        raise ModelError(f"{where}: corner_factor is not set once")

    # check that the process term is off
    if rest.strip():
        switch = re.findall(rf"^\.param\s+mc_pr_switch\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
        if "mc_pr_switch*" not in rest.replace(" ", "").lower() or switch != ["0"]:
            raise ModelError(f"{where}: {name} has a process term {rest.strip()!r} that is not off")
    return _arithmetic(expression, where, float(factor[0]))


def _subcircuit(text: str, name: str, where: str) -> str:
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text, re.M | re.S | re.I)
    if not found:
        raise ModelError(f"{where}: no subcircuit {name}")
    return found.group(0)


def _term(body: str, pattern: str, what: str, where: str) -> tuple[float, ...]:
    found = re.search(pattern, re.sub(r"[ \t]+", "", body), re.M)
    if not found:
        raise ModelError(f"{where}: {what} is not in the form the value is computed from")
    return tuple(float(v) for v in found.groups())


@functools.lru_cache(maxsize=None)
def segment_model(corner: str = "nom") -> SegmentModel:
    """The terms as ngspice reads them through sky130.lib.spice at a corner."""
    if corner not in SECTIONS:
        raise ModelError(f"resistor corner must be one of {', '.join(SECTIONS)}, got {corner!r}")
    library = kit.model_library()
    try:
        text = models.section_text(library, SECTIONS[corner])
    except models.ModelError as error:
        raise ModelError(str(error)) from None
    return model_of_text(text, corner, f"{library}, section {SECTIONS[corner]}")


def model_of_text(text: str, corner: str, where: str) -> SegmentModel:
    """The terms of a library section's text; a term in another form fails."""
    # read the geometry terms
    body = _subcircuit(text, "sky130_fd_pr__res_xhigh_po", where)
    n = NUMBER
    (dl,) = _term(body, rf"^(?:\.param|\+)?leff=\{{l-({n})\}}", "leff", where)
    # sw_polycd is 5.5e-9 at most (ff and ss), and the model adds twice it to
    # a width in um, which moves the width by under 1e-7: it is left out.
    (dw,) = _term(body, rf"^(?:\.param|\+)?weff=\{{w-({n})\+2\*sw_polycd\}}", "weff", where)
    head, crowding, knee, head_w = _term(
        body, rf"^(?:\.param|\+)?rhead0=\{{({n})/\(weff-({n})\*max\(({n})-w,0\)\+({n})\)\}}", "rhead0", where)
    body_terms = _term(
        body, rf"^(?:\.param|\+)?rbody0=\{{sw_sky130_fd_pr__res_xhigh_po_rs\*leff"
              rf"/\(weff-({n})\*max\(({n})-w,0\)\)\}}", "rbody0", where)
    if body_terms != (crowding, knee):
        raise ModelError(f"{where}: rhead0 and rbody0 crowd the width differently")

    # read the heads' temperature card
    head_tc1, head_tc2, head_tnom = _term(
        body, rf"^\.modelresheadrtc1=(-?{n})tc2=(-?{n})tnom=(-?{n})$", "reshead", where)

    # hold the lines that the value takes as written
    for line in (r"^(?:\.param|\+)?rhead=\{rhead0\*sw_poly_head_res\*", r"^rend1r0t1resheadr=\{rhead\}$",
                 r"^rend2t2r1resheadr=\{rhead\}$", r"^rbodyt1t2resbodyr=\{rbody\*"):
        if not re.search(line, re.sub(r"[ \t]+", "", body), re.M):
            raise ModelError(f"{where}: no line {line!r} in sky130_fd_pr__res_xhigh_po")
    return SegmentModel(corner, _parameter(text, "sw_sky130_fd_pr__res_xhigh_po_rs", where),
                        _parameter(text, "sw_poly_head_res", where), dl, dw, crowding, knee, head, head_w,
                        head_tc1, head_tc2, head_tnom)


def segment_value(l: float, corner: str = "nom", w: float = kit.XHIGH_PO_W, temp: float = 27.0) -> float:
    """One segment between its contacts at temp C and small signal, in ohm.

    ngspice applies the model cards' tc1 and tc2 to the heads but not to the
    body, whose value is an expression of its own voltage, so the body keeps
    no temperature coefficient here either; the voltage terms are unity at
    zero bias.
    """
    return segment_model(corner).resistance(l, w, temp)


def chain_value(chain: ResistorChain, corner: str = "nom", temp: float = 27.0) -> float:
    """From a to b, in ohm."""
    validate(chain)
    return chain.segments * segment_value(chain.segment_l, corner, chain.w, temp)


# ---- views -------------------------------------------------------------------

def spice(chain: ResistorChain, generator: str) -> str:
    """Each segment and dummy as the layout holds it, left to right."""
    validate(chain)
    lines = [
        f"* {chain.cell}: {kit.XHIGH_PO} chain, {chain.segments} "
        f"segment{'' if chain.segments == 1 else 's'} of {chain.segment_l:g} um "
        f"and {chain.dummies} dummies at each end",
        f"* Generated by {generator}; do not edit, rebuild with make.",
    ]
    if chain.source:
        lines.append(f"* Sizes from {chain.source}.")
    lines.append(f".subckt {chain.cell} {' '.join(ports(chain))}")
    # Leave out a dummy with both ends on the body: lvs drops such a shorted
    # dummy from the layout too, and each kit resistor is costly to simulate.
    for s in chain_segments(chain):
        if s.dummy and s.bottom == s.top == chain.body:
            continue
        lines.append(f"x{s.name} {s.bottom} {s.top} {chain.body} {kit.XHIGH_PO} l={chain.segment_l:g}")
    lines.append(f".ends {chain.cell}")
    return "\n".join(lines) + "\n"


def views(chain: ResistorChain, generator: str):
    """(drawing, SPICE text, report line) of one chain."""
    validate(chain)
    drawing = draw_chain(chain, chain_segments(chain))
    x1, y1, x2, y2 = drawing.bbox()
    value = chain_value(chain, "nom")
    line = (f"{chain.cell}: {chain.segments} x {chain.segment_l:g} um {kit.XHIGH_PO} and "
            f"{2 * chain.dummies} dummies, {value / 1e3:.3f} kohm at nom and 27 C, {x2 - x1:.2f} x "
            f"{y2 - y1:.2f} um = {(x2 - x1) * (y2 - y1):.0f} um2")
    return drawing, spice(chain, generator), line
