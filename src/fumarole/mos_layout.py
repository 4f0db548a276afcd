"""MOS array drawing in KLayout Python."""

from __future__ import annotations

import math

from . import kit
from .layout import LICON_PITCH, M1_W, MCON_PITCH, OUTSIDE, TAP_W, Drawing, _g, draw_guard_ring
from . import mos
from .mos import Finger, MosArray, Placement

LICON = kit.rule("licon.3")
MCON = kit.rule("ct.1_a")
VIA1 = kit.rule("via.1a_a")
LI_OVER_LICON = kit.rule("li.5")

# Rules whose Magic name carries other values for other devices, or that only
# the kit's full KLayout deck (sky130A.lydrc) checks, with their lvt fets' values.
LICON_TO_GATE = 0.055        # licon.11
POLY_ENDCAP = 0.13           # poly.8
LVTN_OVER_GATE = 0.18        # lvtn.4b

# A diffusion between two gates holds one licon column, a grid step past
# licon.11 from each gate.
SD_MIN = LICON + 2 * (LICON_TO_GATE + kit.GRID)
# Gate heads and their li pads stand side by side under the row: the poly
# pitch keeps the pads li.3 and the heads poly.2 apart.
PAD = LICON + 2 * LI_OVER_LICON                                   # 0.33 um square li pad
HEAD_W = LICON + 2 * kit.rule("licon.8")                          # 0.27 um poly head
HEAD_H = LICON + 2 * kit.rule("licon.8a")                         # 0.33 um
PITCH_MIN = max(PAD + kit.rule("li.3"), HEAD_W + kit.rule("poly.2"))
# The gate's licon stands past licon.9 + psdm.5a from the diffusion, and far
# enough that its li pad keeps li.3 from the diffusions' li columns, whose
# licons may stand licon.5c inside the diffusion's edge.
GATE_GAP = max(kit.rule("licon.9_psdm.5a"),
               kit.rule("li.3") + 2 * LI_OVER_LICON - kit.rule("licon.5c"))
NPC_OVER_LICON = 0.1

M1_COLUMN = VIA1 + 2 * kit.rule("via.4a")                         # 0.26 um
VIA1_END = VIA1 / 2 + kit.rule("via.5a")                          # met1 past a via1's centre
TRACK_W = 0.3
TRACK_SPACE = 0.3
TRACK_PITCH = TRACK_W + TRACK_SPACE
CHANNEL_GAP = 0.3            # from a row's diffusion or gate pads to its first track
JOIN_W = 0.3                 # met1 columns that join a net's tracks
JOIN_PITCH = 0.7
RING_CLEARANCE = 0.6         # from the wiring's outline to the ring's tap
IMPLANT_OVER_DIFF = 0.125    # nsdm/psdm around a row's diffusion
PIN_LENGTH = 0.8


def sd_width(l: float) -> float:
    """Width of a diffusion between gates: a licon column, and the pitch the gate pads need.

    It is a whole number of double grid steps, so that its licon column sits
    centred on the grid.
    """
    return kit.snap_up(max(SD_MIN, PITCH_MIN - l), 2 * kit.GRID)


def pitch_of(l: float) -> float:
    return round(l + sd_width(l), 6)


