"""Two-stage Miller OTA layout."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import assembly, kit, layout, mos, mos_layout, resistors
from .ota_cell import PORTS, RESISTOR, Description, SizingError

GENERATOR = "fumarole layout (src/fumarole/ota_layout.py)"

# The floor plan: each array's transistors, pattern, whether its members'
# odd fingers must each own the middle, and its row, bottom up.  The
# first-stage loads are interdigitated, not cross-quad, since the sizing gives
# them five fingers each and a cross-quad needs a multiple of four; their odd
# fingers stand side by side at the middle.  The bias devices of one finger
# share arrays in the same way.
GROUPS = (
    ("loads", 0, "interdigitated", False, ("load_p", "load_n")),
    ("stage2", 0, "cross_quad", True, ("stage2_p", "stage2_n")),
    ("mirrors", 0, "interdigitated", False, ("bias_n", "bias_mirror", "cm_diode", "replica_load",
                                             "replica_mirror")),
    ("controls", 0, "interdigitated", False, ("cm_control", "replica_control")),
    ("pair", 1, "cross_quad", True, ("pair_p", "pair_n")),
    ("sources", 1, "interdigitated", True, ("tail", "source_p", "source_n")),
    ("biases", 1, "interdigitated", False, ("bias_p", "cm_source", "replica_tail", "replica_source",
                                            "vicm_source")),
    ("replica", 1, "interdigitated", True, ("replica_pair",)),
    ("feeds", 1, "interdigitated", False, ("cm_feed", "replica_feed")),
)
RESISTOR_ROW = 2
# Fold a cross-quad of this many fingers a member or more onto four rows.  The
# arrays have taps in their ring only, and eight rows would leave the middle
# fingers more than 15 um from the n+ ring (LU.3).
LONG_PAIR = 32
# Draw up to this many sized fingers of a long cross-quad as one finger of
# their summed width.  A simulation of the drawn cell pays for every finger,
# and the input pair's 192 made the extracted ota bench ten times slower than
# the schematic's.
FOLD = 4
# Cut a long resistor into segments near this length.
SEGMENT_L = 25.0


@dataclass
class Plan:
    """The OTA's arrays and MiM capacitors, each with its row."""
    cell: str
    arrays: list                  # (row, MosArray or ResistorChain)
    capacitors: list              # (row, name, side, top, bottom)


def _rail(kind: str) -> str:
    return "vssa" if kind == "nfet" else "vdda"


