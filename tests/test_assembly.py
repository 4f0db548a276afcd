"""Cell assembler."""

from __future__ import annotations

import collections
import re
from pathlib import Path

import pytest

from fumarole import assembly, cmfb_cell, cmfb_layout, kit, layout, ota_cell, ota_layout
from fumarole.layout import Drawing, LayoutError

ROOT = Path(__file__).resolve().parent.parent
WIRING = ("li", "met1", "met2", "met3", "met4", "met5", "mcon", "via1", "via2", "via3", "via4")
CAPS = (("cap_left", "left_top", "left_bottom"), ("cap_right", "right_top", "right_bottom"))
SIDE = 5.0


# ---- parts ---------------------------------------------------------------------

def block(cell: str, width: float, height: float, pins=()) -> Drawing:
    """A part built in the test: its outline on the boundary layer and each pin
    (net, layer, x1, y1, x2, y2) over metal of its own."""
    d = Drawing(cell)
    d.box("boundary", 0.0, 0.0, width, height)
    for net, pin_layer, x1, y1, x2, y2 in pins:
        d.box(pin_layer, x1, y1, x2, y2, net)
        d.pin(net, pin_layer, x1, y1, x2, y2)
    return d


def capacitors() -> list[assembly.Part]:
    """Two single MiM capacitors, their rings both on vssa."""
    return [assembly.Part(cell, layout.draw_mim_capacitor(cell, SIDE, top, bottom, "vssa"))
            for cell, top, bottom in CAPS]


# ---- reading the assembled drawing ---------------------------------------------

def centre(shape) -> tuple[float, float]:
    return (shape.x1 + shape.x2) / 2, (shape.y1 + shape.y2) / 2


def holds(shape, x: float, y: float) -> bool:
    return shape.x1 - 1e-6 <= x <= shape.x2 + 1e-6 and shape.y1 - 1e-6 <= y <= shape.y2 + 1e-6


def tracks(d: Drawing, net: str | None = None) -> list:
    """The channels' met3 tracks: met3 exactly a track wide, across."""
    return [s for s in d.shapes if s.layer == "met3" and abs(s.y2 - s.y1 - assembly.TRACK_W) < 1e-6
            and (net is None or s.net == net)]


def cuts_on(d: Drawing, cut: str, shape) -> list:
    """The cuts of one layer whose centre lies in the shape."""
    return [s for s in d.shapes if s.layer == cut and holds(shape, *centre(s))]


def outlines(d: Drawing) -> list:
    """The hand-built parts' outlines, as placed."""
    return [s for s in d.shapes if s.layer == "boundary"]


def shorts(d: Drawing) -> list:
    """Pairs of shapes of two nets that overlap or abut on one layer."""
    found = []
    by_layer = collections.defaultdict(list)
    for s in d.shapes:
        if s.net and s.layer in WIRING:
            by_layer[s.layer].append(s)
    for shapes in by_layer.values():
        shapes.sort(key=lambda s: s.x1)
        for i, s in enumerate(shapes):
            for t in shapes[i + 1:]:
                if t.x1 > s.x2 + 1e-6:
                    break
                if t.net != s.net and t.y1 <= s.y2 + 1e-6 and s.y1 <= t.y2 + 1e-6:
                    found.append((s.layer, s.net, t.net, round(t.x1, 3), round(max(s.y1, t.y1), 3)))
    return found


def edge_pins(parts) -> collections.Counter:
    """Pins of each net over all parts."""
    return collections.Counter(p.net for part in parts for p in part.drawing.pins)


# ---- two MiM capacitors ---------------------------------------------------------

def test_one_row_pins_every_port_at_the_left_and_lands_each_net_on_one_track():
    parts = capacitors()
    ports = ("left_top", "left_bottom", "right_top", "vssa")
    print(f"assembling two {SIDE:g} um MiM capacitors in one row, ports {', '.join(ports)}")
    d = assembly.assemble("pair_row", [parts], ports)
    left = d.bbox()[0]

    # check one met3 pin a port, at the left edge
    print("checking one met3 pin at the left edge for each port, none for right_bottom")
    assert sorted(p.net for p in d.pins) == sorted(ports)
    for pin in d.pins:
        assert pin.layer == "met3", pin
        assert abs(pin.x1 - left) < 1e-6, pin
        track = tracks(d, pin.net)
        assert len(track) == 1 and holds(track[0], pin.x1, (pin.y1 + pin.y2) / 2), pin

    # count each net's tracks and their via2
    expected = edge_pins(parts)
    print(f"checking one track per net, a via2 on it for each pin: {dict(expected)}")
    for net, count in expected.items():
        track = tracks(d, net)
        assert len(track) == 1, f"{net}: {len(track)} tracks"
        vias = cuts_on(d, "via2", track[0])
        assert len(vias) == count, f"{net}: {len(vias)} via2 on its track, {count} pins"
        assert {v.net for v in vias} == {net}
    assert len(tracks(d)) == len(expected)

    print("checking that no two nets' metal touch")
    assert shorts(d) == []


