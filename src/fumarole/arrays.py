"""The array compiler: one description of a capacitor array, its placement.

A MimArray (a dataclass) names the unit, the members with their unit counts
(fractions allowed), the dummy ring's net and the guard ring's net.  From it
come the SPICE subcircuit (fumarole.netlist), the GDS cell (fumarole.layout)
and the LEF abstract (fumarole.views), so the three can't disagree.

Unit.  A square capm of side a over met3, 100 fF at the typical corner from
the model's area term and width offset: C = ca (a + dw)^2
(libs.tech/combined/continuous/models_capacitors.spice).

Non-integer counts keep perimeter over area equal (the thesis, chapter 6):
a rectangle of k >= 1 units has sides a (k +- sqrt(k^2 - k)), area k a^2 and
perimeter 4 k a, so an over-etch moves it by the same fraction as a square.
A member of U units is drawn as N squares and two such rectangles of
k = (U - N) / 2 with N the largest even count that leaves k >= 1; the two
rectangles sit point-symmetric, so the member's centroid stays central.

Pattern.  The core is a grid of R rows (odd) and C columns (even).  Every slot
(r, c) pairs with (R-1-r, C-1-c), its image through the array centre; both
slots of a pair belong to one ratio-setting group, so each group's centroid
is the centre.  The centre row holds the rectangles (outermost) and the
single units of the direct members (the emulator pairs: unit 1 of a pair at
column i, unit 2 at its image).  Spare pairs become dummies.  One ring of
dummy units surrounds the core.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import kit


class DescriptionError(ValueError):
    pass


# ---- unit and rectangles -------------------------------------------------

SIDE_GRID = 0.01       # sides on 10 nm, so a centred shape's edges are on grid


def unit_side(unit_f: float, model: kit.MimModel | None = None) -> float:
    """Side a of the square unit: ca (a + dw)^2 = unit_f, rounded to 10 nm."""
    if not unit_f > 0:
        raise DescriptionError(f"unit capacitance must be positive, got {unit_f!r}")
    model = model or kit.mim_model("nom")
    side = math.sqrt(unit_f / model.ca_f_per_um2) - model.dw_um
    side = round(side / SIDE_GRID) * SIDE_GRID
    if side < kit.rule("capm.1"):
        raise DescriptionError(f"unit side {side:.3f} um is under capm.1 ({kit.rule('capm.1')} um)")
    return round(side, 3)


def rectangle_sides(a: float, k: float) -> tuple[float, float]:
    """Long and short side of the P/A-matched rectangle of k units, on 10 nm.

    Exact sides are a (k + s) and a (k - s), s = sqrt(k^2 - k); of the four
    roundings, the one whose area and perimeter over area lie closest to
    k a^2 and 4/a is taken.
    """
    if not a > 0:
        raise DescriptionError(f"unit side must be positive, got {a!r}")
    if not k >= 1:
        raise DescriptionError(f"a rectangle of k = {k} units is impossible: k must be >= 1")
    s = math.sqrt(k * k - k)
    exact = (a * (k + s), a * (k - s))
    best = None
    for long_side in (math.floor(exact[0] / SIDE_GRID), math.ceil(exact[0] / SIDE_GRID)):
        for short_side in (math.floor(exact[1] / SIDE_GRID), math.ceil(exact[1] / SIDE_GRID)):
            lw, sw = long_side * SIDE_GRID, short_side * SIDE_GRID
            area_error = abs(lw * sw / (k * a * a) - 1)
            pa_error = abs((2 * (lw + sw) / (lw * sw)) / (4 / a) - 1)
            score = area_error + pa_error
            if best is None or score < best[0]:
                best = (score, round(lw, 3), round(sw, 3))
    return best[1], best[2]


def split_units(units: float) -> tuple[int, float | None]:
    """(squares, k) for a member of `units` units: squares + 2 rectangles of k.

    k is None when the member is an even whole number of squares.
    """
    if not isinstance(units, (int, float)) or isinstance(units, bool) or not math.isfinite(units):
        raise DescriptionError(f"unit count {units!r} is not a number")
    if units <= 0:
        raise DescriptionError(f"a member needs a positive unit count, got {units}")
    if float(units).is_integer() and int(units) % 2 == 0:
        return int(units), None
    squares = int(math.floor(units - 2))
    if squares % 2:
        squares -= 1
    if squares < 0:
        raise DescriptionError(
            f"{units} units can't be split into point-symmetric parts: two rectangles "
            f"would each be {units / 2} units, under one (k < 1)")
    return squares, (units - squares) / 2


def round_units(count: float, step: float = 0.25) -> float:
    """A unit count from a loop equation, to the step the rectangles resolve."""
    if not count > 0:
        raise DescriptionError(f"unit count must be positive, got {count!r}")
    return round(count / step) * step


# ---- description ----------------------------------------------------------

@dataclass(frozen=True)
class Member:
    """Capacitors of one terminal pair.

    kind "routed": a large member, its units joined by the channel buses.
    kind "direct": one unit with its own routes; two direct members with the
    same group form a point-symmetric pair (unit 1 of the pair first).
    """
    name: str
    units: float
    top: str                 # net of the top plates (capm): the sensitive node
    bottom: str              # net of the bottom plates (met3): the driven node
    kind: str = "routed"
    group: str = ""          # ratio-setting group; defaults to the member's name

    @property
    def group_name(self) -> str:
        return self.group or self.name


@dataclass(frozen=True)
class MimArray:
    cell: str
    unit_f: float
    members: tuple[Member, ...]
    columns: int = 16
    dummy_net: str = "vssa"
    guard_net: str = "vssa"
    guard_ring: bool = True
    source: str = ""         # where the counts came from, for the netlist header

    def validate(self) -> None:
        if not self.cell or not self.cell.replace("_", "").isalnum():
            raise DescriptionError(f"cell name {self.cell!r} is not a plain name")
        if not self.unit_f > 0:
            raise DescriptionError(f"{self.cell}: unit capacitance must be positive, got {self.unit_f!r}")
        routed = [m for m in self.members if m.kind == "routed"]
        direct = [m for m in self.members if m.kind == "direct"]
        if len(routed) != 2 or len(routed) + len(direct) != len(self.members):
            raise DescriptionError(f"{self.cell}: the compiler draws two routed members and direct pairs")
        names = [m.name for m in self.members]
        if len(set(names)) != len(names):
            raise DescriptionError(f"{self.cell}: member names repeat: {names}")
        for m in self.members:
            if m.kind == "routed":
                split_units(m.units)
            if m.top == m.bottom:
                raise DescriptionError(f"{self.cell}: member {m.name} has both plates on {m.top}")
        for m in direct:
            if m.units != 1:
                raise DescriptionError(f"{self.cell}: direct member {m.name} must be one unit, got {m.units}")
        groups: dict[str, list[Member]] = {}
        for m in direct:
            groups.setdefault(m.group_name, []).append(m)
        for g, ms in groups.items():
            if len(ms) != 2:
                raise DescriptionError(f"{self.cell}: direct group {g} needs two units, has {len(ms)}")
        if self.columns < 2 or self.columns % 2:
            raise DescriptionError(f"{self.cell}: columns must be even and positive, got {self.columns}")


# ---- placement -------------------------------------------------------------

@dataclass
class Slot:
    row: int
    col: int
    span: int = 1            # columns a rectangle covers


@dataclass
class Device:
    """One drawn capacitor: a unit square, a rectangle or a dummy."""
    name: str
    member: str              # member name, or "dummy"
    group: str
    top: str
    bottom: str
    row: int
    col: int                 # first column (core columns 0..C-1; the ring is -1 and C)
    span: int
    w: float                 # capm width (x), um
    h: float                 # capm height (y), um
    kind: str                # "routed", "direct" or "dummy"


@dataclass
class Placement:
    array: MimArray
    a: float
    rows: int                # core rows
    cols: int                # core columns
    devices: list[Device] = field(default_factory=list)

    @property
    def centre_row(self) -> int:
        return self.rows // 2

    def by_member(self, name: str) -> list[Device]:
        return [d for d in self.devices if d.member == name]


def place(array: MimArray, model: kit.MimModel | None = None) -> Placement:
    array.validate()
    a = unit_side(array.unit_f, model)
    routed = [m for m in array.members if m.kind == "routed"]
    direct = [m for m in array.members if m.kind == "direct"]
    cols = array.columns

    # rectangles and the columns each spans
    from . import layout  # pitch rules live with the drawing
    pitch = layout.Pitch.for_unit(a)
    rects = {}
    for m in routed:
        squares, k = split_units(m.units)
        if k is not None:
            long_side, short_side = rectangle_sides(a, k)
            span = pitch.span_of(long_side)
            rects[m.name] = (squares, k, long_side, short_side, span)
        else:
            rects[m.name] = (squares, None, 0.0, 0.0, 0)

    # centre row: rectangles outermost, direct pairs in the middle
    centre_used = sum(2 * r[4] for r in rects.values()) + len(direct)
    if centre_used > cols:
        raise DescriptionError(
            f"{array.cell}: the centre row needs {centre_used} columns, the description gives {cols}")
    need_pairs = {m.name: rects[m.name][0] // 2 for m in routed}
    free_centre = cols - centre_used
    centre_pairs = free_centre // 2
    other_pairs_needed = sum(need_pairs.values())
    # rows: the centre row plus pairs of rows for the squares
    half_rows = max(1, math.ceil(max(0, other_pairs_needed - centre_pairs) / cols))
    rows = 2 * half_rows + 1
    placement = Placement(array, a, rows, cols)
    c = rows // 2
    counter: dict[str, int] = {}

    def add(member: Member | None, row: int, col: int, span: int, w: float, h: float):
        name = member.name if member else "dummy"
        index = counter.get(name, 0)
        counter[name] = index + 1
        if member is None:
            placement.devices.append(Device(f"dummy_{index}", "dummy", "dummy", array.dummy_net,
                                            array.dummy_net, row, col, span, w, h, "dummy"))
        else:
            placement.devices.append(Device(f"{member.name}_{index}", member.name, member.group_name,
                                            member.top, member.bottom, row, col, span, w, h, member.kind))

    col = 0
    for m in routed:
        squares, k, long_side, short_side, span = rects[m.name]
        if k is None:
            continue
        add(m, c, col, span, long_side, short_side)
        add(m, c, cols - col - span, span, long_side, short_side)
        col += span
    # direct pairs around the centre: first units left of centre, second at their images
    groups: dict[str, list[Member]] = {}
    for m in direct:
        groups.setdefault(m.group_name, []).append(m)
    first = cols // 2 - len(groups)
    for i, (g, (m1, m2)) in enumerate(groups.items()):
        add(m1, c, first + i, 1, a, a)
        add(m2, c, cols - 1 - (first + i), 1, a, a)
    # the rest of the centre row's left half: square pairs, else dummies
    centre_free = [cc for cc in range(col, first)]
    order = [m.name for m in routed]
    pending = dict(need_pairs)
    for i, cc in enumerate(centre_free):
        choice = next((n for n in order[i % 2:] + order[:i % 2] if pending[n] > 0), None)
        member = next((m for m in routed if m.name == choice), None)
        if member:
            pending[choice] -= 1
        add(member, c, cc, 1, a, a)
        add(member, c, cols - 1 - cc, 1, a, a)
    # lower half rows (their images make the upper half): interleave the two
    # routed members as a checkerboard; spare pairs go to the row ends of the
    # outermost rows, next to the dummy ring
    lower = [(r, cc) for r in range(c) for cc in range(cols)]
    spare = sum(1 for _ in lower) - sum(pending.values())
    if spare < 0:
        raise DescriptionError(f"{array.cell}: placement ran out of slots")
    ends = sorted(lower, key=lambda rc: (rc[0], min(rc[1], cols - 1 - rc[1]), rc[1]))
    spare_slots = set()
    # take spares evenly from both members' checkerboard colours
    colour_spare = {0: 0, 1: 0}
    for n, idx in ((order[0], 0), (order[1], 1)):
        colour_spare[idx] = sum(1 for (r, cc) in lower if (r + cc) % 2 == idx) - pending[n]
    for (r, cc) in ends:
        idx = (r + cc) % 2
        if colour_spare[idx] > 0:
            spare_slots.add((r, cc))
            colour_spare[idx] -= 1
    if any(v < 0 for v in colour_spare.values()):
        raise DescriptionError(f"{array.cell}: the checkerboard can't hold the members' counts")
    for (r, cc) in lower:
        if (r, cc) in spare_slots:
            member = None
        else:
            member = routed[(r + cc) % 2]
            pending[member.name] -= 1
        add(member, r, cc, 1, a, a)
        add(member, rows - 1 - r, cols - 1 - cc, 1, a, a)
    if any(v != 0 for v in pending.values()):
        raise DescriptionError(f"{array.cell}: placement left counts {pending}")
    # the dummy ring
    for r in range(-1, rows + 1):
        for cc in range(-1, cols + 1):
            if r in (-1, rows) or cc in (-1, cols):
                add(None, r, cc, 1, a, a)
    return placement


def member_capacitance(placement: Placement, member: str, model: kit.MimModel) -> float:
    """Sum of the model's capacitance over a member's drawn devices."""
    devices = placement.by_member(member)
    if not devices:
        raise DescriptionError(f"no member {member!r} in {placement.array.cell}")
    return sum(model.capacitance(d.w, d.h) for d in devices)


def group_capacitance(placement: Placement, group: str, model: kit.MimModel) -> float:
    devices = [d for d in placement.devices if d.group == group]
    if not devices:
        raise DescriptionError(f"no group {group!r} in {placement.array.cell}")
    return sum(model.capacitance(d.w, d.h) for d in devices)
