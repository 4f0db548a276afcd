"""GDS cases of fumarole.checks.guard, drawn with klayout.db at test time.

Each case is one top cell holding small device arrays (MiM units on met3
plates, or diff crossed by poly) and the tap rings around them.  The ring is
drawn here, not with fumarole.layout, so a fault in the product's ring can't
hide in the cases.  Lengths are in um.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fumarole import kit

DBU = 0.001
TAP_W = 0.41              # licon.3 + 2 x licon.7
IMPLANT_OVER_TAP = 0.125
LI_W = 0.33
M1_W = 0.33
LICON = 0.17
LICON_PITCH = 0.34
MCON = 0.17
MCON_PITCH = 0.36

MIM_SIDE = 5.0
MIM_GAP = 1.48            # capm to capm: capm.2b plus two capm.3
PLATE_MARGIN = 0.14       # capm.3
VIA3 = 0.2


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def enlarged(self, d: float) -> "Box":
        return Box(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2


class Case:
    """One layout with a single top cell."""

    def __init__(self, cell: str = "guard_case", layout: db.Layout | None = None):
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(cell)

    def child(self, cell: str) -> "Case":
        """Another cell of the same layout, drawn like this one."""
        return Case(cell, self.layout)

    def place(self, child: "Case", x: float, y: float) -> None:
        self.top.insert(db.DCellInstArray(child.top.cell_index(), db.DTrans(x, y)))

    def _index(self, key):
        return self.layout.layer(*key)

    def box(self, layer: str, x1, y1, x2, y2) -> Box:
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self._index(kit.LAYERS[layer])).insert(
            db.DBox(x1, y1, x2, y2).to_itype(DBU))
        return Box(x1, y1, x2, y2)

    def square(self, layer: str, cx, cy, side):
        return self.box(layer, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)

    def pin(self, metal: str, net: str, cx, cy, w=0.3, h=0.3, purpose: str = "pin"):
        """A text naming `net` at (cx, cy); on the pin layer with its pin shape,
        or on the label layer alone."""
        if purpose == "pin":
            key = kit.PIN_LAYERS[metal]
            self.top.shapes(self._index(key)).insert(
                db.DBox(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2).to_itype(DBU))
        else:
            key = kit.LABEL_LAYERS[metal]
        self.top.shapes(self._index(key)).insert(db.DText(net, db.DTrans(cx, cy)).to_itype(DBU))

    def write(self, path: Path) -> Path:
        path = Path(path)
        self.layout.write(str(path))
        return path


# ---- device arrays -----------------------------------------------------------

def mim_array(case: Case, x0: float, y0: float, cols: int = 3, rows: int = 3,
              side: float = MIM_SIDE, top_label: str | None = None) -> Box:
    """cols x rows MiM units: capm on a met3 plate, met4 strap on via3.
    Returns the outline of the met3 plates."""
    pitch = side + MIM_GAP
    for i in range(cols):
        for j in range(rows):
            cx = x0 + PLATE_MARGIN + side / 2 + i * pitch
            cy = y0 + PLATE_MARGIN + side / 2 + j * pitch
            case.square("capm", cx, cy, side)
            case.square("met3", cx, cy, side + 2 * PLATE_MARGIN)
            case.square("met4", cx, cy, side)
            case.square("via3", cx, cy, VIA3)
            if top_label and i == 0 and j == 0:
                case.pin("met4", top_label, cx, cy)
    return Box(x0, y0, x0 + cols * pitch - MIM_GAP + 2 * PLATE_MARGIN,
               y0 + rows * pitch - MIM_GAP + 2 * PLATE_MARGIN)


def mos_array(case: Case, x0: float, y0: float, kind: str, fingers: int = 4,
              well_margin: float = 0.0) -> Box:
    """A diff strip crossed by `fingers` poly gates; kind "n" (nsdm, no well)
    or "p" (psdm, in an nwell reaching `well_margin` past the diff).
    Returns the outline of the diff and poly."""
    width, height = 0.5 + 0.8 * fingers, 2.0
    diff = case.box("diff", x0, y0, x0 + width, y0 + height)
    e = IMPLANT_OVER_TAP
    case.box("nsdm" if kind == "n" else "psdm", diff.x1 - e, diff.y1 - e, diff.x2 + e, diff.y2 + e)
    for i in range(fingers):
        gx = x0 + 0.5 + 0.8 * i
        case.box("poly", gx, y0 - 0.13, gx + 0.15, y0 + height + 0.13)
    if kind == "p":
        case.box("nwell", diff.x1 - well_margin, diff.y1 - well_margin,
                 diff.x2 + well_margin, diff.y2 + well_margin)
    return Box(x0, y0 - 0.13, x0 + width, y0 + height + 0.13)


# ---- tap ring ---------------------------------------------------------------

def _row(a: float, b: float, pitch: float, size: float, gap: float | None) -> list[float]:
    """Contact centres from a to b; with `gap`, an edge-to-edge gap of that
    length in the middle."""
    if gap is None:
        n = int((b - a) // pitch) + 1
        start = (a + b) / 2 - (n - 1) * pitch / 2
        return [start + i * pitch for i in range(n)]
    mid = (a + b) / 2
    first = gap / 2 + size / 2
    out = []
    k = 0
    while first + k * pitch <= (b - a) / 2:
        out += [mid - first - k * pitch, mid + first + k * pitch]
        k += 1
    return sorted(out)


def ring(case: Case, around: Box, clearance: float = 1.0, tap: str = "p",
         net: str | None = "vssa", gap: float = 0.0, gap_sides: tuple[str, ...] = ("right",),
         bare_side: str | None = None, bare_licons_inside: float | None = None,
         licon_gap: float | None = None,
         label_metal: str = "met1", label_purpose: str = "pin",
         extra_label: str | None = None) -> Box:
    """A tap ring `clearance` outside `around`, TAP_W wide, with psdm (tap "p")
    or nsdm (tap "n"), licon, li, mcon and met1 along it.

    gap: a cut of that length across the tap of each of gap_sides ("left",
    "right"), in the middle of the side (an open ring).
    bare_side: "bottom", "top", "left" or "right" drawn without licons.
    bare_licons_inside: the bare side's licons drawn anyway, moved this far
    towards the ring's inside, off the tap.
    licon_gap: edge-to-edge gap between the licons in the middle of the bottom side.
    label_metal: "met1", or "met4" / "met5" for a label reached through the vias.
    label_purpose: "pin" (xx/16 with a pin shape) or "label" (xx/5, text only).
    Returns the ring's outer box."""
    o = around.enlarged(clearance + TAP_W)
    w = TAP_W
    sides = {
        "bottom": Box(o.x1, o.y1, o.x2, o.y1 + w),
        "top": Box(o.x1, o.y2 - w, o.x2, o.y2),
        "left": Box(o.x1, o.y1, o.x1 + w, o.y2),
        "right": Box(o.x2 - w, o.y1, o.x2, o.y2),
    }
    implant = "psdm" if tap == "p" else "nsdm"
    for name, s in sides.items():
        if name in gap_sides and gap > 0:
            case.box("tap", s.x1, s.y1, s.x2, s.cy - gap / 2)
            case.box("tap", s.x1, s.cy + gap / 2, s.x2, s.y2)
        else:
            case.box("tap", s.x1, s.y1, s.x2, s.y2)
        case.box(implant, *_outline(s.enlarged(IMPLANT_OVER_TAP)))
        case.box("li", *_outline(s.enlarged(-(w - LI_W) / 2)))
        case.box("met1", *_outline(s.enlarged(-(w - M1_W) / 2)))
    # contacts on the centre line; corners belong to the left and right sides
    c = Box(o.x1 + w / 2, o.y1 + w / 2, o.x2 - w / 2, o.y2 - w / 2)
    for layer, size, pitch in (("licon", LICON, LICON_PITCH), ("mcon", MCON, MCON_PITCH)):
        for name in ("bottom", "top", "left", "right"):
            shift = 0.0
            if layer == "licon" and name == bare_side:
                if bare_licons_inside is None:
                    continue
                shift = bare_licons_inside
            if name in ("bottom", "top"):
                y = c.y1 + shift if name == "bottom" else c.y2 - shift
                row_gap = licon_gap if (layer == "licon" and name == "bottom") else None
                xs = [x for x in _row(c.x1, c.x2, pitch, size, row_gap)
                      if c.x1 + pitch <= x <= c.x2 - pitch]
                for x in xs:
                    case.square(layer, x, y, size)
            else:
                x = c.x1 + shift if name == "left" else c.x2 - shift
                for y in _row(c.y1, c.y2, pitch, size, None):
                    if name in gap_sides and gap > 0 and abs(y - c.cy) < gap / 2 + size:
                        continue
                    case.square(layer, x, y, size)
    if net is not None:
        bottom = sides["bottom"]
        if label_metal != "met1":
            stack_up(case, bottom.cx, bottom.cy, label_metal)
        case.pin(label_metal, net, bottom.cx, bottom.cy, purpose=label_purpose)
    if extra_label is not None:
        case.pin("met1", extra_label, sides["top"].cx, sides["top"].cy)
    return o