def test_two_rows_join_only_the_net_in_both_channels_on_a_spine():
    parts = capacitors()
    nets = ("left_top", "left_bottom", "right_top", "right_bottom", "vssa")
    print("assembling the two MiM capacitors one above the other")
    d = assembly.assemble("pair_stack", [[parts[0]], [parts[1]]], nets)

    # find the met4 right of the rings
    right = max(s.x2 for s in d.shapes if s.layer == "tap")
    spines = [s for s in d.shapes if s.layer == "met4" and s.x1 > right]
    print(f"checking met4 right of the rings: {[(s.net, round(s.x1, 3)) for s in spines]}")
    assert [s.net for s in spines] == ["vssa"]
    spine = spines[0]
    assert abs(spine.x2 - spine.x1 - assembly.SPINE_W) < 1e-6

    # check the spine over vssa's tracks
    vssa = tracks(d, "vssa")
    print(f"checking the spine over vssa's {len(vssa)} tracks, a via3 on each")
    assert len(vssa) == 2
    for track in vssa:
        assert spine.y1 <= track.y1 + 1e-6 and track.y2 <= spine.y2 + 1e-6
        vias = [v for v in cuts_on(d, "via3", track) if holds(spine, *centre(v))]
        assert len(vias) == 1 and vias[0].net == "vssa"

    # check every other net's one track
    print("checking one track and no via3 past the rings for every other net")
    for net in nets[:-1]:
        assert len(tracks(d, net)) == 1, net
    assert {v.net for v in d.shapes if v.layer == "via3" and v.x1 > right} == {"vssa"}

    # check vssa's pin at its lower track
    pin = next(p for p in d.pins if p.net == "vssa")
    assert abs((pin.y1 + pin.y2) / 2 - min(centre(t)[1] for t in vssa)) < 1e-6
    assert shorts(d) == []


# ---- pins inside a part ------------------------------------------------------------

@pytest.mark.parametrize("depth", [assembly.REACH + kit.GRID, 3 * assembly.REACH])
def test_pin_beyond_reach_of_both_edges_is_refused(depth):
    height = 2 * depth + 2.0
    part = block("deep_part", 10.0, height, [("deep", "met2", 4.0, depth, 4.4, height - depth)])
    print(f"assembling a part whose pin lies {depth:.3f} um from both edges")
    with pytest.raises(LayoutError) as refused:
        assembly.assemble("deep", [[assembly.Part("deep_part", part)]], ())
    print(f"refused: {refused.value}")
    assert "pin deep" in str(refused.value)
    assert "deep_part" in str(refused.value)


@pytest.mark.parametrize("top_gap, bottom_gap, up", [
    (assembly.REACH, assembly.REACH + 2.0, True),
    (assembly.REACH + 2.0, assembly.REACH, False),
    (1.0, 2.0, True),
    (2.0, 1.0, False),
])
def test_inner_pin_runs_out_to_its_nearer_edge(top_gap, bottom_gap, up):
    height = top_gap + bottom_gap + 1.0
    part = block("inner_part", 10.0, height, [("inner", "met2", 4.0, bottom_gap, 4.4, height - top_gap)])
    side = "top" if up else "bottom"
    print(f"pin {top_gap:g} um under the top, {bottom_gap:g} um over the bottom: expecting the {side}")
    d = assembly.assemble("inner", [[assembly.Part("inner_part", part)]], ("inner",))

    # find the track beside the nearer edge
    outline = outlines(d)[0]
    track = tracks(d, "inner")
    assert len(track) == 1
    assert (track[0].y1 >= outline.y2) if up else (track[0].y2 <= outline.y1)

    # find the met2 run to that edge
    edge = outline.y2 if up else outline.y1
    runs = [s for s in d.shapes if s.layer == "met2" and s.net == "inner" and holds(s, outline.x1 + 4.2, edge)
            and s.y2 - s.y1 >= (top_gap if up else bottom_gap) - 1e-6]
    assert runs, f"no met2 from the pin to the {side} edge"
    assert shorts(d) == []