def _fold(pattern: str, fingers: list[int]) -> int:
    """Sized fingers drawn as one, for a cross-quad of many: the most, up to
    FOLD, that leaves each member a finger count the pattern takes."""
    if pattern != "cross_quad":
        return 1
    for fold in range(FOLD, 1, -1):
        if all(n % fold == 0 and (n // fold) % 4 == 0 and n // fold >= LONG_PAIR // FOLD for n in fingers):
            return fold
    return 1


def _rows(pattern: str, fingers: int) -> int:
    """Four rows for a long cross-quad whose fingers share among them, else the pattern's own."""
    if pattern == "cross_quad" and fingers >= LONG_PAIR and fingers % 8 == 0:
        return 4
    return 0


def mos_arrays(d: Description) -> list[tuple[int, mos.MosArray]]:
    """The description's transistors grouped into the floor plan's arrays."""
    found, placed = [], set()
    for name, row, pattern, centred, members in GROUPS:
        transistors = [d.transistor(m) for m in members]
        kinds = {(t.kind, t.w, t.l) for t in transistors}
        if len(kinds) != 1:
            raise SizingError(f"{d.cell}: array {name} mixes devices {sorted(kinds)}")
        kind, w, l = kinds.pop()
        for t in transistors:
            if t.body != _rail(kind):
                raise SizingError(f"{d.cell}: {t.name} has its body on {t.body}, not {_rail(kind)}")
        fold = _fold(pattern, [t.fingers for t in transistors])
        found.append((row, mos.MosArray(
            cell=f"{d.cell}_{name}", device=kind, w=round(w * fold, 6), l=l, pattern=pattern,
            centred=centred, rows=_rows(pattern, transistors[0].fingers // fold),
            members=tuple(mos.Member(t.name, t.fingers // fold, t.drain, t.gate, t.source)
                          for t in transistors),
            source=f"designs/{d.cell}.json")))
        placed |= set(members)
    left = [t.name for t in d.transistors if t.name not in placed]
    if left:
        raise SizingError(f"{d.cell}: transistors {', '.join(left)} belong to no array of the floor plan")
    return found


def segments_of(length: float) -> tuple[int, float]:
    """Count and length of segments near SEGMENT_L that divide length on the grid."""
    count = max(1, math.ceil(length / SEGMENT_L - 1e-9))
    for n in range(count, count + 200):
        if kit.on_grid(length / n) and length / n >= kit.XHIGH_PO_L_MIN:
            return n, round(length / n, 6)
    raise SizingError(f"no segment count near {SEGMENT_L} um divides {length} um on the grid")


def plan(d: Description) -> Plan:
    arrays: list = mos_arrays(d)
    for r in d.resistors:
        count, segment = segments_of(r.l)
        arrays.append((RESISTOR_ROW, resistors.ResistorChain(
            cell=f"{d.cell}_{r.name}", segments=count, segment_l=segment, a=r.a, b=r.b, body=r.body,
            source=f"designs/{d.cell}.json ({r.name}, l={r.l:g})")))
    capacitors = [(RESISTOR_ROW, f"{d.cell}_{c.name}", c.side, c.top, c.bottom) for c in d.capacitors]
    return Plan(d.cell, arrays, capacitors)


def _drawing_and_spice(description, generator: str):
    if isinstance(description, mos.MosArray):
        drawing, text, _ = mos_layout.views(description, generator)
        # turn the array so that its left-edge pins face the channel below it
        return assembly.transposed(drawing), text
    drawing, text, _ = resistors.views(description, generator)
    return drawing, text


def _ports(text: str) -> list[str]:
    line = next(line for line in text.splitlines() if line.startswith(".subckt "))
    return line.split()[2:]


def build(d: Description):
    """(drawing, SPICE text) of the whole OTA from its description."""
    p = plan(d)
    rows: dict[int, list[assembly.Part]] = {}
    subcircuits, instances = [], []
    chains = {f"{d.cell}_{r.name}": r for r in d.resistors}
    for row, description in p.arrays:
        drawing, text = _drawing_and_spice(description, GENERATOR)
        rows.setdefault(row, []).append(assembly.Part(description.cell, drawing))

        # Write a resistor as the sizing has it, one device: lvs merges the
        # drawn segments in series and drops the shorted dummies, and each
        # segment costs a simulation as much as a transistor.
        if isinstance(description, resistors.ResistorChain):
            r = chains[description.cell]
            instances.append(f"x{r.name} {r.a} {r.b} {r.body} {RESISTOR} l={r.l:g}")
            continue
        subcircuits.append(text)
        instances.append(f"x{description.cell} {' '.join(_ports(text))} {description.cell}")
    for row, name, side, top, bottom in p.capacitors:
        drawing = layout.draw_mim_capacitor(name, side, top, bottom, "vssa")
        rows.setdefault(row, []).append(assembly.Part(name, drawing))
        instances.append(f"x{name} {top} {bottom} {kit.MIM} w={side:g} l={side:g}")
    try:
        drawing = assembly.assemble(d.cell, [rows[r] for r in sorted(rows)], PORTS)
    except layout.LayoutError as error:
        raise SizingError(f"{d.cell}: {error}") from None
    header = [f"* {d.cell}: two-stage Miller fully differential OTA ({d.design}), as drawn",
              f"* Generated by {GENERATOR} from designs/{d.cell}.json; do not edit, rebuild with make."]
    top = [f".subckt {d.cell} {' '.join(PORTS)}", *instances, f".ends {d.cell}"]
    return drawing, "\n".join(header) + "\n" + "".join(subcircuits) + "\n".join(top) + "\n"


def write(d: Description, out: Path) -> tuple[Path, Path, Path]:
    """Write the OTA's drawn netlist, GDS and LEF under out."""
    drawing, text = build(d)
    return assembly.write(d.cell, drawing, text, out, GENERATOR)
