"""MOS array compiler: descriptions, placement and netlist."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import kit
from .arrays import DescriptionError

PATTERNS = ("cross_quad", "interdigitated")
DUMMY = "dummy"


@dataclass(frozen=True)
class Member:
    """Fingers of one transistor: its nets and its finger count."""
    name: str
    fingers: int
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class MosArray:
    """Fingers of one W and L in rows, every row ended by dummies, in a tap ring.

    pattern "cross_quad": two members A and B of one source, in drain-sharing
    pairs of fingers, rows ABBA over BAAB (two rows, or each four as BAAB,
    ABBA, ABBA, BAAB).  pattern "interdigitated": members
    interleaved in mirror order about the array centre, on `rows` rows.  The
    ring, the bodies and the dummies' gates sit on the rail, vssa for an nfet
    array and vdda for a pfet array.
    """
    cell: str
    device: str                   # "nfet" or "pfet"
    w: float                      # um, each finger
    l: float                      # um
    pattern: str
    members: tuple[Member, ...]
    rows: int = 0                 # 0: the pattern's own, two for cross_quad, one for interdigitated
    source: str = ""              # where the sizes came from, for the netlist header
    centred: bool = True          # False lets several members share the middle (bias devices)
    mirrored: bool = False        # True: member i and member N-1-i are twins, drawn mirrored

    @property
    def kit_device(self) -> kit.MosDevice:
        return kit.MOS_DEVICES[self.device]

    @property
    def row_count(self) -> int:
        if self.rows:
            return self.rows
        return 2 if self.pattern == "cross_quad" else 1

    @property
    def rail(self) -> str:
        return "vssa" if self.device == "nfet" else "vdda"

    def validate(self) -> None:
        if not self.cell or not self.cell.replace("_", "").isalnum():
            raise DescriptionError(f"cell name {self.cell!r} is not a plain name")
        if self.device not in kit.MOS_DEVICES:
            raise DescriptionError(f"{self.cell}: device must be one of {sorted(kit.MOS_DEVICES)}, "
                                   f"got {self.device!r}")
        device = self.kit_device
        for name, value, least, source in (("W", self.w, device.w_min, device.w_source),
                                           ("L", self.l, device.l_min, device.l_source)):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise DescriptionError(f"{self.cell}: {name} = {value!r} is not a number")
            if value < least - 1e-9:
                raise DescriptionError(f"{self.cell}: {name} = {value} um is under the {least} um "
                                       f"of {device.model} ({source})")
            if not kit.on_grid(value):
                raise DescriptionError(f"{self.cell}: {name} = {value} um is off the "
                                       f"{kit.GRID} um grid")
        if self.pattern not in PATTERNS:
            raise DescriptionError(f"{self.cell}: pattern must be one of {PATTERNS}, got {self.pattern!r}")
        if not self.members:
            raise DescriptionError(f"{self.cell}: the array has no member")
        names = [m.name for m in self.members]
        if len(set(names)) != len(names):
            raise DescriptionError(f"{self.cell}: member names repeat: {names}")
        for m in self.members:
            if not m.name or not m.name.replace("_", "").isalnum() or m.name == DUMMY:
                raise DescriptionError(f"{self.cell}: member name {m.name!r} is not a plain name")
            if not isinstance(m.fingers, int) or isinstance(m.fingers, bool) or m.fingers < 1:
                raise DescriptionError(f"{self.cell}: member {m.name} needs one finger or more, "
                                       f"got {m.fingers!r}")
            for net in (m.drain, m.gate, m.source):
                if not net or not net.replace("_", "").isalnum():
                    raise DescriptionError(f"{self.cell}: member {m.name}: net name {net!r} "
                                           f"is not a plain name")
            if m.drain == m.source:
                raise DescriptionError(f"{self.cell}: member {m.name} has drain and source on {m.drain}")
        if self.pattern == "cross_quad":
            self._validate_cross_quad()
        elif not isinstance(self.rows, int) or isinstance(self.rows, bool) or self.rows < 0:
            raise DescriptionError(f"{self.cell}: rows must be a whole number, or 0 for the "
                                   f"pattern's own, got {self.rows!r}")

        if self.mirrored:
            twin_nets(self)

        # Each drain belongs to one member, so that no diffusion joins two members' drains.
        drains = [m.drain for m in self.members]
        repeated = sorted({net for net in drains if drains.count(net) > 1})
        if repeated:
            raise DescriptionError(f"{self.cell}: drains {repeated} belong to more than one member")

    def _validate_cross_quad(self) -> None:
        if len(self.members) != 2:
            raise DescriptionError(f"{self.cell}: cross_quad needs two members, has {len(self.members)}")
        a, b = self.members
        if a.fingers != b.fingers:
            raise DescriptionError(f"{self.cell}: cross_quad needs equal finger counts, "
                                   f"{a.name} has {a.fingers} and {b.name} {b.fingers}")
        rows = self.row_count
        if a.fingers % (2 * rows):
            raise DescriptionError(
                f"{self.cell}: cross_quad on {rows} rows needs each member's drain-sharing finger "
                f"pairs to share evenly among them in even numbers (a finger count divisible by "
                f"{2 * rows}), {a.name} and {b.name} have {a.fingers}")
        if a.source != b.source:
            raise DescriptionError(f"{self.cell}: cross_quad members share their sources, "
                                   f"{a.name} has {a.source} and {b.name} {b.source}")
        if not (self.rows in (0, 2) or (isinstance(self.rows, int) and self.rows > 0 and self.rows % 4 == 0)):
            raise DescriptionError(f"{self.cell}: cross_quad draws two rows or a multiple of four, "
                                   f"the description asks {self.rows!r}")


def twin_nets(array: MosArray) -> dict[str, str]:
    """Each net of a mirrored array and its twin: member i's drain, gate and
    source against those of member N-1-i.  A net with two twins, or twins of
    unequal finger counts, is refused."""
    if array.pattern != "interdigitated" or array.row_count != 1:
        raise DescriptionError(f"{array.cell}: a mirrored array is interdigitated on one row")
    members = array.members
    nets: dict[str, str] = {array.rail: array.rail}
    for i, m in enumerate(members):
        other = members[len(members) - 1 - i]
        if m.fingers != other.fingers:
            raise DescriptionError(f"{array.cell}: twins {m.name} and {other.name} have "
                                   f"{m.fingers} and {other.fingers} fingers")

        # A single finger in the middle is its own mirror with drain and source swapped.
        ends = ((m.drain, other.source), (m.source, other.drain)) if m is other and m.fingers % 2 \
            else ((m.drain, other.drain), (m.source, other.source))
        for net, twin in ((m.gate, other.gate), *ends):
            if nets.setdefault(net, twin) != twin:
                raise DescriptionError(f"{array.cell}: net {net} has the twins {nets[net]} and "
                                       f"{twin}; the members are not mirrored halves")
    return nets


# ---- placement -------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """One gate and the diffusions on its two sides, left and right."""
    name: str
    member: str                   # member name, or "dummy"
    left: str
    gate: str
    right: str
    row: int
    col: int                      # poly pitches from the row's left end


@dataclass
class Placement:
    array: MosArray
    rows: list[list[Finger]] = field(default_factory=list)

    @property
    def fingers(self) -> list[Finger]:
        return [f for row in self.rows for f in row]

    def by_member(self, name: str) -> list[Finger]:
        return [f for f in self.fingers if f.member == name]

    def diffusions(self, row: int) -> list[str]:
        """The nets of a row's diffusions, left to right: one more than its fingers."""
        fingers = self.rows[row]
        return [fingers[0].left] + [f.right for f in fingers]