def test_inner_pin_of_a_net_with_an_edge_pin_is_passed_over():
    part = block("joined_part", 10.0, 30.0, [("joined", "met2", 4.0, 12.0, 4.4, 18.0),
                                            ("joined", "met2", 6.0, 29.6, 6.4, 30.0)])
    print("assembling a part whose deep pin's net leaves at its top edge too")
    d = assembly.assemble("joined", [[assembly.Part("joined_part", part)]], ("joined",))
    track = tracks(d, "joined")
    assert len(track) == 1 and len(cuts_on(d, "via2", track[0])) == 1


def test_inner_pin_run_across_another_net_in_the_part_is_refused():
    part = block("crossed_part", 10.0, 10.0, [("inner", "met2", 4.0, 6.0, 4.4, 7.0)])
    part.box("met2", 1.0, 8.0, 9.0, 8.5, "other")
    print("assembling a part whose inner pin's run to the top crosses a met2 bar of another net")
    try:
        d = assembly.assemble("crossed", [[assembly.Part("crossed_part", part)]], ("inner",))
    except LayoutError as refused:
        print(f"refused: {refused}")
        return
    found = shorts(d)
    print(f"drawn; metal of two nets touching: {found}")
    assert found == []


@pytest.mark.parametrize("pin_layer, y1, y2, phrase", [
    ("met3", 9.6, 10.0, "at the edge on met3"),
    ("met4", 7.0, 7.5, "on met4 lies"),
])
def test_pin_on_a_layer_the_channel_does_not_take_is_refused(pin_layer, y1, y2, phrase):
    part = block("odd_part", 10.0, 10.0, [("odd", pin_layer, 4.0, y1, 4.4, y2)])
    print(f"assembling a part with a {pin_layer} pin at y {y1:g} to {y2:g} um")
    with pytest.raises(LayoutError, match=phrase) as refused:
        assembly.assemble("odd", [[assembly.Part("odd_part", part)]], ("odd",))
    print(f"refused: {refused.value}")
    assert "pin odd" in str(refused.value)


# ---- stubs of two nets ---------------------------------------------------------------

def facing_parts(left_net: str, right_net: str) -> list[assembly.Part]:
    """Two parts whose top-edge pins face each other across the gap between them."""
    left = block("left_part", 5.0, 5.0, [(left_net, "met2", 4.6, 4.6, 5.0, 5.0)])
    right = block("right_part", 5.0, 5.0, [(right_net, "met2", 0.0, 4.6, 0.4, 5.0)])
    return [assembly.Part("left_part", left), assembly.Part("right_part", right)]


@pytest.mark.parametrize("left_net, right_net", [("a", "b"), ("b", "a")])
def test_stubs_of_two_nets_closer_than_their_spacing_are_refused(monkeypatch, left_net, right_net):
    gap = assembly.STUB_SPACE - kit.GRID
    monkeypatch.setattr(assembly, "PART_GAP", gap)
    print(f"placing {left_net} and {right_net} stubs {gap:.3f} um apart")
    with pytest.raises(LayoutError, match="stubs of [ab] and [ab] meet") as refused:
        assembly.assemble("facing", [facing_parts(left_net, right_net)], ("a", "b"))
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("gap", [assembly.STUB_SPACE, assembly.PART_GAP])
@pytest.mark.parametrize("left_net, right_net", [("a", "b"), ("b", "a")])
def test_stubs_of_two_nets_at_their_spacing_pass(monkeypatch, left_net, right_net, gap):
    monkeypatch.setattr(assembly, "PART_GAP", gap)
    print(f"placing {left_net} and {right_net} stubs {gap:.3f} um apart")
    d = assembly.assemble("facing", [facing_parts(left_net, right_net)], ("a", "b"))
    assert len(tracks(d)) == 2
    assert shorts(d) == []


def met5_parts(lower_net: str, upper_net: str) -> list[list[assembly.Part]]:
    """Two rows whose met5 pins meet in the channel between them, in line."""
    lower = block("lower_part", 10.0, 10.0, [(lower_net, "met5", 4.0, 8.4, 5.6, 10.0)])
    upper = block("upper_part", 10.0, 10.0, [(upper_net, "met5", 4.0, 0.0, 5.6, 1.6)])
    return [[assembly.Part("lower_part", lower)], [assembly.Part("upper_part", upper)]]


