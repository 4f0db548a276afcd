"""MiM array drawing in KLayout Python."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import kit
from .arrays import Device, Placement
from .floorplan import (BUS_M3, MIN_SIDE, PLATE_GAP, PLATE_MARGIN, VIA3, VIA3_COUNT, VIA3_EDGE, VIA3_SPACE,
                        Pitch, cuts_that_fit)

BUS_M4 = 0.5                 # channel met4 bus width
M4_BUS_CLEARANCE = 0.3       # from the upper row's plate edge: 0.44 um to its straps
TAB = 0.5                    # met3 tab and met4 stub width: narrow, for little
                             # top-to-bottom coupling (Magic counts met4 over met3)
JOIN = 1.0                   # width of the vertical bars that join the channels
JOIN_SPACE = 0.5             # between the met3 and met4 join bars
RING_CLEARANCE = 1.0         # from the array's outline to the guard ring's tap
OUTSIDE = 1.0                # routes beyond the guard ring before their pins

STRAP_ENCLOSURE = 0.1        # met4 around the via3 array (m4.3 asks 0.065)
VIA2 = kit.rule("via2.1a_a")
VIA1 = kit.rule("via.1a_a")
VIA4 = kit.rule("via4.1_a")
M5 = kit.rule("m5.1")
# Magic measures capm.8 from its via2 contact, which includes the met2 enclosure
# (via2.4, 0.04 um): via2 cuts stand 0.15 um from the capm.
VIA2_FROM_CAPM = kit.rule("capm.8") + 0.05
DIRECT_TAB = 0.45            # direct unit's via2 tab, from the capm edge: 0.15 + via2 + via2.5
DUMMY_TAB = 0.45             # dummy's via3/via2 tab, from the capm edge: capm.5 0.14 + via3 + via3.5

# Series strings.  The guard between a string's two units runs midway
# between the band's rows, GUARD_W wide, and the rows are drawn closer than the
# pitch so that each capm stands capm.11 (Magic) from it.  Each plate reaches
# toward the guard under the bridge up to GUARD_SPACE from it; capm.2b is
# measured from capm + capm.3 and so allows the reach.
GUARD_W = kit.rule("m3.1")
GUARD_SPACE = kit.rule("m3.2")
REACH_W = 2.5                # width of a plate's reach under the bridge
TIE_W = 1.0                  # the guard's ties to the dummy ring's plates

# Magic counts the fringe of met4 edges to the substrate even over met3 and
# over a capm, so the floating node's wiring is kept short and narrow: one via3
# at capm.4 from the capm edge that faces the guard, a strap of m4.3 around
# it, a bridge as wide as the strap and m4.1 wide where it crosses the guard.
SERIES_VIA_EDGE = kit.rule("capm.4")
SERIES_STRAP_ENCLOSURE = kit.rule("m4.3")
BRIDGE = VIA3 + 2 * SERIES_STRAP_ENCLOSURE
CROSS = kit.rule("m4.1")

# Flanks of met4 on the drive net beside the drive-side half of the bridge and
# behind its strap take the fringe that Magic would give the substrate.  Flanks
# on the beam side too would couple the drive to X across the guard.
FLANK_W = VIA3 + 2 * kit.rule("m4.3")
FLANK_SPACE = kit.rule("m4.2")
FLANK_BEHIND = 0.3           # the back bar's distance behind the strap
FLANK_BEYOND = 0.1           # past the reach's end, toward the guard
FLANK_VIA = 0.5              # the flanks' via3 on the reach, from the capm edge

ROUTE_W = 0.8                # met2 width of the strings' outer plates' routes
TRACK_PITCH = 1.6            # of the routes' join bars beyond the guard ring

# guard ring cross-section
TAP_W = kit.rule("licon.3") + 2 * kit.rule("licon.7")        # 0.41
LI_W = kit.rule("licon.3") + 2 * kit.rule("li.5")            # 0.33
M1_W = 0.33
LICON_PITCH = kit.rule("licon.3") + kit.rule("licon.2")      # 0.34
MCON_PITCH = kit.rule("ct.1_a") + kit.rule("ct.2")           # 0.36


class LayoutError(ValueError):
    pass


def _g(value: float) -> float:
    """Snap to the manufacturing grid."""
    return kit.snap(value)


@dataclass
class Shape:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = ""

    def moved(self, dx, dy):
        return Shape(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy, self.net)


@dataclass
class Pin:
    net: str
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float


@dataclass
class Drawing:
    cell: str
    shapes: list[Shape] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    centre: tuple[float, float] = (0.0, 0.0)     # the array centre, after the shift

    def box(self, layer, x1, y1, x2, y2, net=""):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.shapes.append(Shape(layer, _g(x1), _g(y1), _g(x2), _g(y2), net))

    def cut(self, layer, cx, cy, size, net=""):
        """A square cut centred on (cx, cy) as near as the grid allows."""
        return self.cut_array(layer, cx, cy, 1, 1, size, 0.0, net)

    def cut_array(self, layer, cx, cy, nx, ny, size, space, net=""):
        """An nx by ny array of cuts centred on (cx, cy); returns its extent.

        Only the array's corner is snapped, and every cut is placed from it on
        the exact pitch: snapping both edges of a cut whose centre is off the
        grid can take a grid step off its side or its spacing.
        """
        if nx < 1 or ny < 1:
            raise LayoutError(f"{self.cell}: no {layer} cut fits at ({cx:.3f}, {cy:.3f})")
        pitch = size + space
        if not (kit.on_grid(size) and kit.on_grid(pitch)):
            raise LayoutError(f"{self.cell}: {layer} size {size} or pitch {pitch} is off the grid")
        x0 = _g(cx - ((nx - 1) * pitch + size) / 2)
        y0 = _g(cy - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = round(x0 + i * pitch, 6), round(y0 + j * pitch, 6)
                self.shapes.append(Shape(layer, x, y, round(x + size, 6), round(y + size, 6), net))
        return x0, y0, round(x0 + (nx - 1) * pitch + size, 6), round(y0 + (ny - 1) * pitch + size, 6)

    def pin(self, net, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.pins.append(Pin(net, layer, _g(x1), _g(y1), _g(x2), _g(y2)))

    def bbox(self):
        xs = [s.x1 for s in self.shapes] + [s.x2 for s in self.shapes]
        ys = [s.y1 for s in self.shapes] + [s.y2 for s in self.shapes]
        return min(xs), min(ys), max(xs), max(ys)

    def shift_to_origin(self):
        x1, y1, _, _ = self.bbox()
        dx, dy = _g(-x1), _g(-y1)
        self.shapes = [s.moved(dx, dy) for s in self.shapes]
        self.pins = [Pin(p.net, p.layer, p.x1 + dx, p.y1 + dy, p.x2 + dx, p.y2 + dy) for p in self.pins]
        self.centre = (self.centre[0] + dx, self.centre[1] + dy)


def _plate_vias(d: Drawing, cx, cy, w, h, net):
    """The via3 array of a plate, centred, VIA3_EDGE inside the capm; returns its extent."""
    nx = cuts_that_fit(w, VIA3, VIA3_SPACE, VIA3_EDGE, VIA3_COUNT)
    ny = cuts_that_fit(h, VIA3, VIA3_SPACE, VIA3_EDGE, VIA3_COUNT)
    return d.cut_array("via3", cx, cy, nx, ny, VIA3, VIA3_SPACE, net)


class MimArrayDrawer:
    def __init__(self, placement: Placement):
        self.p = placement
        self.pitch = Pitch.for_unit(placement.a)
        self.d = Drawing(placement.array.cell)
        self.routed = [m for m in placement.array.members if m.kind == "routed"]
        self._dummy_m1: list = []
        self.strap: dict[str, tuple[float, float, float, float]] = {}
        self.join_extent: tuple[float, float] | None = None
        # put tabs a quarter unit off the plate's centre, on the grid
        self.q = _g(placement.a / 4)

    # place slots about the array centre at (0, 0)
    def x_of(self, col: float) -> float:
        return (col - (self.p.cols - 1) / 2) * self.pitch.px

    def y_of(self, row: float) -> float:
        y = (row - (self.p.rows - 1) / 2) * self.pitch.py
        if self.p.band and row in self.p.band:
            y += self.band_shift if row == self.p.band[0] else -self.band_shift
        return y

    @property
    def band_shift(self) -> float:
        """How far each band row moves toward the guard from its pitch.

        The shift keeps each capm capm.11 (Magic) from the guard whatever the
        pitch; a pitch too tight for the guard moves the rows apart instead.
        """
        across = 2 * kit.rule("capm.11_magic") + GUARD_W
        return _g((self.pitch.py - self.p.a - across) / 2)

    def centre_of(self, dev: Device):
        return self.x_of(dev.col + (dev.span - 1) / 2), self.y_of(dev.row)

    def channel_member(self, j: int):
        """The routed member whose buses run in channel j; None in the guard channel."""
        if j == self.p.guard_channel or not self.routed:
            return None
        return self.routed[j % 2]

    def channel_of(self, j: int, member: str) -> bool:
        m = self.channel_member(j)
        return m is not None and m.name == member

    def channel_floor(self, j: int) -> float:
        """Plate edge of the row under channel j (between rows j-1 and j)."""
        return self.y_of(j - 1) + self.p.a / 2 + PLATE_MARGIN

    def m3_bus(self, j):
        y0 = self.channel_floor(j)
        return y0 + PLATE_GAP, y0 + PLATE_GAP + BUS_M3

    def m4_bus(self, j):
        top = self.channel_floor(j) + self.pitch.channel - M4_BUS_CLEARANCE
        return top - BUS_M4, top

    def draw(self) -> Drawing:
        for dev in self.p.devices:
            self.unit(dev)
            if dev.kind == "routed":
                self.routed_ties(dev)
            elif dev.kind == "direct":
                self.direct_ties(dev)
            elif dev.kind == "series":
                self.series_ties(dev)
            else:
                self.dummy_ties(dev)
        self.buses()
        self.direct_routes()
        self.guard()
        self.series_routes()
        self.guard_and_pins()
        self.d.shift_to_origin()
        return self.d

    # ---- units -----------------------------------------------------------
    def unit(self, dev: Device):
        d = self.d
        cx, cy = self.centre_of(dev)
        w, h = dev.w, dev.h
        d.box("capm", cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, dev.top)
        m = PLATE_MARGIN
        d.box("met3", cx - w / 2 - m, cy - h / 2 - m, cx + w / 2 + m, cy + h / 2 + m, dev.bottom)
        toward = self.edge_contact(dev)
        if toward:
            y = cy + toward * (h / 2 - SERIES_VIA_EDGE - VIA3 / 2)
            vx1, vy1, vx2, vy2 = d.cut("via3", cx, y, VIA3, dev.top)
        else:
            vx1, vy1, vx2, vy2 = _plate_vias(d, cx, cy, w, h, dev.top)
        if dev.kind == "dummy":
            # strap the whole plate: both plates are on the dummy net
            d.box("met4", cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2, dev.top)
        else:
            # Strap the via3 array only.  Magic counts met4 over the met3 plate
            # as coupling in parallel with the unit.
            e = SERIES_STRAP_ENCLOSURE if toward else STRAP_ENCLOSURE
            strap = (vx1 - e, vy1 - e, vx2 + e, vy2 + e)
            d.box("met4", *strap, dev.top)
            self.strap[dev.name] = strap

    def edge_contact(self, dev: Device) -> int:
        """The side of a unit's one via3 at its capm edge: +1 up, -1 down, 0 for none.

        Every unit of an array with series members takes its top plate's via3
        at the capm edge that faces its wiring, so that all its units carry the
        same short strap and Magic gives them alike strays.
        """
        if not self.p.band or dev.kind == "dummy":
            return 0
        if dev.kind == "series":
            return -1 if dev.side == "drive" else 1
        return 1 if self.channel_of(dev.row + 1, dev.member) else -1

    def routed_ties(self, dev: Device):
        d = self.d
        cx, cy = self.centre_of(dev)
        member = dev.member
        up = self.channel_of(dev.row + 1, member)
        j = dev.row + 1 if up else dev.row
        if not up and not self.channel_of(j, member):
            raise LayoutError(f"{self.p.array.cell}: {dev.name} has no channel of {member} "
                              f"next to row {dev.row}")
        q = self.q
        plate_edge = cy + (dev.h / 2 + PLATE_MARGIN) * (1 if up else -1)
        strap_edge = self.strap[dev.name][3 if up else 1]
        b3 = self.m3_bus(j)
        b4 = self.m4_bus(j)
        # run the met3 tab and the met4 stub to the channel's buses
        stub = BRIDGE if self.edge_contact(dev) else TAB
        if up:
            d.box("met3", cx - q - TAB / 2, plate_edge, cx - q + TAB / 2, b3[1], dev.bottom)
            d.box("met4", cx - stub / 2, strap_edge, cx + stub / 2, b4[1], dev.top)
        else:
            d.box("met3", cx - q - TAB / 2, b3[0], cx - q + TAB / 2, plate_edge, dev.bottom)
            d.box("met4", cx - stub / 2, b4[0], cx + stub / 2, strap_edge, dev.top)

    def direct_up(self, dev: Device) -> bool:
        """First unit of a pair leaves upwards, its image downwards."""
        return dev.col < self.p.cols / 2

    def direct_ties(self, dev: Device):
        d = self.d
        cx, cy = self.centre_of(dev)
        up = self.direct_up(dev)
        s = 1 if up else -1
        capm_edge = cy + s * dev.h / 2
        self.outer_tab(dev, s)

        # land the top plate's met5 route on the strap
        d.cut("via4", cx, cy, VIA4, dev.top)

        # Draw a met4 stub like a routed unit's to the plate's edge, so that
        # the met4-over-met3 coupling per unit matches the routed units'.
        strap_edge = self.strap[dev.name][3 if up else 1]
        plate_edge = capm_edge + s * PLATE_MARGIN
        d.box("met4", cx - TAB / 2, strap_edge, cx + TAB / 2, plate_edge, dev.top)

    def series_ties(self, dev: Device):
        """A string's unit: its half of the bridge, its reach and its outer route's tab.

        The drive-side unit stands over the guard channel, the beam-side unit
        under it.  Each draws the met4 bridge from its strap to the channel's
        middle and a met3 reach of its plate under the bridge; the drive-side
        unit also draws the flanks.  Its outer plate leaves on the far side,
        as a direct unit's does.
        """
        d = self.d
        cx, cy = self.centre_of(dev)
        toward = -1 if dev.side == "drive" else 1
        guard_low, guard_high = self.guard_span(self.p.guard_channel)
        middle = (guard_low + guard_high) / 2

        # draw the bridge half and the reach
        strap = self.strap[dev.name]
        strap_edge = strap[1] if toward < 0 else strap[3]
        plate_edge = cy + toward * (dev.h / 2 + PLATE_MARGIN)
        reach_end = guard_high + GUARD_SPACE if toward < 0 else guard_low - GUARD_SPACE
        d.box("met4", cx - BRIDGE / 2, strap_edge, cx + BRIDGE / 2, reach_end, dev.top)
        d.box("met4", cx - CROSS / 2, reach_end, cx + CROSS / 2, middle, dev.top)
        d.box("met3", cx - REACH_W / 2, plate_edge - toward * 0.1, cx + REACH_W / 2, reach_end, dev.bottom)

        # flank the drive-side half with a met4 U on the drive
        if dev.side == "drive":
            back = strap[3] + FLANK_BEHIND
            end = reach_end - FLANK_BEYOND
            via_y = cy - dev.h / 2 - FLANK_VIA
            outer = BRIDGE / 2 + FLANK_SPACE + FLANK_W
            d.box("met4", cx - outer, back, cx + outer, back + FLANK_W, dev.bottom)
            for side in (-1, 1):
                fx = cx + side * (outer - FLANK_W / 2)
                d.box("met4", fx - FLANK_W / 2, end, fx + FLANK_W / 2, back, dev.bottom)
                d.cut("via3", fx, via_y, VIA3, dev.bottom)

        # leave on the far side
        self.outer_tab(dev, -toward)

    def outer_tab(self, dev: Device, s: int):
        """A met3 tab off the bottom plate, up (s = 1) or down, with two via2 to met2."""
        d = self.d
        cx, cy = self.centre_of(dev)
        q = self.q
        capm_edge = cy + s * dev.h / 2
        tab_end = capm_edge + s * DIRECT_TAB
        d.box("met3", cx + q - 0.4, cy + s * (dev.h / 2 - 0.1), cx + q + 0.4, tab_end, dev.bottom)

        # drop two via2 on the tab
        vy = capm_edge + s * (VIA2_FROM_CAPM + VIA2 / 2)
        d.cut_array("via2", cx + q, vy, 2, 1, VIA2, kit.rule("via2.2"), dev.bottom)

    def dummy_ties(self, dev: Device):
        d = self.d
        net = dev.top
        cx, cy = self.centre_of(dev)
        capm_top = cy + dev.h / 2
        tx = cx - self.q
        d.box("met3", tx - 0.5, cy + dev.h / 2 - 0.1, tx + 0.5, capm_top + DUMMY_TAB, net)

        # tie the top plate to the bottom plate through a via3 on the tab
        v3x = tx - 0.2
        v3y = capm_top + kit.rule("capm.5") + VIA3 / 2
        d.cut("via3", v3x, v3y, VIA3, net)
        d.box("met4", v3x - 0.2, capm_top - 0.1, v3x + 0.2, v3y + VIA3 / 2 + kit.rule("m4.3"), net)

        # stack via2 and via1 down to met1
        v2x = tx + 0.25
        v2y = capm_top + VIA2_FROM_CAPM + VIA2 / 2
        d.cut("via2", v2x, v2y, VIA2, net)
        d.box("met2", v2x - 0.2, v2y - 0.2, v2x + 0.2, v2y + 0.2, net)
        d.cut("via1", v2x, v2y, VIA1, net)
        d.box("met1", v2x - 0.2, v2y - 0.2, v2x + 0.2, v2y + 0.2, net)
        self._dummy_m1.append((dev, v2x, v2y))

    # ---- buses -------------------------------------------------------------
    def buses(self):
        d = self.d
        a, m, g = self.p.a, PLATE_MARGIN, PLATE_GAP
        cols, rows = self.p.cols, self.p.rows
        core_left = self.x_of(0) - a / 2 - m
        core_right = self.x_of(cols - 1) + a / 2 + m
        ring_left = self.x_of(-1) - a / 2 - m
        ring_right = self.x_of(cols) + a / 2 + m
        bars = {
            0: ((ring_left - g - JOIN, ring_left - g),
                (ring_left - g - JOIN - JOIN_SPACE - JOIN, ring_left - g - JOIN - JOIN_SPACE)),
            1: ((ring_right + g, ring_right + g + JOIN),
                (ring_right + g + JOIN + JOIN_SPACE, ring_right + g + 2 * JOIN + JOIN_SPACE)),
        }
        for idx, member in enumerate(self.routed):
            channels = [j for j in range(rows + 1) if self.channel_of(j, member.name)]
            (m3x1, m3x2), (m4x1, m4x2) = bars[idx]
            for j in channels:
                b3, b4 = self.m3_bus(j), self.m4_bus(j)
                if idx == 0:
                    d.box("met3", m3x1, b3[0], core_right, b3[1], member.bottom)
                    d.box("met4", m4x1, b4[0], core_right, b4[1], member.top)
                else:
                    d.box("met3", core_left, b3[0], m3x2, b3[1], member.bottom)
                    d.box("met4", core_left, b4[0], m4x2, b4[1], member.top)

            # Draw the join bars at least as tall as their pins: a member
            # with one channel has a bar only a bus wide.
            for layer, net, (x1, x2), bus in (("met3", member.bottom, (m3x1, m3x2), self.m3_bus),
                                              ("met4", member.top, (m4x1, m4x2), self.m4_bus)):
                lo = min(bus(j)[0] for j in channels)
                hi = max(bus(j)[1] for j in channels)
                mid = _g((lo + hi) / 2)
                lo, hi = min(lo, mid - JOIN / 2), max(hi, mid + JOIN / 2)
                d.box(layer, x1, lo, x2, hi, net)
                d.pin(net, layer, x1, mid - JOIN / 2, x2, mid + JOIN / 2)
        if self.routed:
            self.join_extent = (bars[0][1][0], bars[1][1][1])

    # ---- outline, routes that leave the array, guard ring, pins -------------
    def outline(self):
        a, m = self.p.a, PLATE_MARGIN
        if self.join_extent is None:
            # take the dummy ring's plates as the edge: no join bars
            x1, x2 = self.x_of(-1) - a / 2 - m, self.x_of(self.p.cols) + a / 2 + m
        else:
            x1, x2 = self.join_extent
        y1 = self.y_of(-1) - a / 2 - m
        y2 = self.y_of(self.p.rows) + a / 2 + m + DUMMY_TAB
        return x1, y1, x2, y2

    def ring_box(self):
        x1, y1, x2, y2 = self.outline()
        c = RING_CLEARANCE
        return x1 - c - TAP_W, y1 - c - TAP_W, x2 + c + TAP_W, y2 + c + TAP_W

    def direct_routes(self):
        """met2 (bottom plates) and met5 (top plates) of the direct units."""
        d = self.d
        rx1, ry1, rx2, ry2 = self.ring_box()
        top_out = ry2 + OUTSIDE
        bottom_out = ry1 - OUTSIDE
        q = self.q
        tops: dict[str, list[float]] = {}
        direct = [dev for dev in self.p.devices if dev.kind == "direct"]

        # Even groups leave upwards, odd ones downwards.  The groups lie nested
        # about the centre (the first outermost), so an inner group's met5 bar
        # takes the nearer track and the outer groups' lines pass beside it.
        order = []
        for dev in direct:
            if dev.group not in order:
                order.append(dev.group)
        up_of = {g: i % 2 == 0 for i, g in enumerate(order)}
        track_of = {g: sum(1 for h in order[i + 1:] if up_of[h] == up_of[g]) for i, g in enumerate(order)}

        def bar(group):
            if up_of[group]:
                y1 = top_out + 2 * M5 * track_of[group]
                return y1, y1 + M5
            y2 = bottom_out - 2 * M5 * track_of[group]
            return y2 - M5, y2

        for dev in direct:
            cx, cy = self.centre_of(dev)
            up = self.direct_up(dev)
            s = 1 if up else -1
            capm_edge = cy + s * dev.h / 2
            vy = capm_edge + s * (VIA2_FROM_CAPM + VIA2 / 2)
            end = top_out + 2 * M5 if up else bottom_out - 2 * M5
            d.box("met2", cx + q - 0.4, vy - s * 0.3, cx + q + 0.4, end, dev.bottom)
            d.pin(dev.bottom, "met2", cx + q - 0.4, end - s * 1.0, cx + q + 0.4, end)
            y1, y2 = bar(dev.group)
            t = 1 if up_of[dev.group] else -1
            d.box("met5", cx - M5 / 2, cy - t * M5 / 2, cx + M5 / 2, y2 if t > 0 else y1, dev.top)
            tops.setdefault(dev.group, []).append(cx)
        for group, xs in tops.items():
            net = next(dev.top for dev in direct if dev.group == group)
            y1, y2 = bar(group)
            d.box("met5", min(xs) - M5 / 2, y1, max(xs) + M5 / 2, y2, net)
            d.pin(net, "met5", min(xs) - M5 / 2, y1, max(xs) + M5 / 2, y2)

    def guard(self):
        """The met3 guard in the channel between the band's rows, on the dummy net.

        It runs over the dummy ring's columns and joins the ring's plates
        under it at both ends.
        """
        j = self.p.guard_channel
        if j is None:
            return
        d = self.d
        net = self.p.array.dummy_net
        low, high = self.guard_span(j)
        a, m = self.p.a, PLATE_MARGIN
        x1 = self.x_of(-1) - a / 2 - m
        x2 = self.x_of(self.p.cols) + a / 2 + m
        d.box("met3", x1, low, x2, high, net)
        floor = self.channel_floor(j)
        for col in (-1, self.p.cols):
            x = self.x_of(col) + self.q
            d.box("met3", x - TIE_W / 2, floor - 0.1, x + TIE_W / 2, high, net)

    def guard_span(self, j: int) -> tuple[float, float]:
        """Lower and upper edge of the guard, midway between the band's rows."""
        middle = (self.y_of(j - 1) + self.y_of(j)) / 2
        return _g(middle - GUARD_W / 2), _g(middle + GUARD_W / 2)

    def series_routes(self):
        """met2 routes of the strings' outer plates, joined beyond the guard ring.

        Drive-side plates leave upwards and beam-side plates downwards, so no
        drive route runs beside a beam route.  Each net's routes end on a bar
        of its own; nets whose strings stand nearer the middle take the nearer
        bars, so the outer nets' routes pass beside the inner bars.
        """
        series = [dev for dev in self.p.devices if dev.kind == "series"]
        if not series:
            return
        d = self.d
        rx1, ry1, rx2, ry2 = self.ring_box()
        q = self.q
        for side, up in (("drive", True), ("beam", False)):
            units = sorted((dev for dev in series if dev.side == side),
                           key=lambda dev: abs(dev.col - (self.p.cols - 1) / 2))
            nets = list(dict.fromkeys(dev.bottom for dev in units))
            s = 1 if up else -1
            start = ry2 + OUTSIDE if up else ry1 - OUTSIDE
            for track, net in enumerate(nets):
                bar_near = start + s * track * TRACK_PITCH
                bar_far = bar_near + s * ROUTE_W
                xs = []
                for dev in units:
                    if dev.bottom != net:
                        continue
                    cx, cy = self.centre_of(dev)
                    vy = cy + s * (dev.h / 2 + VIA2_FROM_CAPM + VIA2 / 2)
                    d.box("met2", cx + q - ROUTE_W / 2, vy - s * 0.3, cx + q + ROUTE_W / 2, bar_far, net)
                    xs.append(cx + q)
                d.box("met2", min(xs) - ROUTE_W / 2, bar_near, max(xs) + ROUTE_W / 2, bar_far, net)
                d.pin(net, "met2", min(xs) - ROUTE_W / 2, bar_near, max(xs) + ROUTE_W / 2, bar_far)

    def guard_and_pins(self):
        d = self.d
        arr = self.p.array
        rx1, ry1, rx2, ry2 = self.ring_box()
        net = arr.guard_net
        if arr.guard_ring:
            draw_guard_ring(d, rx1, ry1, rx2, ry2, net)
        else:
            # keep the met1 ring alone to join the dummy ties
            draw_metal_ring(d, rx1, ry1, rx2, ry2, net)
        # run the dummy ties on met1 to the ring
        inner = (rx1 + TAP_W / 2, ry1 + TAP_W / 2, rx2 - TAP_W / 2, ry2 - TAP_W / 2)
        for dev, x, y in self._dummy_m1:
            if dev.row == self.p.rows:
                d.box("met1", x - 0.15, y, x + 0.15, inner[3], dev.top)
            elif dev.row == -1:
                d.box("met1", x - 0.15, inner[1], x + 0.15, y, dev.top)
            elif x < 0:
                d.box("met1", inner[0], y - 0.15, x, y + 0.15, dev.top)
            else:
                d.box("met1", x, y - 0.15, inner[2], y + 0.15, dev.top)
        # pin the guard net on the ring's bottom edge
        cx = (rx1 + rx2) / 2
        d.pin(net, "met1", cx - 1.0, ry1 + (TAP_W - M1_W) / 2, cx + 1.0, ry1 + (TAP_W + M1_W) / 2)