@dataclass(frozen=True)
class Unit:
    """Fingers drawn side by side: a pair sharing its drain, or one finger."""
    member: Member
    size: int                     # 1 or 2


def _unit_fingers(unit: Unit, facing: str) -> list[tuple[str, str, str, str]]:
    """(member, left, gate, right) of a unit's fingers; `facing` is the net on its left.

    A pair is source, gate, drain, gate, source.  A single finger turns its
    source toward the left neighbour's net where it can.
    """
    m = unit.member
    if unit.size == 2:
        return [(m.name, m.source, m.gate, m.drain), (m.name, m.drain, m.gate, m.source)]
    if facing == m.drain:
        return [(m.name, m.drain, m.gate, m.source)]
    return [(m.name, m.source, m.gate, m.drain)]


def _lay_row(units: list[Unit], rail: str) -> list[tuple[str, str, str, str]]:
    """A row's fingers: its units abutted where their diffusions share a net, a
    dummy between them where not, and a dummy at each end."""
    fingers: list[tuple[str, str, str, str]] = []
    for unit in units:
        facing = fingers[-1][3] if fingers else ""
        new = _unit_fingers(unit, facing)
        if fingers and facing != new[0][1]:
            fingers.append((DUMMY, facing, rail, new[0][1]))
        fingers += new

    # end each row with a dummy whose outer diffusion joins its inner one
    first, last = fingers[0][1], fingers[-1][3]
    return [(DUMMY, first, rail, first)] + fingers + [(DUMMY, last, rail, last)]


