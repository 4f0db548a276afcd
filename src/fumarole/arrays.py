"""MiM array compiler: descriptions and placement."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import kit
from .floorplan import MIN_SIDE, SIDE_GRID, Pitch


class DescriptionError(ValueError):
    pass


# ---- unit and rectangles -------------------------------------------------

def unit_side(unit_f: float, model: kit.MimModel | None = None) -> float:
    """Side a of the square unit: ca (a + dw)^2 = unit_f, rounded to 10 nm."""
    if not unit_f > 0:
        raise DescriptionError(f"unit capacitance must be positive, got {unit_f!r}")
    model = model or kit.mim_model("nom")
    side = math.sqrt(unit_f / model.ca_f_per_um2) - model.dw_um
    side = round(side / SIDE_GRID) * SIDE_GRID
    if side < MIN_SIDE - 1e-9:
        raise DescriptionError(f"unit side {side:.3f} um is under the {MIN_SIDE:.2f} um that the "
                               f"drawing holds (five via3 a side under a direct unit's via4)")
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
        if len(routed) not in (0, 2) or len(routed) + len(direct) != len(self.members):
            raise DescriptionError(f"{self.cell}: the compiler draws two routed members or none, "
                                   f"and direct pairs")
        if not self.members:
            raise DescriptionError(f"{self.cell}: the array has no member")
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
            if ms[0].top != ms[1].top:
                raise DescriptionError(f"{self.cell}: the units of direct group {g} need one top net, "
                                       f"have {ms[0].top} and {ms[1].top}")

        # Each net is drawn in one piece of its own: a net named twice would
        # come out as two pieces with one label.
        pieces = [m.top for m in routed] + [ms[0].top for ms in groups.values()]
        pieces += [m.bottom for m in self.members]
        pieces += sorted({self.dummy_net, self.guard_net})
        for net in pieces:
            if not net or not net.replace("_", "").isalnum():
                raise DescriptionError(f"{self.cell}: net name {net!r} is not a plain name")
        repeated = sorted({net for net in pieces if pieces.count(net) > 1})
        if repeated:
            raise DescriptionError(f"{self.cell}: nets {repeated} are named for more than one "
                                   f"piece (member plates, dummy or guard net)")
        if not isinstance(self.columns, int) or self.columns < 2 or self.columns % 2:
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
    """Place a description on the fewest core rows that hold it."""
    array.validate()
    a = unit_side(array.unit_f, model)
    pitch = Pitch.for_unit(a)
    routed = [m for m in array.members if m.kind == "routed"]
    cols = array.columns

    # split each routed member into squares and two rectangles
    parts = {}
    for m in routed:
        squares, k = split_units(m.units)
        if k is None:
            parts[m.name] = (squares, None, 0.0, 0.0, 0)
            continue
        long_side, short_side = rectangle_sides(a, k)
        if short_side < kit.rule("capm.1"):
            raise DescriptionError(f"{array.cell}: {m.name}'s rectangle is {short_side} um short, "
                                   f"under capm.1")
        parts[m.name] = (squares, k, long_side, short_side, pitch.span_of(long_side))

    # count slot pairs: a rectangle pair covers its span, a direct pair one
    groups = direct_groups(array)
    middle = sum(p[4] for p in parts.values()) + len(groups)
    if middle > cols // 2:
        raise DescriptionError(
            f"{array.cell}: the middle row needs {2 * middle} columns, the description gives {cols}")
    pairs = middle + sum(p[0] // 2 for p in parts.values())
    rows = max(1, math.ceil(2 * pairs / cols))
    return _fill(array, a, rows, parts, groups)


def direct_groups(array: MimArray) -> dict[str, tuple[Member, Member]]:
    groups: dict[str, list[Member]] = {}
    for m in array.members:
        if m.kind == "direct":
            groups.setdefault(m.group_name, []).append(m)
    return {g: (ms[0], ms[1]) for g, ms in groups.items()}


def _fill(array: MimArray, a: float, rows: int, parts: dict, groups: dict) -> Placement:
    """Fill a core of rows x columns; every slot pairs with its image through the centre."""
    routed = [m for m in array.members if m.kind == "routed"]
    cols = array.columns
    placement = Placement(array, a, rows, cols)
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

    def add_pair(member: Member | None, row: int, col: int, span: int = 1, w: float = a, h: float = a):
        add(member, row, col, span, w, h)
        add(member, rows - 1 - row, cols - col - span, span, w, h)

    # The middle row (the lower of the two middle rows of an even core) holds,
    # in its left half, the rectangles outermost and the first units of the
    # direct pairs nearest the centre; the images fill the right half (odd
    # core) or the upper middle row (even core).
    c = (rows - 1) // 2
    col = 0
    for m in routed:
        squares, k, long_side, short_side, span = parts[m.name]
        if k is not None:
            add_pair(m, c, col, span, long_side, short_side)
            col += span
    first = cols // 2 - len(groups)
    for i, (m1, m2) in enumerate(groups.values()):
        add(m1, c, first + i, 1, a, a)
        add(m2, rows - 1 - c, cols - 1 - (first + i), 1, a, a)

    # fill the rest of the middle row's left half, alternating
    order = [m.name for m in routed]
    pending = {m.name: parts[m.name][0] // 2 for m in routed}
    for i, cc in enumerate(range(col, first)):
        choice = next((n for n in order[i % 2:] + order[:i % 2] if pending[n] > 0), None)
        member = next((m for m in routed if m.name == choice), None)
        if member:
            pending[choice] -= 1
        add_pair(member, c, cc)

    # Collect the free slots whose images lie above them: the rows under the
    # middle row, and the right half of the lower middle row of an even core.
    free = [(r, cc) for r in range(c) for cc in range(cols)]
    if rows % 2 == 0:
        free += [(c, cc) for cc in range(cols // 2, cols)]
    if len(free) < sum(pending.values()):
        raise DescriptionError(f"{array.cell}: placement ran out of slots")
    assigned = _checkerboard(free, routed, pending, cols)
    for (r, cc) in free:
        add_pair(assigned.get((r, cc)), r, cc)

    # ring the core with dummies
    for r in range(-1, rows + 1):
        for cc in range(-1, cols + 1):
            if r in (-1, rows) or cc in (-1, cols):
                add(None, r, cc, 1, a, a)
    return placement


def _checkerboard(free: list, routed: list, pending: dict, cols: int) -> dict:
    """Slot -> member: the two routed members on the two colours of a checkerboard.

    Each member takes the innermost slots of its colour first; a member with
    more pairs than its colour has takes the innermost slots left of the other
    colour.  What is left, at the ends of the outermost rows, is spare.
    """
    outer_first = sorted(free, key=lambda rc: (rc[0], min(rc[1], cols - 1 - rc[1]), rc[1]))
    inner_first = outer_first[::-1]
    assigned: dict = {}
    for idx, m in enumerate(routed):
        own = [s for s in inner_first if (s[0] + s[1]) % 2 == idx and s not in assigned]
        for slot in own[:pending[m.name]]:
            assigned[slot] = m
    for m in routed:
        short = pending[m.name] - sum(1 for v in assigned.values() if v is m)
        rest = [s for s in inner_first if s not in assigned]
        for slot in rest[:short]:
            assigned[slot] = m
    return assigned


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