@pytest.mark.parametrize("lower_net, upper_net", [("x", "y"), ("y", "x")])
def test_met5_stubs_of_two_nets_from_both_sides_of_a_channel_do_not_touch(lower_net, upper_net):
    print(f"meeting a met5 pin of {lower_net} from below and of {upper_net} from above")
    try:
        d = assembly.assemble("met5_meet", met5_parts(lower_net, upper_net), ("x", "y"))
    except LayoutError as refused:
        print(f"refused: {refused}")
        return
    found = shorts(d)
    print(f"drawn; metal of two nets touching: {found}")
    assert found == []


def met5_neighbours() -> list[assembly.Part]:
    """Two parts whose met5 pins stand at their facing corners, on the top edge."""
    left = block("left_part", 5.0, 5.0, [("a", "met5", 3.4, 3.4, 5.0, 5.0)])
    right = block("right_part", 5.0, 5.0, [("b", "met5", 0.0, 3.4, 1.6, 5.0)])
    return [assembly.Part("left_part", left), assembly.Part("right_part", right)]


def test_met5_stubs_at_their_spacing_pass(monkeypatch):
    gap = kit.rule("m5.2")
    monkeypatch.setattr(assembly, "PART_GAP", gap)
    print(f"placing two nets' met5 stubs {gap:.3f} um apart (m5.2)")
    d = assembly.assemble("met5_row", [met5_neighbours()], ("a", "b"))
    assert shorts(d) == []


def test_met5_stubs_closer_than_their_spacing_are_refused(monkeypatch):
    gap = kit.rule("m5.2") - kit.GRID
    monkeypatch.setattr(assembly, "PART_GAP", gap)
    print(f"placing two nets' met5 stubs {gap:.3f} um apart, under m5.2")
    with pytest.raises(LayoutError, match="stubs of [ab] and [ab] meet"):
        assembly.assemble("met5_row", [met5_neighbours()], ("a", "b"))


# ---- transposition ---------------------------------------------------------------------

def test_transposed_twice_is_the_drawing_and_turns_a_left_pin_to_the_bottom():
    d = block("side_part", 6.0, 10.0, [("side", "met2", 0.0, 3.0, 0.4, 3.4)])
    d.centre = (3.0, 5.0)
    print("transposing a part with a pin on its left edge, twice")
    assert assembly.transposed(assembly.transposed(d)) == d

    # find the pin on the bottom edge
    turned = assembly.transposed(d)
    x1, y1, x2, y2 = turned.bbox()
    print(f"turned outline {x2 - x1:g} by {y2 - y1:g} um, pin {turned.pins[0]}")
    assert (x2 - x1, y2 - y1) == (10.0, 6.0)
    assert turned.centre == (5.0, 3.0)
    assert abs(turned.pins[0].y1 - y1) < 1e-6 and turned.pins[0].x1 > x1

    # check its track below the part
    placed = assembly.assemble("turned", [[assembly.Part("side_part", turned)]], ("side",))
    track = tracks(placed, "side")
    assert len(track) == 1 and track[0].y2 <= outlines(placed)[0].y1


# ---- missing input ---------------------------------------------------------------------

def one_part() -> assembly.Part:
    return assembly.Part("only", block("only", 5.0, 5.0, [("n", "met2", 1.0, 4.6, 1.4, 5.0)]))


@pytest.mark.parametrize("rows", [lambda: [], lambda: [[]], lambda: [[one_part()], []]],
                         ids=["no rows", "empty row", "second row empty"])
def test_no_parts_is_refused(rows):
    rows = rows()
    print(f"assembling {len(rows)} rows of {[len(row) for row in rows]} parts")
    with pytest.raises(LayoutError, match="no parts to assemble"):
        assembly.assemble("empty", rows, ())


def test_port_that_no_part_reaches_is_refused():
    print("assembling the MiM capacitors with a port named nowhere")
    with pytest.raises(LayoutError, match="port nowhere reaches no array") as refused:
        assembly.assemble("stray", [capacitors()], ("vssa", "nowhere"))
    print(f"refused: {refused.value}")


# ---- met1 and met5 pins -------------------------------------------------------------------

