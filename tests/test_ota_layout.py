"""OTA and CMFB floor plans."""

from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from fumarole import cmfb_cell, cmfb_layout, kit, ota_cell, ota_layout

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def ota():
    return ota_cell.from_json(ROOT / "designs/ota.json")


@pytest.fixture(scope="module")
def cmfb():
    return cmfb_cell.from_json(ROOT / "designs/cmfb.json")


def test_every_transistor_in_one_array_with_its_width(ota):
    found = {}
    for row, array in ota_layout.mos_arrays(ota):
        for m in array.members:
            print(f"row {row}: {array.cell} {array.pattern} holds {m.name}, {m.fingers} fingers "
                  f"of {array.w:g} um")
            assert m.name not in found
            found[m.name] = (round(m.fingers * array.w, 6), array.l, array.device)
    assert found == {t.name: (round(t.fingers * t.w, 6), t.l, t.kind) for t in ota.transistors}


def test_pair_draws_four_sized_fingers_as_one(ota):
    arrays = {a.cell: a for _, a in ota_layout.mos_arrays(ota)}
    pair = arrays["ota_pair"]
    print(f"pair: {pair.members[0].fingers} fingers of {pair.w:g} um a member on {pair.row_count} rows")
    assert pair.pattern == "cross_quad" and pair.w == 8.0 and pair.members[0].fingers == 24


@pytest.mark.parametrize("fingers, fold, rows", [([96, 96], 4, 0), ([12, 12], 1, 0), ([128, 128], 4, 4),
                                                 ([5, 5], 1, 0)])
def test_fold_and_rows_of_a_cross_quad(fingers, fold, rows):
    found = ota_layout._fold("cross_quad", fingers)
    print(f"{fingers}: fold {found}, rows {ota_layout._rows('cross_quad', fingers[0] // found)}")
    assert found == fold
    assert ota_layout._rows("cross_quad", fingers[0] // found) == rows


def test_a_transistor_outside_the_floor_plan_fails(ota):
    extra = dataclasses.replace(ota.transistor("tail"), name="spare")
    broken = dataclasses.replace(ota, transistors=ota.transistors + (extra,))
    with pytest.raises(ota_cell.SizingError, match="spare belong to no array"):
        ota_layout.mos_arrays(broken)


def test_an_array_of_mixed_lengths_fails(ota):
    changed = tuple(dataclasses.replace(t, l=1.0) if t.name == "pair_n" else t for t in ota.transistors)
    with pytest.raises(ota_cell.SizingError, match="array pair mixes devices"):
        ota_layout.mos_arrays(dataclasses.replace(ota, transistors=changed))


@pytest.mark.parametrize("length, count, segment", [(226.0, 10, 22.6), (2.79, 1, 2.79), (50.0, 2, 25.0),
                                                    (50.005, 3, 16.668333)])
def test_segments_divide_the_length(length, count, segment):
    found = ota_layout.segments_of(length)
    print(f"{length} um: {found[0]} segments of {found[1]} um")
    if kit.on_grid(segment):
        assert found == (count, segment)
    else:
        n, l = found
        assert kit.on_grid(l) and n * l == pytest.approx(length)


def test_every_cmfb_gate_in_an_array(cmfb):
    members = [m for array in cmfb_layout.switch_arrays(cmfb) for m in array.members]
    print(", ".join(f"{m.name} {m.drain}/{m.source}" for m in members))
    assert sorted(m.name for m in members) == sorted(t.name for t in cmfb.transistors)
    for array in cmfb_layout.switch_arrays(cmfb):
        assert len({m.drain for m in array.members}) == len(array.members)


def test_a_cmfb_gate_on_other_nets_fails(cmfb):
    changed = tuple(dataclasses.replace(t, source="vcm") if t.name == "phase1_top_nfet" else t
                    for t in cmfb.transistors)
    with pytest.raises(cmfb_cell.SizingError, match="phase1_top_nfet joins"):
        cmfb_layout.switch_arrays(dataclasses.replace(cmfb, transistors=changed))


def test_layout_command_draws_both_cells(tmp_path, capsys):
    from fumarole import cli
    for cell in ("ota", "cmfb"):
        assert cli.main(["layout", str(ROOT / "designs" / f"{cell}.json"), "--out", str(tmp_path)]) == 0
        print(capsys.readouterr().out.strip())
        for sub, suffix in (("spice", "spice"), ("gds", "gds"), ("lef", "lef")):
            assert (tmp_path / sub / f"{cell}.{suffix}").is_file()
    drawn = (tmp_path / "spice" / "ota.spice").read_text()
    assert drawn == (ROOT / "views/spice/ota.spice").read_text()


def test_layout_command_refuses_a_garbled_description(tmp_path):
    from fumarole import cli
    broken = tmp_path / "ota.json"
    broken.write_text("{\"cell\": \"ota\", \"ports\": []}")
    with pytest.raises(SystemExit, match="fumarole: "):
        cli.main(["layout", str(broken), "--out", str(tmp_path / "out")])


def test_cmfb_switches_of_three_widths_fail(cmfb):
    changed = tuple(dataclasses.replace(t, w=0.8) if t.name == "phase1_outp_nfet" else t
                    for t in cmfb.transistors)
    with pytest.raises(cmfb_cell.SizingError, match="3 widths"):
        cmfb_layout.switch_arrays(dataclasses.replace(cmfb, transistors=changed))