def draw_metal_ring(d: Drawing, x1, y1, x2, y2, net):
    """The met1 of a guard ring whose outer edge is (x1, y1, x2, y2), alone."""
    w = TAP_W
    mw = (w - M1_W) / 2
    for (a1, b1, a2, b2) in [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2),
                             (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]:
        d.box("met1", a1 + mw, b1 + mw, a2 - mw, b2 - mw, net)


def draw_guard_ring(d: Drawing, x1, y1, x2, y2, net, implant: str = "psdm"):
    """A closed tap ring whose outer edge is (x1, y1, x2, y2), TAP_W wide,
    with licon, li, mcon and met1 along its whole length: p+ (psdm) on the
    substrate, or n+ (nsdm) for a ring that an n-well holds."""
    w = TAP_W
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
    e = kit.PSDM_ENCLOSURE_OF_TAP
    for (a1, b1, a2, b2) in sides:
        d.box("tap", a1, b1, a2, b2, net)
        d.box(implant, a1 - e, b1 - e, a2 + e, b2 + e, net)
        lw = (w - LI_W) / 2
        d.box("li", a1 + lw, b1 + lw, a2 - lw, b2 - lw, net)
    draw_metal_ring(d, x1, y1, x2, y2, net)
    lc = kit.rule("licon.3")
    mc = kit.rule("ct.1_a")
    # place contacts end to end on horizontal sides, between them on vertical ones
    for size, pitch, layer in ((lc, LICON_PITCH, "licon"), (mc, MCON_PITCH, "mcon")):
        n = math.floor((x2 - x1 - w) / pitch + 1e-9)
        for yc in (y1 + w / 2, y2 - w / 2):
            d.cut_array(layer, (x1 + x2) / 2, yc, n, 1, size, pitch - size, net)
        n = math.floor((y2 - y1 - w - 2 * pitch) / pitch + 1e-9) + 1
        for xc in (x1 + w / 2, x2 - w / 2):
            d.cut_array(layer, xc, (y1 + y2) / 2, 1, n, size, pitch - size, net)