def test_met1_pin_takes_via1_up_to_a_met2_stub():
    part = block("met1_part", 10.0, 10.0, [("low", "met1", 4.0, 0.0, 4.4, 0.4)])
    print("assembling a part with a met1 pin on its bottom edge")
    d = assembly.assemble("met1", [[assembly.Part("met1_part", part)]], ("low",))
    outline = outlines(d)[0]
    track = tracks(d, "low")[0]

    # find the met1 jog and its via1
    via1 = [s for s in d.shapes if s.layer == "via1" and s.net == "low"]
    print(f"via1 {via1}")
    assert len(via1) == 1 and via1[0].y2 < outline.y1
    jog = [s for s in d.shapes if s.layer == "met1" and s.net == "low" and s.y2 <= outline.y1 + 1e-6]
    assert any(holds(s, *centre(via1[0])) for s in jog)

    # follow the met2 stub to the track
    stubs = [s for s in d.shapes if s.layer == "met2" and s.net == "low" and holds(s, *centre(via1[0]))]
    assert len(stubs) == 1 and stubs[0].y1 <= track.y1 + 1e-6
    assert len(cuts_on(d, "via2", track)) == 1
    assert shorts(d) == []


@pytest.mark.parametrize("inside", [0.0, 3.0])
def test_met5_pin_comes_down_through_via4_and_via3(inside):
    top = 20.0 - inside
    part = block("met5_part", 10.0, 20.0, [("high", "met5", 2.0, top - 1.6, 8.0, top)])
    print(f"assembling a part with a met5 pin {inside:g} um under its top edge")
    d = assembly.assemble("met5", [[assembly.Part("met5_part", part)]], ("high",))
    outline = outlines(d)[0]
    track = tracks(d, "high")[0]

    # find via4 beside the track and via3 on it
    via4 = [s for s in d.shapes if s.layer == "via4" and s.net == "high"]
    via3 = cuts_on(d, "via3", track)
    heights = [round(centre(v)[1], 3) for v in via4 + via3]
    print(f"via4 and via3 at y {heights} um, track at {centre(track)[1]:.3f} um")
    assert len(via4) == 1 and len(via3) == 1 and via3[0].net == "high"
    assert via4[0].y1 > outline.y2 and not holds(track, *centre(via4[0]))
    pad = [s for s in d.shapes if s.layer == "met4" and s.net == "high"
           and holds(s, *centre(via4[0])) and holds(s, *centre(via3[0]))]
    assert len(pad) == 1
    assert any(s.layer == "met5" and holds(s, *centre(via4[0])) for s in d.shapes)

    # find the met5 run to the edge
    if inside:
        assert any(s.layer == "met5" and s.y1 <= outline.y1 + top + 1e-6 and s.y2 >= outline.y2 - 1e-6
                   for s in d.shapes)
    assert not [s for s in d.shapes if s.layer == "via2" and s.net == "high"]
    assert shorts(d) == []


# ---- the OTA and the CMFB -----------------------------------------------------------------

def placed_members(text: str, cell: str) -> collections.Counter:
    """Drawn width of each member in the subcircuits the top cell places."""
    bodies: dict[str, list[str]] = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt "):
            name = words[1]
            bodies[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("x"):
            bodies[name].append(words)

    # take each top-level instance's subcircuit, the last word without a value,
    # and count each member's width as its w times its m
    found = collections.Counter()
    for words in bodies[cell]:
        subcircuit = [w for w in words if "=" not in w][-1]
        for member in bodies.get(subcircuit, []):
            values = dict(w.split("=", 1) for w in member if "=" in w)
            if "m" in values and not member[0].startswith("xdummy"):
                found[member[0][1:]] += round(float(values["w"]) * int(values["m"]), 6)
    return found


@pytest.mark.parametrize("cell, sizing_module, layout_module, ports", [
    ("ota", ota_cell, ota_layout, ota_cell.PORTS),
    ("cmfb", cmfb_cell, cmfb_layout, cmfb_cell.PORTS),
], ids=["ota", "cmfb"])
def test_assembled_cell_pins_every_port_and_names_every_transistor(cell, sizing_module, layout_module, ports):
    sizes = sizing_module.from_json(ROOT / "designs" / f"{cell}.json")
    print(f"building {cell} from designs/{cell}.json")
    d, text = layout_module.build(sizes)

    # check every port's pin at the left edge
    left = d.bbox()[0]
    pinned = {p.net for p in d.pins if p.layer == "met3" and abs(p.x1 - left) < 1e-6}
    print(f"checking {len(ports)} ports pinned at the left edge")
    assert set(ports) <= pinned, f"unpinned: {sorted(set(ports) - pinned)}"

    # sum each transistor's width among the members
    members = placed_members(text, sizes.cell)
    print(f"checking {len(sizes.transistors)} transistors among the arrays' members")
    for t in sizes.transistors:
        width = round(t.w * t.fingers, 6)
        assert members[t.name] == width, f"{t.name}: {members[t.name]} um drawn, {width} um sized"

    print("checking that no two nets' metal touch")
    assert shorts(d) == []
