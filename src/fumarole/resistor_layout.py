"""res_xhigh_po chain drawing in KLayout Python."""

from __future__ import annotations

from . import kit
from .layout import M1_W, TAP_W, Drawing, draw_guard_ring

# Each head copies the kit's own segment (sky130::res_draw in sky130A.tcl):
# a licon slot one li.5 inside the head's poly, the poly resistor marker
# reaching to the slot, li over the head and a column of mcon under met1.
W = kit.XHIGH_PO_W
BORDER = kit.rule("li.5")
CUT_W = kit.rule("licon.1b_li.5") - 2 * BORDER              # 0.19
CUT_L = kit.rule("licon.1c_li.5") - 2 * BORDER              # 2.0
HEAD = CUT_L + BORDER                                       # poly beyond the marker
LI_REACH = BORDER                                           # li past the slot into the body
MCON = kit.rule("ct.1_a")
MCON_SPACE = kit.rule("ct.2")
MCON_EDGE = 0.09                                            # li around the mcon column
HEAD_M1 = 0.25                                              # as the kit's segment draws it
M1_END = kit.rule("m1.5") + 0.005                           # met1 past the end mcons, as the kit's

# Segments stand poly.9 apart, as the kit's generator spaces them
# (res_spacing), though poly.2 would allow 0.21 um.
SPACE = kit.rule("poly.9")
PITCH = W + SPACE

# Magic writes npc 0.095 um and urpm 0.2 um around the resistor poly; both are
# drawn so here, and psdm over the whole ring, so that no sliver of it stands
# between the segments and the ring.
NPC_ENCLOSURE = 0.095
URPM_ENCLOSURE = 0.2
RING_CLEARANCE = kit.rule("poly.9")                         # poly to the ring's tap

VIA1 = kit.rule("via.1a_a")
VIA1_M1 = VIA1 + 2 * kit.rule("via.5a")                     # met1 patch under via1
ROUTE_W = 0.4                                               # met2 of the ends
TIE_W = HEAD_M1                                             # met1 from a head to the ring
OUTSIDE = 1.0                                               # routes beyond the ring
PIN_L = 0.5                                                 # pin boxes at the edge
BODY_PIN_W = 0.5