def draw_mim_array(placement: Placement) -> Drawing:
    return MimArrayDrawer(placement).draw()


def write_gds(drawing: Drawing, path) -> None:
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell(drawing.cell)

    def dbu(v):
        n = round(v / kit.DBU)
        if n % round(kit.GRID / kit.DBU):
            raise ValueError(f"{drawing.cell}: coordinate {v} um is off the {kit.GRID} um grid")
        return n

    indices = {}
    for s in drawing.shapes:
        key = kit.LAYERS[s.layer]
        if key not in indices:
            indices[key] = layout.layer(*key)
        top.shapes(indices[key]).insert(db.Box(dbu(s.x1), dbu(s.y1), dbu(s.x2), dbu(s.y2)))
    for p in drawing.pins:
        key = kit.PIN_LAYERS[p.layer]
        if key not in indices:
            indices[key] = layout.layer(*key)
        box = db.Box(dbu(p.x1), dbu(p.y1), dbu(p.x2), dbu(p.y2))
        top.shapes(indices[key]).insert(box)
        top.shapes(indices[key]).insert(db.Text(p.net, db.Trans(box.center().x, box.center().y)))
    x1, y1, x2, y2 = drawing.bbox()
    boundary = layout.layer(*kit.LAYERS["boundary"])
    top.shapes(boundary).insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
    # merge each drawn layer, so that abutting boxes are one polygon
    for key, index in indices.items():
        if key in kit.PIN_LAYERS.values():
            continue
        region = db.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    layout.write(str(path))


