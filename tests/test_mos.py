"""MOS array compiler."""

from __future__ import annotations

import collections
import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from fumarole import cli, kit, layout, mos, mos_layout, views
from fumarole.arrays import DescriptionError
from fumarole.checks import guard

ROOT = Path(__file__).resolve().parent.parent
CASES = "tests/cases/mos_arrays.py"
DESIGN = cli.load_design(ROOT, CASES)


def three_row_mirror() -> mos.MosArray:
    """A mirror on three rows, whose middle row is laid alone."""
    members = (mos.Member("ref", 4, drain="pbias", gate="pbias", source="vdda"),
               mos.Member("out", 8, drain="iout", gate="pbias", source="vdda"))
    return mos.MosArray(cell="mos_mirror_p3", device="pfet", w=1, l=1, pattern="interdigitated",
                        members=members, rows=3)


DESCRIPTIONS = {cell: make() for cell, make in DESIGN.ARRAYS.items()}
DESCRIPTIONS["mos_mirror_p3"] = three_row_mirror()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every case's three views, written through the command line's compiler."""
    out = tmp_path_factory.mktemp("mos_views")
    for cell, description in DESCRIPTIONS.items():
        print(f"building {cell}")
        drawing, spice_text, line = cli.compile_views(description, "tests/test_mos.py")
        (out / f"{cell}.spice").write_text(spice_text)
        layout.write_gds(drawing, out / f"{cell}.gds")
        (out / f"{cell}.lef").write_text(views.lef_text(drawing, "tests/test_mos.py"))
        print(line)
    return out


# ---- readers ----------------------------------------------------------------

def gds_top(path: Path):
    stream = db.Layout()
    stream.read(str(path))
    return stream, stream.top_cells()[0]


def gates(path: Path) -> list[db.Box]:
    """Each gate (diff AND poly) of a GDS as a box in dbu."""
    stream, top = gds_top(path)

    def region(name):
        return db.Region(top.begin_shapes_rec(stream.find_layer(*kit.LAYERS[name]))).merged()

    found = (region("diff") & region("poly")).merged()
    boxes = []
    for polygon in found.each():
        assert polygon.is_box(), f"{path.name}: gate {polygon} is not a rectangle"
        boxes.append(polygon.bbox())
    return boxes


def spice_devices(text: str) -> list[dict]:
    """The device lines of one subcircuit: name, d, g, s, b, model, w, l."""
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        assert len(plain) == 6 and {"w", "l", "m"} <= set(params) <= {"w", "l", "m", "mult"}, \
            f"garbled device line {line!r}"
        assert params.get("mult", params["m"]) == params["m"] or plain[0].startswith("xdummy"), \
            f"multiplier apart from m in {line!r}"
        devices += [dict(zip(("name", "d", "g", "s", "b", "model"), plain),
                         w=float(params["w"]), l=float(params["l"]))] * int(params["m"])
    assert devices, "no device lines"
    return devices


def lef_size(text: str) -> tuple[float, float]:
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    assert found, "no SIZE in the LEF"
    return float(found.group(1)), float(found.group(2))


def rows_of(boxes: list[db.Box]) -> list[list[db.Box]]:
    """Gates grouped by row, bottom up, each row left to right."""
    by_y = collections.defaultdict(list)
    for box in boxes:
        by_y[box.center().y].append(box)
    return [sorted(by_y[y], key=lambda b: b.left) for y in sorted(by_y)]


# ---- views ------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(DESCRIPTIONS))
def test_matched_groups_are_centred(built, cell):
    description = DESCRIPTIONS[cell]
    placement = mos.place(description)
    stream, _ = gds_top(built / f"{cell}.gds")
    dbu = stream.dbu
    drawn = rows_of(gates(built / f"{cell}.gds"))
    assert [len(row) for row in drawn] == [len(row) for row in placement.rows], \
        f"{cell}: the GDS rows hold other finger counts than the placement"

    # take the array centre as the middle of all gates, dummies included
    everything = db.Box()
    for row in drawn:
        for box in row:
            everything += box
    centre = everything.center()
    pitch = mos_layout.pitch_of(description.l)
    for member in description.members:
        centres = [drawn[f.row][f.col].center() for f in placement.by_member(member.name)]
        dx = sum(c.x for c in centres) / len(centres) - centre.x
        dy = sum(c.y for c in centres) / len(centres) - centre.y
        print(f"{cell}: {member.name} centroid {dx * dbu:+.3f}, {dy * dbu:+.3f} um from the centre "
              f"(pitch {pitch} um)")
        assert abs(dx * dbu) <= pitch + 1e-9 and abs(dy * dbu) <= pitch + 1e-9


@pytest.mark.parametrize("cell", list(DESCRIPTIONS))
def test_spice_gds_and_lef_agree(built, cell):
    description = DESCRIPTIONS[cell]
    devices = spice_devices((built / f"{cell}.spice").read_text())
    boxes = gates(built / f"{cell}.gds")
    stream, top = gds_top(built / f"{cell}.gds")
    dbu = stream.dbu

    # count fingers of each member, and of each size
    for member in description.members:
        lines = [d for d in devices if d["name"] == f"x{member.name}"]
        assert len(lines) == member.fingers, f"{cell}: {member.name} has {len(lines)} lines"
        assert {(d["d"], d["g"], d["s"]) for d in lines} == {(member.drain, member.gate, member.source)}
    # add the dummies with every terminal on the rail, which the SPICE leaves out
    shorted = [f for f in mos.place(description).by_member(mos.DUMMY)
               if f.left == f.gate == f.right == description.rail]
    sizes = collections.Counter((d["w"], d["l"]) for d in devices)
    sizes[(description.w, description.l)] += len(shorted)
    drawn = collections.Counter((round(b.height() * dbu, 3), round(b.width() * dbu, 3)) for b in boxes)
    print(f"{cell}: SPICE {dict(sizes)} with {len(shorted)} shorted dummies, GDS {dict(drawn)}")
    assert sizes == drawn == {(description.w, description.l): len(devices) + len(shorted)}
    assert {d["model"] for d in devices} == {description.kit_device.model}
    assert {d["b"] for d in devices} == {description.rail}

    # compare the LEF's size with the GDS's extent
    box = top.bbox()
    width, height = lef_size((built / f"{cell}.lef").read_text())
    print(f"{cell}: LEF {width} x {height} um")
    assert abs(width - box.width() * dbu) < 1e-6 and abs(height - box.height() * dbu) < 1e-6


@pytest.mark.parametrize("cell", list(DESCRIPTIONS))
def test_guard_ring(built, cell):
    code, lines = guard.check_file(built / f"{cell}.gds")
    print("\n".join(lines))
    assert code == 0


# ---- descriptions --------------------------------------------------------------

PAIR = DESIGN.ARRAYS["mos_pair_p"]()
SWITCHES = DESIGN.ARRAYS["mos_switch_n"]()


def with_fingers(array: mos.MosArray, *fingers: int) -> mos.MosArray:
    members = tuple(dataclasses.replace(m, fingers=n) for m, n in zip(array.members, fingers))
    return dataclasses.replace(array, members=members)


GARBLED = [
    ("zero fingers", with_fingers(SWITCHES, 4, 0, 4), "one finger or more"),
    ("nfet W under 0.42", dataclasses.replace(SWITCHES, w=0.415), "W = 0.415 um is under"),
    ("pfet L under 0.35", dataclasses.replace(PAIR, l=0.345), "L = 0.345 um is under"),
    ("odd cross_quad fingers", with_fingers(PAIR, 7, 7), "divisible by 4"),
    ("cross_quad pairs odd", with_fingers(PAIR, 6, 6), "divisible by 4"),
    ("cross_quad 8 and 4", with_fingers(PAIR, 8, 4), "equal finger counts"),
    ("cross_quad 4 and 8", with_fingers(PAIR, 4, 8), "equal finger counts"),
    ("cross_quad sources", dataclasses.replace(PAIR, members=(
        PAIR.members[0], dataclasses.replace(PAIR.members[1], source="tail2"))), "share their sources"),
    ("two middles, first odd", with_fingers(SWITCHES, 2, 4, 6), "need the middle"),
    ("two middles, last odd", with_fingers(SWITCHES, 6, 4, 2), "need the middle"),
    ("device nokit", dataclasses.replace(PAIR, device="nokit"), "device must be one of"),
    ("pattern", dataclasses.replace(PAIR, pattern="common"), "pattern must be one of"),
    ("no member", dataclasses.replace(PAIR, members=()), "no member"),
    ("shared drain", dataclasses.replace(PAIR, members=(
        PAIR.members[0], dataclasses.replace(PAIR.members[1], drain="outn"))), "more than one member"),
    ("uneven rows", dataclasses.replace(DESIGN.ARRAYS["mos_mirror_p"](), rows=2), "share evenly"),
]


@pytest.mark.parametrize("what, array, says", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled_description_fails(what, array, says):
    with pytest.raises(DescriptionError, match=re.escape(says)) as error:
        mos.place(array)
    print(f"{what}: {error.value}")


@pytest.mark.parametrize("what, array", [
    ("nfet W at 0.42", dataclasses.replace(SWITCHES, w=0.42)),
    ("pfet L at 0.35", dataclasses.replace(PAIR, l=0.35)),
    ("nfet L at 0.15", dataclasses.replace(SWITCHES, l=0.15)),
    ("cross_quad four fingers", with_fingers(PAIR, 4, 4)),
])
def test_limits_pass(what, array):
    placement = mos.place(array)
    print(f"{what}: {len(placement.fingers)} fingers placed")


@pytest.mark.parametrize("l, sd", [(0.15, 0.35), (0.2, 0.3), (0.25, 0.29), (1.0, 0.29)])
def test_diffusion_width_takes_the_greater_need(l, sd):
    """The gate pads' pitch rules a short gate, the licon column a long one."""
    print(f"L {l} um: diffusion {mos_layout.sd_width(l)} um between gates")
    assert mos_layout.sd_width(l) == pytest.approx(sd)