def _mirror(fingers: list[tuple[str, str, str, str]]) -> list[tuple[str, str, str, str]]:
    return [(member, right, gate, left) for member, left, gate, right in reversed(fingers)]


def _spread(members: list[Member], counts: dict[str, int]) -> list[Member]:
    """Members in an order that spreads each one's units evenly along a run."""
    keyed = []
    for index, m in enumerate(members):
        n = counts[m.name]
        keyed += [((k + 0.5) / n, index, m) for k in range(n)]
    return [m for _, _, m in sorted(keyed, key=lambda item: (item[0], item[1]))]


def interdigitated_units(array: MosArray) -> list[Unit]:
    """The units of all members in mirror order about the middle of the run.

    Each member puts half of its pairs on each side; a member's odd pair and
    odd finger stand at the middle, those of several members in their order
    where the array is not centred.
    """
    centre: list[Unit] = []
    halves: dict[str, int] = {}
    for m in array.members:
        pairs = m.fingers // 2
        halves[m.name] = pairs // 2
        if pairs % 2:
            centre.append(Unit(m, 2))
        if m.fingers % 2:
            centre.append(Unit(m, 1))
    owners = list(dict.fromkeys(u.member.name for u in centre))
    if len(owners) > 1 and array.centred:
        raise DescriptionError(
            f"{array.cell}: members {', '.join(owners)} each need the middle of the row (an odd "
            f"number of drain-sharing pairs or an odd finger count); give all but one of them "
            f"a finger count divisible by four")
    left = [Unit(m, 2) for m in _spread([m for m in array.members if halves[m.name]], halves)]
    return left + centre + left[::-1]