def _outline(b: Box):
    return b.x1, b.y1, b.x2, b.y2


def stack_up(case: Case, x: float, y: float, to: str) -> None:
    """via1, met2, via2, met3, via3 (away from any capm), met4 and, for
    to="met5", via4 and met5 on it."""
    case.square("via1", x, y, 0.15)
    case.square("met2", x, y, 0.5)
    case.square("via2", x, y, 0.2)
    case.square("met3", x, y, 0.6)
    case.square("via3", x, y, 0.2)
    if to == "met4":
        case.square("met4", x, y, 0.6)
        return
    case.square("met4", x, y, 1.2)
    case.square("via4", x, y, 0.8)
    case.square("met5", x, y, 1.6)


def plate_to_ring(case: Case, array: Box, ring_box: Box) -> None:
    """Ties the bottom-left unit's met3 plate to the ring's bottom side:
    via1, met2, via2 on the ring, and a met3 strap up to the plate."""
    x = array.x1 + PLATE_MARGIN + 1.0
    y = ring_box.y1 + TAP_W / 2
    case.square("via1", x, y, 0.15)
    case.square("met2", x, y, 0.5)
    case.square("via2", x, y, 0.2)
    case.box("met3", x - 0.3, y - 0.3, x + 0.3, array.y1 + PLATE_MARGIN)