@pytest.mark.parametrize("first, second", [(4, 12), (12, 4)])
def test_unequal_members_in_either_order(first, second):
    """Unequal members in either order: every finger placed, each on its own drain."""
    array = with_fingers(dataclasses.replace(SWITCHES, members=SWITCHES.members[:2]), first, second)
    placement = mos.place(array)
    counts = {m.name: len(placement.by_member(m.name)) for m in array.members}
    print(f"{first} and {second} fingers: {counts}, {len(placement.fingers)} with dummies")
    assert counts == {m.name: m.fingers for m in array.members}
    for m in array.members:
        assert all(m.drain in (f.left, f.right) for f in placement.by_member(m.name))


def test_an_array_not_centred_takes_several_middles():
    array = dataclasses.replace(with_fingers(SWITCHES, 2, 1, 6), centred=False)
    placement = mos.place(array)
    middle = len(placement.rows[0]) / 2
    for m in array.members:
        columns = [f.col for f in placement.by_member(m.name)]
        print(f"{m.name}: {m.fingers} fingers at columns {columns}, middle {middle}")
        assert len(columns) == m.fingers
    assert sum(f.member != mos.DUMMY for f in placement.fingers) == 9


@pytest.mark.parametrize("fingers, passes", [(16, True), (12, False)])
def test_four_row_cross_quad_needs_fingers_divisible_by_eight(fingers, passes):
    array = dataclasses.replace(with_fingers(PAIR, fingers, fingers), rows=4)
    print(f"{fingers} fingers a member on four rows")
    if not passes:
        with pytest.raises(DescriptionError, match="divisible by 8"):
            mos.place(array)
        return
    placement = mos.place(array)
    assert len(placement.rows) == 4
    for m in array.members:
        fingers_of = placement.by_member(m.name)
        rows = [f.row for f in fingers_of]
        columns = [f.col for f in fingers_of]
        print(f"{m.name}: mean row {sum(rows) / len(rows):.2f}, mean column {sum(columns) / len(columns):.2f}")
        assert sum(rows) / len(rows) == pytest.approx(1.5)
        assert sum(columns) / len(columns) == pytest.approx((len(placement.rows[0]) - 1) / 2)