def _units(m: Member) -> list[Unit]:
    return [Unit(m, 2)] * (m.fingers // 2) + ([Unit(m, 1)] if m.fingers % 2 else [])


def _mirrored_row(array: MosArray) -> list[tuple[str, str, str, str]]:
    """The first half's members laid left to right, the middle member if
    their count is odd, then the first half mirrored onto its twins.  The
    middle member is its own mirror under the twins of twin_nets."""
    nets = twin_nets(array)
    members = array.members
    half = len(members) // 2
    twins = {m.name: members[len(members) - 1 - i].name for i, m in enumerate(members)}
    twins[DUMMY] = DUMMY
    middle = [u for m in members[half:len(members) - half] for u in _units(m)]

    # lay the first half and the middle, without the right end dummy
    laid = _lay_row([u for m in members[:half] for u in _units(m)] + middle, array.rail)[:-1]
    left = laid[:len(laid) - sum(u.size for u in middle)]
    mirrored = [(twins[member], nets[right], nets[gate], nets[left_net])
                for member, left_net, gate, right in reversed(left)]

    # part the halves by a dummy where they meet on two nets
    if laid[-1][3] != mirrored[0][1]:
        laid.append((DUMMY, laid[-1][3], array.rail, mirrored[0][1]))
    return laid + mirrored


def place(array: MosArray) -> Placement:
    array.validate()
    placement = Placement(array)
    rail = array.rail
    if array.pattern == "cross_quad":
        a, b = array.members
        rows = array.row_count
        units = 2 * (a.fingers // 2) // rows
        order = "ABBA" * (units // 4 + 1)
        top = [Unit(a if c == "A" else b, 2) for c in order[:units]]
        bottom = [Unit(b if u.member is a else a, 2) for u in top]

        # stack the two orders as BA over AB, or BA, AB, AB, BA on each four rows
        laid = [_lay_row(top if r % 4 in (1, 2) else bottom, rail) for r in range(rows)]
    elif array.mirrored:
        laid = [_mirrored_row(array)]
    else:
        units = interdigitated_units(array)
        rows = array.row_count
        if len(units) % rows:
            raise DescriptionError(f"{array.cell}: {len(units)} units (pairs and single fingers) "
                                   f"don't share evenly among {rows} rows")
        per_row = len(units) // rows
        laid = [None] * rows

        # Lay the lower half's rows and mirror each into its image row, so that
        # the dummies between nets stand point-symmetric too.
        for r in range(rows // 2):
            laid[r] = _lay_row(units[r * per_row:(r + 1) * per_row], rail)
            laid[rows - 1 - r] = _mirror(laid[r])
        if rows % 2:
            r = rows // 2
            laid[r] = _lay_row(units[r * per_row:(r + 1) * per_row], rail)

    # name the fingers
    counter: dict[str, int] = {}
    for r, row in enumerate(laid):
        fingers = []
        for c, (member, left, gate, right) in enumerate(row):
            index = counter.get(member, 0)
            counter[member] = index + 1
            fingers.append(Finger(f"{member}_{index}", member, left, gate, right, r, c))
        placement.rows.append(fingers)
    return placement


# ---- netlist ----------------------------------------------------------------

def ports_of(array: MosArray) -> list[str]:
    """Each member's drain, gate and source, then the rail."""
    ports: list[str] = []
    for m in array.members:
        for net in (m.drain, m.gate, m.source):
            if net not in ports:
                ports.append(net)
    if array.rail not in ports:
        ports.append(array.rail)
    return ports


def spice(placement: Placement, generator: str) -> str:
    """One kit device line for each member, its fingers as `m` and the model's
    multiplier, then one for each set of dummies on the same nets.

    A line per finger would give LVS the same devices after it merges
    parallel fingers, but a simulation pays for every line.
    """
    from .ota_cell import with_multiplier
    array = placement.array
    model = array.kit_device.model
    dummies = placement.by_member(DUMMY)
    lines = [
        f"* {array.cell}: {array.pattern} array of {model}, "
        f"{len(placement.fingers) - len(dummies)} fingers and {len(dummies)} dummies",
        f"* Generated by {generator}; do not edit, rebuild with make.",
        f"* Sizes from {array.source or 'the description'}; W {array.w:g} um, L {array.l:g} um a finger.",
        f".subckt {array.cell} {' '.join(ports_of(array))}",
    ]
    for m in array.members:
        lines.append(with_multiplier(f"x{m.name} {m.drain} {m.gate} {m.source} {array.rail} {model} "
                                     f"w={array.w:g} l={array.l:g} m={len(placement.by_member(m.name))}"))

    # Gather the dummies by their nets, left to right.  Leave out a dummy with
    # every terminal on the rail: lvs drops such a shorted dummy from the
    # layout too, and it would cost the simulations a device.
    sets: dict[tuple[str, str, str], int] = {}
    for f in dummies:
        if f.left == f.gate == f.right == array.rail:
            continue
        sets[(f.left, f.gate, f.right)] = sets.get((f.left, f.gate, f.right), 0) + 1
    for k, ((left, gate, right), count) in enumerate(sets.items()):
        lines.append(f"x{DUMMY}_{k} {left} {gate} {right} {array.rail} {model} "
                     f"w={array.w:g} l={array.l:g} m={count}")
    lines.append(f".ends {array.cell}")
    return "\n".join(lines) + "\n"
