"""Cell assembly from compiled arrays."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import kit, layout, views
from .layout import Drawing, LayoutError, Pin, Shape

# Arrays sit in rows with a routing channel below each row and above the
# last.  A pin on an array's top or bottom edge runs on met2 into the channel
# beside it, to its net's met3 track there; a net in more than one channel
# joins its tracks on a met4 spine right of every row.
PART_GAP = 2.0               # between arrays in a row
TRACK_W = 0.4                # met3 track
TRACK_PITCH = 0.8            # m3.1 0.3, m3.2 0.3, with room
STUB_W = 0.4                 # met2 pad under a via2, and the narrowest stub
VIA2 = kit.rule("via2.1a_a")
VIA3 = kit.rule("via3.1_a")
SPINE_W = 0.6                # met4 spine
SPINE_PITCH = 1.2
CHANNEL_MARGIN = 0.8         # from an array's edge to the nearest track
PORT_REACH = 1.0             # a port's met3 pin, at the cell's left edge
STUB_SPACE = kit.rule("m2.2")
VIA1 = kit.rule("via.1a_a")
JOG = 0.6                    # a met1 pin's run past the edge to its via1
REACH = 6.0                  # an inner pin this near an edge is run out to it
M5_STUB = kit.rule("m5.1")
M5_SPACE = kit.rule("m5.2")
VIA4 = kit.rule("via4.1_a")
M4_PAD = VIA4 + 2 * kit.rule("via4.4")
VIA4_OFFSET = 1.0            # via4 beside the via3 on the track, not over it


@dataclass
class Part:
    """A compiled array placed in a row, its drawing at its own origin."""
    name: str
    drawing: Drawing
    x: float = 0.0
    y: float = 0.0

    @property
    def size(self) -> tuple[float, float]:
        x1, y1, x2, y2 = self.drawing.bbox()
        return x2 - x1, y2 - y1


@dataclass
class Stub:
    net: str
    x1: float                # met2 stub's extent across the channel
    x2: float
    edge: float              # where it leaves the array
    up: bool                 # into the channel above the array's edge
    layer: str = "met2"
    start: float | None = None   # an inner pin's edge, run out to `edge` on its layer


@dataclass
class Channel:
    bottom: float = 0.0
    from_below: list = field(default_factory=list)   # stubs going up into it
    from_above: list = field(default_factory=list)   # stubs going down into it
    tracks: dict = field(default_factory=dict)       # net -> track centre y

    @property
    def nets(self) -> set[str]:
        return {s.net for s in self.from_below + self.from_above}


def transposed(drawing: Drawing) -> Drawing:
    """The drawing mirrored about its diagonal: x and y exchanged."""
    d = Drawing(drawing.cell)
    d.shapes = [Shape(s.layer, s.y1, s.x1, s.y2, s.x2, s.net) for s in drawing.shapes]
    d.pins = [Pin(p.net, p.layer, p.y1, p.x1, p.y2, p.x2) for p in drawing.pins]
    d.centre = (drawing.centre[1], drawing.centre[0])
    return d


def _edge_stubs(part: Part) -> list[Stub]:
    """The part's met1, met2 and met5 pins on its top and bottom edges, as
    stubs in its placement.  A pin inside the part is passed over where its
    net has an edge pin too, since the part joins them, and run out to the
    nearer edge where it lies within REACH of it."""
    x1, y1, x2, y2 = part.drawing.bbox()
    dx, dy = part.x - x1, part.y - y1
    found, inside = [], []
    for pin in part.drawing.pins:
        if abs(pin.y2 - y2) < 1e-6:
            up, edge = True, pin.y2
        elif abs(pin.y1 - y1) < 1e-6:
            up, edge = False, pin.y1
        else:
            inside.append(pin)
            continue
        if pin.layer not in ("met1", "met2", "met5"):
            raise LayoutError(f"{part.name}: pin {pin.net} at the edge on {pin.layer}")
        found.append(Stub(pin.net, pin.x1 + dx, pin.x2 + dx, edge + dy, up, pin.layer))
    for pin in inside:
        if any(s.net == pin.net for s in found):
            continue
        up = y2 - pin.y2 < pin.y1 - y1
        gap = y2 - pin.y2 if up else pin.y1 - y1
        if gap > REACH or pin.layer not in ("met1", "met2", "met5"):
            raise LayoutError(f"{part.name}: pin {pin.net} on {pin.layer} lies {gap:.2f} um inside "
                              f"its nearer edge")
        # take a met5 bar's middle, a stub's width
        px1, px2 = pin.x1, pin.x2
        if pin.layer == "met5":
            middle = kit.snap((px1 + px2) / 2)
            px1, px2 = middle - M5_STUB / 2, middle + M5_STUB / 2
        found.append(Stub(pin.net, px1 + dx, px2 + dx, (y2 if up else y1) + dy, up, pin.layer,
                          (pin.y2 if up else pin.y1) + dy))
    return found


def _tracks(channel: Channel) -> None:
    """Tracks of the channel's nets: stubs from below end in the lower band,
    from above in the upper band, and nets from both sides meet between."""
    below = {s.net for s in channel.from_below}
    above = {s.net for s in channel.from_above}
    bands = [sorted(below - above), sorted(below & above), sorted(above - below)]
    y = channel.bottom + _margin(channel) + TRACK_W / 2
    for band in bands:
        for net in band:
            channel.tracks[net] = y
            y += TRACK_PITCH


def _margin(channel: Channel) -> float:
    """Room between a channel's edge and its outer track, more for a met5
    stub, whose via4 lies past its track."""
    if any(s.layer == "met5" for s in channel.from_below + channel.from_above):
        return CHANNEL_MARGIN + VIA4_OFFSET + M4_PAD
    return CHANNEL_MARGIN


def _height(channel: Channel) -> float:
    count = len(channel.nets)
    if count == 0:
        return 2 * CHANNEL_MARGIN
    return 2 * _margin(channel) + TRACK_W + (count - 1) * TRACK_PITCH


def _check_stubs(channel: Channel) -> None:
    """Refuse stubs of two nets that would touch in the channel: met1 and met2
    stubs at m2.2, met5 stubs with their via4 and met4 pad past the track at
    m5.2."""
    spans = []
    for stub in channel.from_below + channel.from_above:
        track = channel.tracks[stub.net]
        s = 1 if stub.up else -1
        if stub.layer == "met5":
            far = track + s * (VIA4_OFFSET + max(VIA4 / 2 + kit.rule("m5.3"), M4_PAD / 2))
            group, space = "met5", M5_SPACE
        else:
            far = track + s * STUB_W / 2
            group, space = "met2", STUB_SPACE
        low, high = sorted((stub.start if stub.start is not None else stub.edge, far))
        x1 = min(stub.x1, (stub.x1 + stub.x2) / 2 - STUB_W / 2)
        x2 = max(stub.x2, (stub.x1 + stub.x2) / 2 + STUB_W / 2)
        spans.append((stub.net, x1, x2, low, high, group, space))
    for i, (net, x1, x2, low, high, group, space) in enumerate(spans):
        for other, u1, u2, v1, v2, kind, _ in spans[i + 1:]:
            if other == net or kind != group:
                continue
            apart_x = x2 + space <= u1 or u2 + space <= x1
            apart_y = high + space <= v1 or v2 + space <= low
            if not (apart_x or apart_y):
                raise LayoutError(f"stubs of {net} and {other} meet near x = {x1:.2f} um; "
                                  f"move an array along its row")


def _check_runs(part: Part, stubs: list[Stub]) -> None:
    """Refuse an inner pin's run to the edge over the part's metal of another net."""
    x1, y1, _, _ = part.drawing.bbox()
    dx, dy = part.x - x1, part.y - y1
    for stub in stubs:
        if stub.start is None:
            continue
        low, high = sorted((stub.start, stub.edge))
        for shape in part.drawing.shapes:
            if shape.layer != stub.layer or not shape.net or shape.net == stub.net:
                continue
            apart_x = shape.x2 + dx <= stub.x1 or stub.x2 <= shape.x1 + dx
            apart_y = shape.y2 + dy <= low or high <= shape.y1 + dy
            if not (apart_x or apart_y):
                raise LayoutError(f"{part.name}: the run of pin {stub.net} to the edge crosses its "
                                  f"{shape.net} on {shape.layer}")


def assemble(cell: str, rows: list[list[Part]], ports: tuple[str, ...]) -> Drawing:
    """Place the rows bottom up, route every pin and label the ports."""
    if not rows or not all(rows):
        raise LayoutError(f"{cell}: no parts to assemble")

    # place each row's parts left to right
    for row in rows:
        x = 0.0
        for part in row:
            part.x = x
            x += part.size[0] + PART_GAP

    # collect the stubs, then size the channels bottom up
    channels = [Channel() for _ in range(len(rows) + 1)]
    heights = [max(p.size[1] for p in row) for row in rows]
    stubs_of_row = []
    for index, row in enumerate(rows):
        found = []
        for part in row:
            part.y = 0.0
            found += [(part, s) for s in _edge_stubs(part)]
        stubs_of_row.append(found)
        for _, stub in found:
            (channels[index + 1].from_below if stub.up else channels[index].from_above).append(stub)
    spined = {net for net in {n for c in channels for n in c.nets}
              if sum(net in c.nets for c in channels) > 1}
    y = 0.0
    for index, channel in enumerate(channels):
        channel.bottom = y
        _tracks(channel)
        y += _height(channel)
        if index < len(rows):
            for part in rows[index]:
                part.y = y
            y += heights[index]

    # move the stubs with their rows
    for channel in channels:
        channel.from_below.clear()
        channel.from_above.clear()
    for index, row in enumerate(rows):
        for part in row:
            for stub in _edge_stubs(part):
                (channels[index + 1].from_below if stub.up else channels[index].from_above).append(stub)
    for channel in channels:
        _check_stubs(channel)
    for row in rows:
        for part in row:
            _check_runs(part, _edge_stubs(part))

    d = Drawing(cell)

    # copy every part's shapes and pins as plain metal
    for row in rows:
        for part in row:
            x1, y1, _, _ = part.drawing.bbox()
            dx, dy = part.x - x1, part.y - y1
            for s in part.drawing.shapes:
                d.box(s.layer, s.x1 + dx, s.y1 + dy, s.x2 + dx, s.y2 + dy, s.net)
            for p in part.drawing.pins:
                d.box(p.layer, p.x1 + dx, p.y1 + dy, p.x2 + dx, p.y2 + dy, p.net)

    # draw the stubs, tracks and via2 in each channel
    right = max(p.x + p.size[0] for row in rows for p in row)
    spines = {net: right + PART_GAP + SPINE_W / 2 + i * SPINE_PITCH for i, net in enumerate(sorted(spined))}
    left = -PORT_REACH - PART_GAP
    for channel in channels:
        reach: dict[str, list[float]] = {}
        for stub in channel.from_below + channel.from_above:
            track = channel.tracks[stub.net]
            centre = (stub.x1 + stub.x2) / 2
            half = max(STUB_W, stub.x2 - stub.x1) / 2
            end = track + STUB_W / 2 if stub.up else track - STUB_W / 2
            start = stub.edge
            s = 1 if stub.up else -1
            if stub.start is not None:
                # run an inner pin out to the edge on its own layer
                d.box(stub.layer, stub.x1, stub.start, stub.x2, stub.edge, stub.net)
            if stub.layer == "met5":
                # come down through via4 beside the track, then via3 onto it
                v4 = track + s * VIA4_OFFSET
                d.box("met5", stub.x1, stub.edge, stub.x2, v4 + s * (VIA4 / 2 + kit.rule("m5.3")), stub.net)
                d.cut("via4", centre, v4, VIA4, stub.net)
                d.box("met4", centre - M4_PAD / 2, min(v4, track) - M4_PAD / 2,
                      centre + M4_PAD / 2, max(v4, track) + M4_PAD / 2, stub.net)
                d.cut("via3", centre, track, VIA3, stub.net)
                reach.setdefault(stub.net, []).append(centre)
                continue
            if stub.layer == "met1":
                # jog out on met1, then up through via1 to the met2 stub
                d.box("met1", centre - half, stub.edge, centre + half, stub.edge + s * JOG, stub.net)
                d.cut("via1", centre, stub.edge + s * (JOG - 0.2), VIA1, stub.net)
                start = stub.edge + s * (JOG - 0.4)
            d.box("met2", centre - half, start, centre + half, end, stub.net)
            d.cut("via2", centre, track, VIA2, stub.net)
            reach.setdefault(stub.net, []).append(centre)
        for net, xs in reach.items():
            track = channel.tracks[net]
            x1, x2 = min(xs) - STUB_W / 2, max(xs) + STUB_W / 2
            if net in spines:
                x2 = spines[net] + SPINE_W / 2
            if net in ports:
                x1 = left
            d.box("met3", x1, track - TRACK_W / 2, x2, track + TRACK_W / 2, net)
            if net in spines:
                d.cut("via3", spines[net], track, VIA3, net)

    # join each spined net's tracks on met4
    for net, x in spines.items():
        ys = [c.tracks[net] for c in channels if net in c.tracks]
        d.box("met4", x - SPINE_W / 2, min(ys) - TRACK_W / 2, x + SPINE_W / 2, max(ys) + TRACK_W / 2, net)

    # pin each port at the left end of its lowest track
    for net in ports:
        found = [c.tracks[net] for c in channels if net in c.tracks]
        if not found:
            raise LayoutError(f"{cell}: port {net} reaches no array")
        y = found[0]
        d.pin(net, "met3", left, y - TRACK_W / 2, left + PORT_REACH, y + TRACK_W / 2)
    d.shift_to_origin()
    return d


def write(cell: str, drawing: Drawing, text: str, out: Path, generator: str) -> tuple[Path, Path, Path]:
    """Write an assembled cell's drawn netlist, GDS and LEF under out."""
    paths = (out / "spice" / f"{cell}.spice", out / "gds" / f"{cell}.gds", out / "lef" / f"{cell}.lef")
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
    paths[0].write_text(text)
    layout.write_gds(drawing, paths[1])
    paths[2].write_text(views.lef_text(drawing, generator))
    return paths