# ---- mirrored arrays -----------------------------------------------------------

def mirrored_switches(*fingers: int) -> mos.MosArray:
    """Two gates of half p, one of both halves, and half n's twins."""
    members = (mos.Member("sa_p", 1, drain="ap", gate="ph", source="common"),
               mos.Member("sb_p", 1, drain="xp", gate="ph", source="bp"),
               mos.Member("bridge", 1, drain="bp", gate="ph", source="bn"),
               mos.Member("sb_n", 1, drain="xn", gate="ph", source="bn"),
               mos.Member("sa_n", 1, drain="an", gate="ph", source="common"))
    if fingers:
        members = tuple(dataclasses.replace(m, fingers=n) for m, n in zip(members, fingers))
    return mos.MosArray(cell="mirrored", device="nfet", w=0.42, l=0.5, pattern="interdigitated",
                        members=members, centred=False, mirrored=True)


@pytest.mark.parametrize("fingers", [(1, 1, 1, 1, 1), (2, 1, 1, 1, 2), (1, 2, 3, 2, 1)])
def test_mirrored_array_stands_mirrored_about_its_centre(fingers):
    array = mirrored_switches(*fingers)
    twins = mos.twin_nets(array)
    names = [m.name for m in array.members]
    twin_member = dict(zip(names, reversed(names)), dummy="dummy")
    row = mos.place(array).rows[0]
    print(" ".join(f"{f.left}|{f.member}|{f.right}" for f in row))
    for finger, image in zip(row, reversed(row)):
        assert image.member == twin_member[finger.member]
        assert (image.left, image.gate, image.right) == \
            (twins[finger.right], twins[finger.gate], twins[finger.left])


