"""res_xhigh_po chain compiler."""

from __future__ import annotations

import collections
import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from fumarole import arrays, cli, kit, models, resistors, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/res_arrays.py"
LIST = list(cli.load_design(ROOT, CASES).ARRAYS)

# Relative agreement of the chain's value with ngspice.  The model's voltage
# and substrate terms move a segment by about 1e-5 at 10 mV; the head terms
# are 1.1 % of res_nulling and 0.13 % of res_vicm, so a missing head fails,
# and their temperature term moves res_nulling by 8e-4 at 85 C.
VALUE_TOLERANCE = 1e-4
DRIVE_V = 0.01
LENGTH_TOLERANCE = 0.0005          # um, a tenth of the grid

Rect = collections.namedtuple("Rect", "x1 y1 x2 y2")


def chain_of(cell: str) -> resistors.ResistorChain:
    return cli.load_design(ROOT, CASES).ARRAYS[cell]()


def nulling(**changes) -> resistors.ResistorChain:
    return dataclasses.replace(chain_of("res_nulling"), **changes)


# ---- readers of the written views ------------------------------------------

def read_spice(text: str, cell: str):
    """(ports, [(name, bottom, top, body, l)]) of the one subcircuit in text."""
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert ports is None, "more than one .subckt"
            assert words[1] == cell, f"subcircuit {words[1]}, expected {cell}"
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            plain = [w for w in words if "=" not in w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            assert len(plain) == 5 and plain[4] == kit.XHIGH_PO, f"unexpected device line {line!r}"
            assert set(params) == {"l"}, f"device line {line!r} needs l= alone"
            devices.append((plain[0], plain[1], plain[2], plain[3], float(params["l"])))
    assert ports, "no .subckt line"
    assert devices, "no devices"
    return ports, devices


def boxes(gds, layer) -> list[Rect]:
    index = gds.layout.find_layer(*kit.LAYERS[layer])
    assert index is not None, f"layer {layer} missing from the GDS"
    dbu = gds.layout.dbu
    found = []
    for polygon in db.Region(gds.top.shapes(index)).each():
        assert polygon.is_box(), f"{layer} shape {polygon} is not a rectangle"
        b = polygon.bbox()
        found.append(Rect(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return found


def pin_texts(gds) -> dict[str, list[tuple[str, float, float]]]:
    texts = collections.defaultdict(list)
    dbu = gds.layout.dbu
    for metal, key in kit.PIN_LAYERS.items():
        index = gds.layout.find_layer(*key)
        if index is None:
            continue
        for shape in gds.top.shapes(index).each():
            if shape.is_text():
                texts[shape.text.string].append((metal, shape.text.x * dbu, shape.text.y * dbu))
    return texts


def lef_size_and_pins(text: str) -> tuple[tuple[float, float], set[str]]:
    size = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    assert len(size) == 1, "the LEF needs one SIZE line"
    return (float(size[0][0]), float(size[0][1])), set(re.findall(r"^\s*PIN\s+(\S+)", text, re.M))


# ---- the views, built once -------------------------------------------------

Gds = collections.namedtuple("Gds", "layout top")


@dataclasses.dataclass
class Built:
    cell: str
    chain: resistors.ResistorChain
    gds: Gds
    spice_text: str
    lef_text: str


@pytest.fixture(scope="session", params=LIST)
def listed(request, tmp_path_factory) -> Built:
    cell = request.param
    out = tmp_path_factory.mktemp(f"{cell}_views")
    print(f"building {cell} from {CASES}")
    cli.build_array(ROOT, out, CASES, cell)
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{cell}.gds"))
    tops = layout.top_cells()
    assert [c.name for c in tops] == [cell]
    return Built(cell, chain_of(cell), Gds(layout, tops[0]), (out / "spice" / f"{cell}.spice").read_text(),
                 (out / "lef" / f"{cell}.lef").read_text())


# ---- 1. value against ngspice ------------------------------------------------

# the sign-off's corners, one at each resistor corner
CORNERS = simulate.corners(ROOT / "signoff/res_arrays.toml")


def measured_values(tmp_path, corner: simulate.Corner) -> dict[str, float]:
    """Each listed chain's a-to-b resistance in ngspice, from its written SPICE view."""
    body = []
    for cell in LIST:
        chain = chain_of(cell)
        body.append(resistors.spice(chain, "tests/test_resistors.py"))
        nodes = {chain.a: f"{cell}_a", chain.b: "0", chain.body: "0"}
        body.append(f"x{cell} {' '.join(nodes[p] for p in resistors.ports(chain))} {cell}")
        body.append(f"v{cell} drive {cell}_a 0")
    body += [f"vdrive drive 0 dc {DRIVE_V}", ".control", "op"]
    for cell in LIST:
        body += [f"let {cell} = {DRIVE_V} / i(v{cell})", f'echo "{cell} = $&{cell}"']
    body += [".endc", ".end"]
    deck = f"* listed chains at {corner.name}\n" + simulate.header(corner) + "\n".join(body) + "\n"
    return simulate.figures(simulate.run(deck, tmp_path / corner.name, "chains"), LIST)


def test_corners_cover_the_three_resistor_corners():
    assert sorted(simulate.RES_CAP[c.res] for c in CORNERS) == ["high", "low", "nom"]


@pytest.mark.parametrize("corner", CORNERS, ids=[c.name for c in CORNERS])
def test_chain_value_against_ngspice(tmp_path, corner):
    res = simulate.RES_CAP[corner.res]
    found = measured_values(tmp_path, corner)
    for cell in LIST:
        chain = chain_of(cell)
        value = resistors.chain_value(chain, res, corner.temp)
        model = resistors.segment_model(res)
        print(f"{cell} at {corner.name} (res {res}, {corner.temp:g} C): {value / 1e3:.4f} kohm "
              f"from the model's terms, {found[cell] / 1e3:.4f} kohm in ngspice")
        assert value == pytest.approx(found[cell], rel=VALUE_TOLERANCE)

        # hold that a missing head or a factor of 2 lies outside the tolerance
        headless = chain.segments * model.body(chain.segment_l)
        assert headless != pytest.approx(found[cell], rel=VALUE_TOLERANCE)
        assert 2 * value != pytest.approx(found[cell], rel=VALUE_TOLERANCE)


def test_heads_alone_follow_the_temperature():
    # tc1 -4.3e-4 and tc2 -1.3e-5 of the reshead card, from its tnom of 25 C
    model = resistors.segment_model("nom")
    at_tnom = model.heads(temp=25.0)
    assert model.heads(temp=85.0) == pytest.approx(at_tnom * (1 - 4.3e-4 * 60 - 1.3e-5 * 3600), rel=1e-12)
    assert model.body(2.79) == pytest.approx(model.resistance(2.79, temp=85.0) - model.heads(temp=85.0))
    assert model.resistance(2.79, temp=-40.0) < model.resistance(2.79, temp=25.0)
    assert model.resistance(2.79, temp=85.0) < model.resistance(2.79, temp=25.0)


def test_segment_value_by_hand():
    # 2000 ohm/sq over (2.79 - 0.0592) um by (0.35 - 0.056 - 0.0672 (0.69 - 0.35)) um,
    # and two heads of 188.2 / (0.271152 + 1.41) ohm at their tnom of 25 C
    # (models_resistors.spice)
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    by_hand = 2000 * (2.79 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    print(f"res_xhigh_po_0p35 of 2.79 um: {by_hand:.2f} ohm from the model card's terms")
    assert resistors.segment_value(2.79, "nom", temp=25.0) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand == pytest.approx(20366.1, abs=0.1)


def test_corners_move_sheet_and_heads():
    low, nom, high = (resistors.segment_model(c) for c in ("low", "nom", "high"))
    assert (low.rs, nom.rs, high.rs) == (1700.0, 2000.0, 2300.0)
    assert (low.head_factor, nom.head_factor, high.head_factor) == (0.875, 1.0, 1.125)
    assert low.resistance(5) < nom.resistance(5) < high.resistance(5)


def test_chain_value_is_its_segments_in_series():
    chain = chain_of("res_vicm")
    assert resistors.chain_value(chain) == pytest.approx(10 * resistors.segment_value(22.6), rel=1e-12)


def test_unknown_resistor_corner_fails():
    with pytest.raises(resistors.ModelError, match="resistor corner"):
        resistors.segment_model("typical")


@pytest.fixture(scope="module")
def nominal_text() -> str:
    return models.section_text(kit.model_library(), "tt")


@pytest.mark.parametrize("old, new", [
    ("rhead0 = {188.2/(", "rhead0 = {188.2*("),
    (".param  leff = {l-0.0592}", ".param  leff = {l}"),
    ("rend2 t2 r1 reshead r = {rhead}", "rend2 t2 r1 reshead r = {2*rhead}"),
    ("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"),
    (".model reshead r tc1 = -4.3e-4", ".model reshead r tc1 = {-4.3e-4}"),
    (".param sw_poly_head_res", ".param sw_other_head_res"),
    (".subckt  sky130_fd_pr__res_xhigh_po r0", ".subckt  sky130_fd_pr__res_other r0"),
])
def test_model_in_another_form_fails(nominal_text, old, new):
    assert old in nominal_text, f"{old!r} is not in the kit's text"
    with pytest.raises(resistors.ModelError):
        resistors.model_of_text(nominal_text.replace(old, new), "nom", "edited text")


def test_model_of_the_unedited_text_reads(nominal_text):
    assert resistors.model_of_text(nominal_text, "nom", "text") == resistors.segment_model("nom")


# ---- 2. SPICE, GDS and LEF agree ---------------------------------------------

def test_spice_holds_every_segment_and_leaves_out_the_shorted_dummies(listed):
    chain = listed.chain
    ports, devices = read_spice(listed.spice_text, listed.cell)
    print(f"{listed.cell}: {len(devices)} device lines, {2 * chain.dummies} dummies drawn")
    assert ports == resistors.ports(chain)
    assert len(devices) == chain.segments
    assert all(abs(l - chain.segment_l) < 1e-9 for *_, l in devices)
    assert all(body == chain.body for _, _, _, body, _ in devices)
    assert kit.XHIGH_PO.endswith("_0p35") and chain.w == 0.35
    assert not [d for d in devices if d[0].startswith("xdummy")]
    drawn = [s for s in resistors.chain_segments(chain) if s.dummy]
    assert len(drawn) == 2 * chain.dummies
    assert all(s.bottom == s.top == chain.body for s in drawn)


def test_spice_chain_runs_from_a_to_b(listed):
    """Every joint links two segments; a and b end the chain once each."""
    _, devices = read_spice(listed.spice_text, listed.cell)
    ends = collections.Counter()
    for name, bottom, top, _, _ in devices:
        if name.startswith("xsegment"):
            ends.update((bottom, top))
    chain = listed.chain
    assert ends[chain.a] == 1 and ends[chain.b] == 1
    joints = {net for net in ends if net not in (chain.a, chain.b)}
    assert len(joints) == chain.segments - 1
    assert all(ends[net] == 2 for net in joints)


def gds_segments(gds) -> list[tuple[Rect, float]]:
    """Each resistor body and its length between the contacts of its poly."""
    poly, cuts = boxes(gds, "poly"), boxes(gds, "licon")
    found = []
    for body in boxes(gds, "polyres"):
        strip = [p for p in poly
                 if p.x1 <= body.x1 and p.x2 >= body.x2 and p.y1 <= body.y1 and p.y2 >= body.y2]
        assert len(strip) == 1, f"resistor body {body} lies on {len(strip)} poly strips"
        on = [c for c in cuts if c.x1 >= strip[0].x1 and c.x2 <= strip[0].x2
              and c.y1 >= strip[0].y1 and c.y2 <= strip[0].y2]
        below = [c for c in on if c.y2 <= body.y1 + LENGTH_TOLERANCE]
        above = [c for c in on if c.y1 >= body.y2 - LENGTH_TOLERANCE]
        assert len(below) == 1 and len(above) == 1 and len(on) == 2, f"contacts of {body}: {on}"
        found.append((body, above[0].y1 - below[0].y2))
    return found


def test_gds_bodies_are_the_spice_devices(listed):
    chain = listed.chain
    segments = gds_segments(listed.gds)
    print(f"{listed.cell}: {len(segments)} resistor bodies")
    assert len(segments) == chain.segments + 2 * chain.dummies
    for body, between in segments:
        assert abs((body.x2 - body.x1) - chain.w) < LENGTH_TOLERANCE
        assert abs((body.y2 - body.y1) - chain.segment_l) < LENGTH_TOLERANCE
        assert abs(between - chain.segment_l) < LENGTH_TOLERANCE

    # place the segments side by side at one pitch
    xs = sorted(body.x1 for body, _ in segments)
    pitches = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
    assert len(pitches) <= 1


def test_lef_size_and_pins_are_the_gds(listed):
    (width, height), pins = lef_size_and_pins(listed.lef_text)
    index = listed.gds.layout.find_layer(*kit.LAYERS["boundary"])
    b = listed.gds.top.bbox_per_layer(index)
    dbu = listed.gds.layout.dbu
    print(f"{listed.cell}: LEF {width} x {height} um")
    assert (width, height) == pytest.approx((b.width() * dbu, b.height() * dbu), abs=LENGTH_TOLERANCE)
    ports, _ = read_spice(listed.spice_text, listed.cell)
    assert pins == set(ports) == set(pin_texts(listed.gds))


def test_pins_lie_at_the_cell_edge_on_metal(listed):
    index = listed.gds.layout.find_layer(*kit.LAYERS["boundary"])
    dbu = listed.gds.layout.dbu
    b = listed.gds.top.bbox_per_layer(index)
    for net, texts in pin_texts(listed.gds).items():
        assert len(texts) == 1, f"{net}: {len(texts)} pin texts"
        metal, x, y = texts[0]
        metal_index = listed.gds.layout.find_layer(*kit.LAYERS[metal])
        point = db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1)
        assert (db.Region(point) - db.Region(listed.gds.top.shapes(metal_index))).is_empty(), net
        assert min(y - b.bottom * dbu, b.top * dbu - y) < 0.5, f"{net} is not at the edge"
    assert pin_texts(listed.gds)[listed.chain.body][0][0] == "met1"


def test_compile_views_takes_a_chain():
    drawing, text, line = cli.compile_views(chain_of("res_nulling"), "test")
    assert line.startswith("res_nulling: 1 x 2.79 um")
    assert text == resistors.spice(chain_of("res_nulling"), "test")
    assert drawing.cell == "res_nulling"


# ---- 3. descriptions ---------------------------------------------------------

def test_least_length_and_width_are_the_kits():
    # the defaults of the kit's own generator for the device (sky130A.tcl)
    text = (kit.pdk_root() / "libs.tech/magic/sky130A.tcl").read_text()
    found = re.search(rf"proc sky130::{kit.XHIGH_PO}_defaults \{{\}} \{{\s*return \{{([^}}]*)", text)
    assert found, f"no defaults of {kit.XHIGH_PO} in sky130A.tcl"
    words = found.group(1).split()
    defaults = dict(zip(words[::2], words[1::2]))
    assert float(defaults["lmin"]) == kit.XHIGH_PO_L_MIN
    assert float(defaults["wmin"]) == float(defaults["wmax"]) == kit.XHIGH_PO_W


def test_smallest_chain_is_drawn_with_urpm_wide_enough():
    # one segment of the least length between one dummy at each end
    chain = nulling(segment_l=kit.XHIGH_PO_L_MIN, segments=1, dummies=1)
    drawing, _, _ = resistors.views(chain, "test")
    assert sum(s.layer == "polyres" for s in drawing.shapes) == 3
    urpm = [s for s in drawing.shapes if s.layer == "urpm"]
    assert len(urpm) == 1
    assert min(urpm[0].x2 - urpm[0].x1, urpm[0].y2 - urpm[0].y1) >= kit.rule("urpm.1a")


def test_npc_of_neighbours_stands_npc_2_apart(listed):
    npc = sorted(boxes(listed.gds, "npc"))
    gaps = [round(b.x1 - a.x2, 3) for a, b in zip(npc, npc[1:])]
    print(f"{listed.cell}: npc gaps {sorted(set(gaps))} um")
    assert len(npc) == listed.chain.segments + 2 * listed.chain.dummies
    assert min(gaps) >= kit.rule("npc.2")


def test_end_on_the_body_net_is_tied_to_the_ring():
    chain = chain_of("res_vicm")
    assert chain.b == chain.body
    drawing, text, _ = resistors.views(chain, "test")
    assert {p.net for p in drawing.pins} == {chain.a, chain.body}
    assert f".subckt res_vicm {chain.a} {chain.body}\n" in text


@pytest.mark.parametrize("changes, message", [
    ({"segments": 0}, "at least one segment"),
    ({"segments": 2.0}, "at least one segment"),
    ({"segment_l": kit.XHIGH_PO_L_MIN - kit.GRID}, "under the kit's least"),
    ({"segment_l": 2.792}, "off the"),
    ({"segment_l": float("nan")}, "not a number"),
    ({"w": 0.69}, "only, 0.35 um wide"),
    ({"w": 0.34}, "only, 0.35 um wide"),
    ({"a": ""}, "net a is missing"),
    ({"b": None}, "net b is missing"),
    ({"body": "vss a"}, "net body is missing"),
    ({"b": "d1p"}, "short the chain"),
    ({"a": "joint1"}, "as the chain's inner joints are"),
    ({"dummies": 0}, "at least one dummy"),
    ({"cell": "res nulling"}, "no SPICE name"),
])
def test_garbled_description_fails(changes, message):
    with pytest.raises(arrays.DescriptionError, match=message):
        resistors.validate(nulling(**changes))


def test_garbled_description_fails_the_build():
    with pytest.raises(arrays.DescriptionError, match="at least one segment"):
        cli.compile_views(nulling(segments=0), "test")


def test_whole_segments_are_taken():
    assert resistors.split(226, 22.6) == 10
    assert resistors.split(2.79, 2.79) == 1


@pytest.mark.parametrize("length, segment_l, named", [
    (226, 23, ["9 x 23 um = 207 um or 10 x 23 um = 230 um", "keep 226 um as 10 x 22.6 um"]),
    (226, 22.5, ["10 x 22.5 um = 225 um or 11 x 22.5 um = 247.5 um", "keep 226 um as 10 x 22.6 um"]),
    (2.79, 2, ["1 x 2 um = 2 um or 2 x 2 um = 4 um", "keep 2.79 um as 1 x 2.79 um or 2 x 1.395 um"]),
    (2.791, 2, ["1 x 2 um = 2 um or 2 x 2 um = 4 um", "no segment near 2 um"]),
    (1.5, 2, ["take 1 x 2 um = 2 um,", "keep 1.5 um as 1 x 1.5 um"]),
])
def test_length_that_does_not_divide_is_refused_with_its_choices(length, segment_l, named):
    with pytest.raises(arrays.DescriptionError) as refused:
        resistors.split(length, segment_l)
    print(refused.value)
    for text in named:
        assert text in str(refused.value)


@pytest.mark.parametrize("length, segment_l", [(0, 2), (226, 0), (-1, 2), (float("inf"), 2), ("226", 2)])
def test_impossible_length_fails(length, segment_l):
    with pytest.raises(arrays.DescriptionError, match="must be positive"):
        resistors.split(length, segment_l)