class ChainDrawer:
    """Draws a checked resistors.ResistorChain from its resistors.Segment list."""

    def __init__(self, chain, segments):
        self.chain = chain
        self.l = chain.segment_l
        self.segments = segments
        self.d = Drawing(chain.cell)
        self.d.centre = ((len(self.segments) - 1) * PITCH / 2, self.l / 2)

        # place the ring around the outermost poly
        right = (len(self.segments) - 1) * PITCH + W / 2
        self.ring = (-W / 2 - RING_CLEARANCE - TAP_W, -HEAD - RING_CLEARANCE - TAP_W,
                     right + RING_CLEARANCE + TAP_W, self.l + HEAD + RING_CLEARANCE + TAP_W)

    def x_of(self, s) -> float:
        return s.position * PITCH

    def head_span(self, top: bool) -> tuple[float, float]:
        """y extent of a head's li: the slot and BORDER on either side."""
        return (self.l - LI_REACH, self.l + HEAD) if top else (-HEAD, LI_REACH)

    def head_centre(self, top: bool) -> float:
        y1, y2 = self.head_span(top)
        return (y1 + y2) / 2

    def draw(self) -> Drawing:
        for s in self.segments:
            self.segment(s)
        self.joints()
        self.implants()
        self.ring_and_ties()
        self.ends()
        self.d.shift_to_origin()
        return self.d

    # ---- one segment ---------------------------------------------------------
    def segment(self, s):
        # draw the poly, its resistor marker and npc
        d, x, l = self.d, self.x_of(s), self.l
        d.box("poly", x - W / 2, -HEAD, x + W / 2, l + HEAD)
        d.box("polyres", x - W / 2, 0, x + W / 2, l)
        d.box("npc", x - W / 2 - NPC_ENCLOSURE, -HEAD - NPC_ENCLOSURE,
              x + W / 2 + NPC_ENCLOSURE, l + HEAD + NPC_ENCLOSURE)
        for top, net in ((False, s.bottom), (True, s.top)):
            self.head(x, top, net)

    def head(self, x: float, top: bool, net: str):
        # draw the slot and li over the head
        d = self.d
        cut_y1 = self.l if top else -CUT_L
        d.box("licon", x - CUT_W / 2, cut_y1, x + CUT_W / 2, cut_y1 + CUT_L, net)
        y1, y2 = self.head_span(top)
        d.box("li", x - W / 2, y1, x + W / 2, y2, net)

        # fill the head with mcon under a met1 strip
        _, m1, _, m2 = d.cut_array("mcon", x, (y1 + y2) / 2, 1, self.mcon_count(), MCON, MCON_SPACE, net)
        d.box("met1", x - HEAD_M1 / 2, m1 - M1_END, x + HEAD_M1 / 2, m2 + M1_END, net)

    def mcon_count(self) -> int:
        y1, y2 = self.head_span(False)
        return int((y2 - y1 - 2 * MCON_EDGE + MCON_SPACE) / (MCON + MCON_SPACE) + 1e-9)

    def head_metal(self, top: bool) -> tuple[float, float]:
        """y extent of a head's met1, as head() draws it."""
        y1, y2 = self.head_span(top)
        extent = self.mcon_count() * (MCON + MCON_SPACE) - MCON_SPACE
        low = kit.snap((y1 + y2) / 2 - extent / 2)
        return low - M1_END, low + extent + M1_END

    # ---- joints, implants, ring ---------------------------------------------
    def joints(self):
        """li and met1 across the facing heads of neighbours on one net."""
        d = self.d
        active = [s for s in self.segments if not s.dummy]
        for left, right in zip(active, active[1:]):
            top = left.top == right.top
            net = left.top if top else left.bottom
            x1, x2 = self.x_of(left), self.x_of(right)
            y1, y2 = self.head_span(top)
            d.box("li", x1 - W / 2, y1, x2 + W / 2, y2, net)
            m1, m2 = self.head_metal(top)
            d.box("met1", x1 - HEAD_M1 / 2, m1, x2 + HEAD_M1 / 2, m2, net)

    def implants(self):
        # Cover every segment with one urpm.  A chain has three segments at
        # least, so its urpm is wider than urpm.1a.
        d = self.d
        x2 = (len(self.segments) - 1) * PITCH + W / 2 + URPM_ENCLOSURE
        d.box("urpm", -W / 2 - URPM_ENCLOSURE, -HEAD - URPM_ENCLOSURE, x2, self.l + HEAD + URPM_ENCLOSURE)

        # cover the ring and all it holds with psdm
        e = kit.PSDM_ENCLOSURE_OF_TAP
        rx1, ry1, rx2, ry2 = self.ring
        d.box("psdm", rx1 - e, ry1 - e, rx2 + e, ry2 + e, self.chain.body)

    def ring_and_ties(self):
        """The p+ tap ring on the body net, and met1 from every body head to it."""
        d, body = self.d, self.chain.body
        rx1, ry1, rx2, ry2 = self.ring
        draw_guard_ring(d, rx1, ry1, rx2, ry2, body)

        # tie each head on the body net to the ring's nearer side
        for s in self.segments:
            x = self.x_of(s)
            for top, net in ((False, s.bottom), (True, s.top)):
                if net != body:
                    continue
                m1, m2 = self.head_metal(top)
                if top:
                    d.box("met1", x - TIE_W / 2, m2, x + TIE_W / 2, ry2 - TAP_W / 2, body)
                else:
                    d.box("met1", x - TIE_W / 2, ry1 + TAP_W / 2, x + TIE_W / 2, m1, body)

        # run the body pin from the ring's bottom edge to the cell's, at its
        # left corner, clear of the ends' routes
        cx = rx1 + BODY_PIN_W / 2
        edge = ry1 - OUTSIDE
        d.box("met1", cx - BODY_PIN_W / 2, edge, cx + BODY_PIN_W / 2, ry1 + (TAP_W + M1_W) / 2, body)
        d.pin(body, "met1", cx - BODY_PIN_W / 2, edge, cx + BODY_PIN_W / 2, edge + PIN_L)

    def ends(self):
        """met2 from each end's head over the ring to a pin at the cell's edge."""
        d, chain = self.d, self.chain
        rx1, ry1, rx2, ry2 = self.ring
        active = [s for s in self.segments if not s.dummy]
        for net in (chain.a, chain.b):
            if net == chain.body:
                continue
            for s in active:
                for top, head_net in ((False, s.bottom), (True, s.top)):
                    if head_net != net:
                        continue
                    # drop through via1 at the head's centre
                    x, y = self.x_of(s), self.head_centre(top)
                    d.box("met1", x - VIA1_M1 / 2, y - VIA1_M1 / 2, x + VIA1_M1 / 2, y + VIA1_M1 / 2, net)
                    d.cut("via1", x, y, VIA1, net)

                    # run met2 out over the ring to a pin at the edge
                    edge = ry2 + OUTSIDE if top else ry1 - OUTSIDE
                    inner = y - ROUTE_W / 2 if top else y + ROUTE_W / 2
                    d.box("met2", x - ROUTE_W / 2, inner, x + ROUTE_W / 2, edge, net)
                    pin_y = edge - PIN_L if top else edge + PIN_L
                    d.pin(net, "met2", x - ROUTE_W / 2, edge, x + ROUTE_W / 2, pin_y)


def draw_chain(chain, segments) -> Drawing:
    return ChainDrawer(chain, segments).draw()