# ---- cases --------------------------------------------------------------------

def guarded_mim(path: Path, in_nwell: bool = False, abutting_ntap: str | None = None,
                **ring_options) -> Path:
    """A 3 x 3 MiM array in a ring; in_nwell: an nwell under the whole ring;
    abutting_ntap: an n+ tap strip on that net butted to the ring's bottom side."""
    case = Case("mim_case")
    array = mim_array(case, 0.0, 0.0)
    outer = ring(case, array, **ring_options)
    if in_nwell:
        case.box("nwell", *_outline(outer.enlarged(1.0)))
    if abutting_ntap is not None:
        # the ring's psdm reaches IMPLANT_OVER_TAP over the strip; nsdm meets it there
        strip = case.box("tap", outer.x1 + 2.0, outer.y1 - 0.6, outer.x2 - 2.0, outer.y1)
        e = IMPLANT_OVER_TAP
        case.box("nsdm", strip.x1 - e, strip.y1 - e, strip.x2 + e, strip.y2 - e)
        y = strip.y1 + 0.2
        case.box("li", strip.x1, y - 0.17, strip.x2, y + 0.17)
        for i in range(int((strip.x2 - strip.x1) // LICON_PITCH) - 1):
            case.square("licon", strip.x1 + 0.3 + i * LICON_PITCH, y, LICON)
        case.pin("li", abutting_ntap, strip.cx, y)
    return case.write(path)


def unguarded_mim(path: Path) -> Path:
    case = Case("mim_case")
    mim_array(case, 0.0, 0.0)
    return case.write(path)


def nested_rings(path: Path, inner_net: str, outer_net: str) -> Path:
    case = Case("mim_case")
    array = mim_array(case, 0.0, 0.0)
    ring(case, array, clearance=1.0, net=inner_net)
    ring(case, array, clearance=4.0, net=outer_net)
    return case.write(path)


def bottom_plate_on_ring(path: Path, bottom_label: str | None = None) -> Path:
    """The ring's net reaches a unit's met3 plate; its top plate's met4 carries
    another net, joined to the plate only through via3 over capm (no joint).
    bottom_label: a text on that met3 plate, to show the plate is reached."""
    case = Case("mim_case")
    array = mim_array(case, 0.0, 0.0, top_label="cap_top")
    ring_box = ring(case, array)
    plate_to_ring(case, array, ring_box)
    if bottom_label is not None:
        case.pin("met3", bottom_label, array.x1 + 1.0, array.y1 + 2.0)
    return case.write(path)


def two_arrays(path: Path, guarded_first: bool, guarded_left: bool) -> Path:
    """Two MiM arrays 30 um apart, one in a ring and one without; drawn in
    either order and either placement."""
    case = Case("two_arrays")
    left, right = (0.0, 30.0 + 3 * (MIM_SIDE + MIM_GAP))
    guarded_x, bare_x = (left, right) if guarded_left else (right, left)

    def guarded():
        ring(case, mim_array(case, guarded_x, 0.0))

    def bare():
        mim_array(case, bare_x, 0.0)

    for draw in ((guarded, bare) if guarded_first else (bare, guarded)):
        draw()
    return case.write(path)


def two_blocks_one_ring(path: Path, gap: float) -> Path:
    """Two 2 x 2 MiM blocks `gap` apart (capm to capm) in one ring."""
    case = Case("two_blocks")
    a = mim_array(case, 0.0, 0.0, cols=2, rows=2)
    b = mim_array(case, a.x2 - 2 * PLATE_MARGIN + gap, 0.0, cols=2, rows=2)
    ring(case, Box(a.x1, a.y1, b.x2, b.y2))
    return case.write(path)


def two_rings_close(path: Path) -> Path:
    """Two MiM arrays 4 um apart, each in a ring of its own."""
    case = Case("two_rings")
    a = mim_array(case, 0.0, 0.0, cols=2, rows=2)
    b = mim_array(case, a.x2 + 4.0, 0.0, cols=2, rows=2)
    ring(case, a, clearance=0.6)
    ring(case, b, clearance=0.6)
    return case.write(path)


def nfet(path: Path) -> Path:
    case = Case("nfet_case")
    ring(case, mos_array(case, 0.0, 0.0, "n"), clearance=0.5, tap="p", net="vssa")
    return case.write(path)


def pfet(path: Path, tap: str = "n", net: str = "vdda") -> Path:
    """A pfet-like array in an nwell that also holds its ring."""
    case = Case("pfet_case")
    device = mos_array(case, 0.0, 0.0, "p", well_margin=2.0)
    ring(case, device, clearance=0.5, tap=tap, net=net)
    return case.write(path)


def hierarchical(path: Path) -> Path:
    """A guarded MiM array in a child cell, placed twice in the top cell."""
    case = Case("two_instances")
    child = case.child("guarded_unit")
    ring(child, mim_array(child, 0.0, 0.0))
    case.place(child, 0.0, 0.0)
    case.place(child, 40.0, 0.0)
    return case.write(path)


def two_top_cells(path: Path) -> Path:
    case = Case("first_top")
    ring(case, mim_array(case, 0.0, 0.0))
    other = case.child("second_top")
    mim_array(other, 0.0, 0.0)
    return case.write(path)


def no_device(path: Path) -> Path:
    """Only routing: met1 and met2 with a label."""
    case = Case("no_device")
    case.box("met1", 0, 0, 10, 1)
    case.box("met2", 0, 0, 1, 10)
    case.pin("met1", "vssa", 0.5, 0.5)
    return case.write(path)