@pytest.mark.parametrize("fingers", [(2, 1, 1, 1, 2), (1, 2, 3, 2, 1)])
def test_mirrored_array_keeps_each_finger(fingers):
    placement = mos.place(mirrored_switches(*fingers))
    counts = collections.Counter(f.member for f in placement.fingers if f.member != mos.DUMMY)
    print(dict(counts))
    assert [counts[m.name] for m in placement.array.members] == list(fingers)


MIRRORED_GARBLED = [
    ("twins of 2 and 1 fingers", mirrored_switches(2, 1, 1, 1, 1), "twins sa_p and sa_n have 2 and 1"),
    ("twins of 1 and 2 fingers", mirrored_switches(1, 1, 1, 1, 2), "twins sa_p and sa_n have 1 and 2"),
    ("net with two twins", dataclasses.replace(mirrored_switches(), members=(
        *mirrored_switches().members[:3],
        dataclasses.replace(mirrored_switches().members[3], source="cn"),
        mirrored_switches().members[4])), "has the twins"),
    ("two rows", dataclasses.replace(mirrored_switches(), rows=2), "on one row"),
    ("cross_quad", dataclasses.replace(PAIR, mirrored=True), "interdigitated"),
]


@pytest.mark.parametrize("what, array, says", MIRRORED_GARBLED, ids=[g[0] for g in MIRRORED_GARBLED])
def test_garbled_mirrored_description_fails(what, array, says):
    with pytest.raises(DescriptionError, match=re.escape(says)) as error:
        mos.place(array)
    print(f"{what}: {error.value}")