# ---- a single MiM capacitor ------------------------------------------------

SINGLE_PAD = 0.6             # met3 landing of the top plate's via stack
SINGLE_TAB = 0.6             # met3 tab of the bottom plate
SINGLE_STRAP = 1.0           # met4 strap from the top plate to its landing


def draw_mim_capacitor(cell: str, side: float, top: str, bottom: str, ring: str) -> Drawing:
    """One square MiM of capm side `side` in a p+ ring, its plates and the
    ring on met2 pins at the top edge: the bottom plate left of centre, the
    top plate right of it, the ring between."""
    if side < MIN_SIDE - 1e-9:
        raise LayoutError(f"{cell}: capm side {side} um is under {MIN_SIDE:.2f} um")
    d = Drawing(cell)
    a, m = side, PLATE_MARGIN
    q = _g(a / 4)

    # draw the plates and the top plate's via3 array
    d.box("capm", -a / 2, -a / 2, a / 2, a / 2, top)
    d.box("met3", -a / 2 - m, -a / 2 - m, a / 2 + m, a / 2 + m, bottom)
    vx1, vy1, vx2, vy2 = _plate_vias(d, 0.0, 0.0, a, a, top)
    e = kit.rule("m4.3") + 0.035
    d.box("met4", vx1 - e, vy1 - e, vx2 + e, vy2 + e, top)

    # lift the top plate on met4 to a met3 landing clear of the capm
    # Keep via2 beside via3, not under it: Magic stacks neither on the other.
    landing = _g(a / 2 + kit.rule("capm.11_magic") + SINGLE_PAD / 2)
    d.box("met4", -SINGLE_STRAP / 2, vy2 - e, SINGLE_STRAP / 2, landing + SINGLE_PAD / 2, top)
    d.box("met3", -SINGLE_PAD / 2, landing - SINGLE_PAD / 2, SINGLE_PAD * 1.5,
          landing + SINGLE_PAD / 2, top)
    d.cut("via3", 0.0, landing, VIA3, top)
    lift = _g(SINGLE_PAD)
    d.cut("via2", lift, landing, VIA2, top)

    # take the bottom plate up on a met3 tab
    tab = _g(a / 2 + m + SINGLE_TAB / 2 + 0.2)
    d.box("met3", -q - SINGLE_TAB / 2, a / 2, -q + SINGLE_TAB / 2, tab + SINGLE_TAB / 2, bottom)
    d.cut("via2", -q, tab, VIA2, bottom)

    # ring the device, then run the three nets up past the ring
    x1, y1, x2, y2 = d.bbox()
    c = RING_CLEARANCE
    rx1, ry1, rx2, ry2 = x1 - c - TAP_W, y1 - c - TAP_W, x2 + c + TAP_W, y2 + c + TAP_W
    draw_guard_ring(d, rx1, ry1, rx2, ry2, ring)
    edge = ry2 + OUTSIDE
    for x, y, net in ((lift, landing, top), (-q, tab, bottom)):
        d.box("met2", x - 0.2, y - 0.2, x + 0.2, edge, net)
        d.pin(net, "met2", x - 0.2, edge - 0.4, x + 0.2, edge)
    ring_y = ry2 - TAP_W / 2
    d.cut("via1", q, ring_y, kit.rule("via.1a_a"), ring)
    d.box("met2", q - 0.2, ring_y - 0.2, q + 0.2, edge, ring)
    d.pin(ring, "met2", q - 0.2, edge - 0.4, q + 0.2, edge)
    d.shift_to_origin()
    return d