class MosArrayDrawer:
    def __init__(self, placement: Placement):
        self.p = placement
        self.array = placement.array
        self.w = self.array.w
        self.l = self.array.l
        self.sd = sd_width(self.l)
        self.pitch = pitch_of(self.l)
        self.rail = self.array.rail
        self.d = Drawing(self.array.cell)
        self.rows = []           # per row: (diffusion bottom, gate tracks, diffusion tracks)
        self.tracks: dict[str, list[tuple[float, float]]] = {}     # net -> [(y centre, x right end)]
        self.core = None

    # ---- geometry ---------------------------------------------------------
    def row_left(self, row: int) -> float:
        """The left edge of a row's diffusion; rows are centred on x = 0."""
        n = len(self.p.rows[row])
        return -kit.snap((n * self.pitch + self.sd) / 2)

    def gate_x(self, f: Finger) -> float:
        """Centre of a finger's gate."""
        return self.row_left(f.row) + self.sd + f.col * self.pitch + self.l / 2

    def sd_x(self, row: int, k: int) -> float:
        """Centre of a row's k-th diffusion, from the left."""
        return self.row_left(row) + self.sd / 2 + k * self.pitch

    def layout_rows(self):
        """Stack each row: gate channel, gate pads, diffusion, diffusion channel."""
        y = 0.0
        for r, fingers in enumerate(self.p.rows):
            gate_nets = list(dict.fromkeys(f.gate for f in fingers))
            diff_nets = list(dict.fromkeys(self.p.diffusions(r)))
            gate_tracks = {}
            for j, net in enumerate(reversed(gate_nets)):
                gate_tracks[net] = y + TRACK_W / 2 + j * TRACK_PITCH
            pads_bottom = y + len(gate_nets) * TRACK_PITCH - TRACK_SPACE + CHANNEL_GAP
            diff_bottom = _g(pads_bottom + (PAD + LICON) / 2 + GATE_GAP)
            diff_top = diff_bottom + self.w
            first = diff_top + CHANNEL_GAP + TRACK_W / 2
            diff_tracks = {net: first + j * TRACK_PITCH for j, net in enumerate(diff_nets)}
            self.rows.append((diff_bottom, gate_tracks, diff_tracks))
            y = first + (len(diff_nets) - 1) * TRACK_PITCH + TRACK_W / 2 + TRACK_SPACE
        self.height = y - TRACK_SPACE
        width = max(len(row) * self.pitch + self.sd for row in self.p.rows)
        self.core = (-width / 2, 0.0, width / 2, self.height)

    # ---- drawing ------------------------------------------------------------
    def draw(self) -> Drawing:
        self.layout_rows()
        for r in range(len(self.p.rows)):
            self.row(r)
        self.joins_ring_and_pins()
        self.d.shift_to_origin()
        return self.d

    def row(self, r: int):
        d = self.d
        fingers = self.p.rows[r]
        diff_bottom, gate_tracks, diff_tracks = self.rows[r]
        diff_top = diff_bottom + self.w
        x1 = self.row_left(r)
        x2 = x1 + len(fingers) * self.pitch + self.sd
        d.box("diff", x1, diff_bottom, x2, diff_top)
        implant = "nsdm" if self.array.device == "nfet" else "psdm"
        e = IMPLANT_OVER_DIFF
        d.box(implant, x1 - e, diff_bottom - e, x2 + e, diff_top + e)
        v = LVTN_OVER_GATE
        d.box("lvtn", x1 - v, diff_bottom - v, x2 + v, diff_top + v)

        # contact each diffusion and run it to its track
        for k, net in enumerate(self.p.diffusions(r)):
            self.diffusion(self.sd_x(r, k), diff_bottom, diff_tracks[net], net)
        for net, y in diff_tracks.items():
            self.tracks.setdefault(net, []).append((y, x2 + VIA1_END))

        # draw each gate with its contact and run it to its track
        licon_y = diff_bottom - GATE_GAP - LICON / 2
        for f in fingers:
            self.gate(f, diff_bottom, licon_y, gate_tracks[f.gate])
        for net, y in gate_tracks.items():
            self.tracks.setdefault(net, []).append((y, x2 + VIA1_END))
        n = NPC_OVER_LICON
        d.box("npc", x1, licon_y - LICON / 2 - n, x2, licon_y + LICON / 2 + n)

    def diffusion(self, x: float, bottom: float, track: float, net: str):
        d = self.d
        inset = kit.rule("licon.5c")
        n = max(1, math.floor((self.w - 2 * inset - LICON) / LICON_PITCH + 1e-9) + 1)
        middle = bottom + self.w / 2
        _, ly1, _, ly2 = d.cut_array("licon", x, middle, 1, n, LICON, LICON_PITCH - LICON, net)
        li1, li2 = ly1 - LI_OVER_LICON, ly2 + LI_OVER_LICON
        d.box("li", x - LICON / 2, li1, x + LICON / 2, li2, net)
        m = max(1, math.floor((li2 - li1 - MCON) / MCON_PITCH + 1e-9) + 1)
        _, my1, _, _ = d.cut_array("mcon", x, (li1 + li2) / 2, 1, m, MCON, MCON_PITCH - MCON, net)
        d.box("met1", x - M1_COLUMN / 2, my1 - kit.rule("m1.5"), x + M1_COLUMN / 2, track + VIA1_END, net)
        d.cut("via1", x, track, VIA1, net)

    def gate(self, f: Finger, diff_bottom: float, licon_y: float, track: float):
        d = self.d
        x = self.gate_x(f)
        diff_top = diff_bottom + self.w
        head = max(self.l, HEAD_W)
        head_bottom = licon_y - HEAD_H / 2
        d.box("poly", x - self.l / 2, head_bottom, x + self.l / 2, diff_top + POLY_ENDCAP, f.gate)
        d.box("poly", x - head / 2, head_bottom, x + head / 2, licon_y + HEAD_H / 2, f.gate)
        d.cut("licon", x, licon_y, LICON, f.gate)
        d.box("li", x - PAD / 2, licon_y - PAD / 2, x + PAD / 2, licon_y + PAD / 2, f.gate)
        _, _, _, my2 = d.cut("mcon", x, licon_y, MCON, f.gate)
        d.box("met1", x - M1_COLUMN / 2, track - VIA1_END, x + M1_COLUMN / 2, my2 + kit.rule("m1.5"), f.gate)
        d.cut("via1", x, track, VIA1, f.gate)

    # ---- joins, ring and pins -------------------------------------------------
    def joins_ring_and_pins(self):
        """Join each net's tracks on a met1 column left of the core and run one
        track of each net out through the ring to its pin; the rail's tracks
        land on the ring's met1 on both sides."""
        d = self.d
        cx1, cy1, cx2, cy2 = self.core
        nets = [net for net in self.tracks if net != self.rail]
        joined = [net for net in nets if len(self.tracks[net]) > 1]
        column_x = {net: cx1 - JOIN_PITCH * (k + 1) for k, net in enumerate(joined)}
        left = cx1 - JOIN_PITCH * len(joined) - JOIN_W
        ring = (left - RING_CLEARANCE - TAP_W, cy1 - RING_CLEARANCE - TAP_W,
                cx2 + RING_CLEARANCE + TAP_W, cy2 + RING_CLEARANCE + TAP_W)
        rx1, ry1, rx2, ry2 = ring
        edge = rx1 - OUTSIDE

        for net in nets:
            ys = sorted(y for y, _ in self.tracks[net])
            if net in column_x:
                x = column_x[net]
                d.box("met1", x - JOIN_W / 2, ys[0] - VIA1_END, x + JOIN_W / 2, ys[-1] + VIA1_END, net)
                for y in ys:
                    d.cut("via1", x, y, VIA1, net)
                start = x - VIA1_END
            else:
                start = cx1
            for y, x2 in self.tracks[net]:
                d.box("met2", start, y - TRACK_W / 2, x2, y + TRACK_W / 2, net)

            # run the lowest track out to the pin
            y = ys[0]
            d.box("met2", edge, y - TRACK_W / 2, start, y + TRACK_W / 2, net)
            d.pin(net, "met2", edge, y - TRACK_W / 2, edge + PIN_LENGTH, y + TRACK_W / 2)

        # land the rail's tracks on the ring
        for y, _ in self.tracks.get(self.rail, []):
            d.box("met2", rx1, y - TRACK_W / 2, rx2, y + TRACK_W / 2, self.rail)
            for x in (rx1 + TAP_W / 2, rx2 - TAP_W / 2):
                d.cut("via1", x, y, VIA1, self.rail)

        self.ring(ring)
        cx = (rx1 + rx2) / 2
        d.pin(self.rail, "met1", cx - 1.0, ry1 + (TAP_W - M1_W) / 2, cx + 1.0, ry1 + (TAP_W + M1_W) / 2)

        # run the rail out from the ring's lower left corner to a pin at the edge
        x, y = rx1 + TAP_W / 2, ry1 + TAP_W / 2
        d.cut("via1", x, y, VIA1, self.rail)
        d.box("met2", edge, y - TRACK_W / 2, x + VIA1_END, y + TRACK_W / 2, self.rail)
        d.pin(self.rail, "met2", edge, y - TRACK_W / 2, edge + PIN_LENGTH, y + TRACK_W / 2)

    def ring(self, box):
        """A closed tap ring, p+ on the substrate or n+ in the n-well, contacted along its length."""
        x1, y1, x2, y2 = box
        implant = "psdm" if self.array.device == "nfet" else "nsdm"
        draw_guard_ring(self.d, x1, y1, x2, y2, self.rail, implant)
        if self.array.device == "pfet":
            n = kit.rule("difftap.10")
            self.d.box("nwell", x1 - n, y1 - n, x2 + n, y2 + n, self.rail)


def draw(placement: Placement) -> Drawing:
    return MosArrayDrawer(placement).draw()


def views(array: MosArray, generator: str):
    """(drawing, SPICE text, report line) of one description."""
    placement = mos.place(array)
    drawing = draw(placement)
    x1, y1, x2, y2 = drawing.bbox()
    fingers = len(placement.fingers) - len(placement.by_member(mos.DUMMY))
    rows = len(placement.rows)
    line = (f"{array.cell}: {fingers} fingers, {rows} row{'' if rows == 1 else 's'}, {x2 - x1:.1f} x "
            f"{y2 - y1:.1f} um = {(x2 - x1) * (y2 - y1):.0f} um2")
    return drawing, mos.spice(placement, generator), line
