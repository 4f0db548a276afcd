"""Guard-ring check."""

from __future__ import annotations

import dataclasses
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fumarole import arrays, layout
from fumarole.checks import guard

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("guard_cases", ROOT / "tests/cases/guard_cases.py")
cases = importlib.util.module_from_spec(_spec)
sys.modules["guard_cases"] = cases          # dataclasses look their module up
_spec.loader.exec_module(cases)

MISSING = "guard ring missing"


def run(capsys, *files, options=()):
    """(exit code, stdout + stderr) of the check's command line."""
    code = guard.main([str(f) for f in files] + list(options))
    out = capsys.readouterr()
    return code, out.out + out.err


def region_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if " region at " in line]


def at(text: str, phrase: str) -> tuple[float, float]:
    """The (x, y) of the region named in the line holding `phrase`."""
    line = next(line for line in text.splitlines() if phrase in line)
    m = re.search(r"region at \(([-\d.]+), ([-\d.]+)\) um", line)
    return float(m.group(1)), float(m.group(2))


def env():
    e = dict(os.environ)
    e["PYTHONPATH"] = str(ROOT / "src")
    e.setdefault("PDK_ROOT", "/opt/pdk")
    return e


# ---- one MiM array -------------------------------------------------------------

def test_intact_ring_passes(tmp_path, capsys):
    code, text = run(capsys, cases.guarded_mim(tmp_path / "ok.gds"))
    assert code == 0, text
    assert MISSING not in text
    lines = region_lines(text)
    assert len(lines) == 1
    assert "MiM region" in lines[0] and "closed p+ ring on vssa, contacts along" in lines[0]
    assert "PASS" in text


def test_ring_with_gap_is_open(tmp_path, capsys):
    code, text = run(capsys, cases.guarded_mim(tmp_path / "gap.gds", gap=1.0))
    assert code == 1
    assert "guard ring open around MiM region" in text
    assert MISSING not in text


def test_missing_ring(tmp_path, capsys):
    code, text = run(capsys, cases.unguarded_mim(tmp_path / "bare.gds"))
    assert code == 1
    assert "guard ring missing around MiM region" in text


@pytest.mark.parametrize("clearance, verdict", [(9.76, "guard ring open"), (9.96, MISSING)])
def test_ring_in_two_pieces_counts_as_around_within_search_distance(tmp_path, capsys, clearance, verdict):
    # capm edge to the ring's inner edge: clearance + capm.3 = 9.90 um and 10.10 um
    path = cases.guarded_mim(tmp_path / "halves.gds", clearance=clearance, gap=1.0,
                             gap_sides=("left", "right"))
    code, text = run(capsys, path)
    assert code == 1
    assert verdict in text


def test_ring_on_other_net(tmp_path, capsys):
    code, text = run(capsys, cases.guarded_mim(tmp_path / "vdda.gds", net="vdda"))
    assert code == 1
    assert "guard ring on net vdda, not vssa" in text


def test_butted_n_tap_is_no_joint(tmp_path, capsys):
    # an n+ tap on vdda butted to the p+ ring: the taps meet, the nets don't
    code, text = run(capsys, cases.guarded_mim(tmp_path / "butted.gds", abutting_ntap="vdda"))
    assert code == 0, text


def test_ring_without_label(tmp_path, capsys):
    code, text = run(capsys, cases.guarded_mim(tmp_path / "nolabel.gds", net=None))
    assert code == 1
    assert "guard ring on no labelled net" in text


def test_ring_on_two_nets(tmp_path, capsys):
    code, text = run(capsys, cases.guarded_mim(tmp_path / "short.gds", extra_label="vdda"))
    assert code == 1
    assert "guard ring on nets vdda, vssa (shorted), not vssa alone" in text


def test_p_net_option(tmp_path, capsys):
    path = cases.guarded_mim(tmp_path / "gnd.gds", net="gnd")
    assert run(capsys, path)[0] == 1
    code, text = run(capsys, path, options=["--p-net", "gnd"])
    assert code == 0, text
    assert "closed p+ ring on gnd" in text


def test_text_on_label_layer_names_the_ring(tmp_path, capsys):
    path = cases.guarded_mim(tmp_path / "label.gds", label_purpose="label")
    code, text = run(capsys, path)
    assert code == 0, text


@pytest.mark.parametrize("metal", ["met4", "met5"])
def test_label_reached_through_via_stack(tmp_path, capsys, metal):
    # met1 -> via1 -> met2 -> via2 -> met3 -> via3 (off capm) -> met4 [-> via4 -> met5]
    code, text = run(capsys, cases.guarded_mim(tmp_path / "stack.gds", label_metal=metal))
    assert code == 0, text


def test_p_tap_ring_in_nwell_is_no_substrate_ring(tmp_path, capsys):
    code, text = run(capsys, cases.guarded_mim(tmp_path / "in_nwell.gds", in_nwell=True))
    assert code == 1
    assert "guard ring missing around MiM region" in text


def test_via3_over_capm_does_not_join_bottom_plate_to_met4(tmp_path, capsys):
    code, text = run(capsys, cases.bottom_plate_on_ring(tmp_path / "plate.gds"))
    assert code == 0, text
    assert "cap_top" not in text


def test_ring_reaches_bottom_plate_on_met3(tmp_path, capsys):
    path = cases.bottom_plate_on_ring(tmp_path / "plate_label.gds", bottom_label="cap_bot")
    code, text = run(capsys, path)
    assert code == 1
    assert "guard ring on nets cap_bot, vssa (shorted), not vssa alone" in text


# ---- contacts --------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "bottom"])
def test_contacts_removed_along_one_side(tmp_path, capsys, side):
    code, text = run(capsys, cases.guarded_mim(tmp_path / "bare_side.gds", bare_side=side))
    assert code == 1
    assert "guard ring without contacts along its whole length around MiM region" in text


def test_licons_off_the_tap_are_no_ring_contacts(tmp_path, capsys):
    path = cases.guarded_mim(tmp_path / "off_tap.gds", bare_side="left", bare_licons_inside=0.5)
    code, text = run(capsys, path)
    assert code == 1
    assert "guard ring without contacts" in text


@pytest.mark.parametrize("licon_gap, passes", [(1.90, True), (2.10, False)])
def test_contact_gap_just_inside_and_past_reach(tmp_path, capsys, licon_gap, passes):
    # farthest ring point: the tap's outer edge in the middle of the gap,
    # sqrt((gap / 2)^2 + 0.12^2) = 0.958 um and 1.057 um from a licon
    code, text = run(capsys, cases.guarded_mim(tmp_path / "licon_gap.gds", licon_gap=licon_gap))
    assert (code == 0) is passes, text
    assert ("without contacts" in text) is not passes


@pytest.mark.parametrize("bare_side", ["left", "right"])
def test_contacts_report_names_the_longest_bare_stretch(tmp_path, capsys, bare_side):
    path = cases.guarded_mim(tmp_path / "two_bare.gds", bare_side=bare_side, licon_gap=2.5)
    code, text = run(capsys, path)
    assert code == 1
    line = next(line for line in text.splitlines() if "without contacts" in line)
    x = float(re.search(r"near \(([-\d.]+), ", line).group(1))
    centre = at(text, "without contacts")[0]
    assert (x < centre) is (bare_side == "left"), line


# ---- several regions ---------------------------------------------------------------

@pytest.mark.parametrize("guarded_first", [True, False])
@pytest.mark.parametrize("guarded_left", [True, False])
def test_two_arrays_one_unguarded(tmp_path, capsys, guarded_first, guarded_left):
    path = cases.two_arrays(tmp_path / "two.gds", guarded_first, guarded_left)
    code, text = run(capsys, path)
    assert code == 1
    assert len(region_lines(text)) == 2
    assert text.count(MISSING) == 1
    assert text.count("closed p+ ring on vssa") == 1
    bare_x = at(text, MISSING)[0]
    guarded_x = at(text, "closed p+ ring")[0]
    assert (guarded_x < bare_x) is guarded_left


@pytest.mark.parametrize("inner, outer, passes", [("vssa", "vdda", True), ("vdda", "vssa", False)])
def test_innermost_of_nested_rings_is_the_regions_ring(tmp_path, capsys, inner, outer, passes):
    code, text = run(capsys, cases.nested_rings(tmp_path / "nested.gds", inner, outer))
    assert (code == 0) is passes, text


@pytest.mark.parametrize("gap, regions", [(5.9, 1), (6.1, 2)])
def test_blocks_closer_than_group_distance_are_one_region(tmp_path, capsys, gap, regions):
    code, text = run(capsys, cases.two_blocks_one_ring(tmp_path / "blocks.gds", gap))
    assert code == 0, text
    assert len(region_lines(text)) == regions


def test_tap_between_close_arrays_keeps_them_apart(tmp_path, capsys):
    code, text = run(capsys, cases.two_rings_close(tmp_path / "close.gds"))
    assert code == 0, text
    assert len(region_lines(text)) == 2


def test_arrays_in_placed_cells_are_found(tmp_path, capsys):
    code, text = run(capsys, cases.hierarchical(tmp_path / "placed.gds"))
    assert code == 0, text
    assert len(region_lines(text)) == 2


# ---- MOS regions -------------------------------------------------------------------

def test_nfet_with_p_ring_passes(tmp_path, capsys):
    code, text = run(capsys, cases.nfet(tmp_path / "nfet.gds"))
    assert code == 0, text
    assert "n-device region" in text and "closed p+ ring on vssa" in text


def test_pfet_with_n_ring_on_vdda_passes(tmp_path, capsys):
    code, text = run(capsys, cases.pfet(tmp_path / "pfet.gds"))
    assert code == 0, text
    assert "p-device region" in text and "closed n+ ring on vdda" in text


def test_pfet_with_p_ring_fails(tmp_path, capsys):
    code, text = run(capsys, cases.pfet(tmp_path / "pfet_p.gds", tap="p", net="vdda"))
    assert code == 1
    assert "guard ring missing around p-device region" in text


def test_pfet_with_n_ring_on_vssa_fails(tmp_path, capsys):
    code, text = run(capsys, cases.pfet(tmp_path / "pfet_vssa.gds", net="vssa"))
    assert code == 1
    assert "guard ring on net vssa, not vdda" in text


# device kind of mos_array, region, own ring's tap and net, the other net
MOS = {
    "nfet": ("n", "n-device", "p", "vssa", "vdda"),
    "pfet": ("p", "p-device", "n", "vdda", "vssa"),
}


def mos(path, kind: str, ringed: bool = True, tap: str | None = None, net: str | None = None,
        **ring_options):
    """Four fingers of `kind` in its own ring, 0.5 um clear of the gates; a
    pfet's nwell reaches 2 um past its diff and holds the ring.  tap and net
    replace the ring's own."""
    device, _, own_tap, own_net, _ = MOS[kind]
    case = cases.Case(f"{kind}_case")
    gates = cases.mos_array(case, 0.0, 0.0, device, well_margin=2.0)
    if ringed:
        cases.ring(case, gates, clearance=0.5, tap=tap or own_tap, net=net or own_net, **ring_options)
    return case.write(path)


def show(kind: str, text: str) -> None:
    for line in text.splitlines():
        print(f"{kind}: {line}")


@pytest.mark.parametrize("kind", MOS)
def test_intact_mos_ring_passes_without_a_ring_miss(tmp_path, capsys, kind):
    _, region, _, net, _ = MOS[kind]
    code, text = run(capsys, mos(tmp_path / f"{kind}.gds", kind))
    show(kind, text)
    assert code == 0, text
    assert "guard ring" not in text
    lines = region_lines(text)
    assert len(lines) == 1 and f"{region} region" in lines[0] and f"ring on {net}, contacts along" in lines[0]


@pytest.mark.parametrize("kind", MOS)
def test_mos_ring_with_gap_is_open(tmp_path, capsys, kind):
    code, text = run(capsys, mos(tmp_path / f"{kind}_gap.gds", kind, gap=1.0))
    show(kind, text)
    assert code == 1
    assert f"guard ring open around {MOS[kind][1]} region" in text
    assert MISSING not in text


@pytest.mark.parametrize("kind", MOS)
def test_missing_mos_ring(tmp_path, capsys, kind):
    code, text = run(capsys, mos(tmp_path / f"{kind}_bare.gds", kind, ringed=False))
    show(kind, text)
    assert code == 1
    assert f"guard ring missing around {MOS[kind][1]} region" in text


@pytest.mark.parametrize("kind", MOS)
def test_mos_ring_on_other_net(tmp_path, capsys, kind):
    _, region, _, net, other = MOS[kind]
    code, text = run(capsys, mos(tmp_path / f"{kind}_{other}.gds", kind, net=other))
    show(kind, text)
    assert code == 1
    assert f"guard ring on net {other}, not {net}, around {region} region" in text


def test_nfet_with_n_ring_fails(tmp_path, capsys):
    # n+ tap on nsdm outside any nwell: no substrate ring
    code, text = run(capsys, mos(tmp_path / "nfet_n.gds", "nfet", tap="n"))
    show("nfet", text)
    assert code == 1
    assert "guard ring missing around n-device region" in text
    assert "not a p+ tap ring outside n-well" in text


@pytest.mark.parametrize("side", ["left", "bottom"])
@pytest.mark.parametrize("kind", MOS)
def test_mos_ring_contacted_on_three_sides(tmp_path, capsys, kind, side):
    code, text = run(capsys, mos(tmp_path / f"{kind}_bare_{side}.gds", kind, bare_side=side))
    show(kind, text)
    assert code == 1
    assert f"guard ring without contacts along its whole length around {MOS[kind][1]} region" in text


# ---- inputs ----------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    code, text = run(capsys, path)
    assert code == 2
    assert str(path) in text


@pytest.mark.parametrize("content", [
    os.urandom(4096),                                  # random bytes
    b"",                                               # empty
    b"\x00\x06\x00\x02\x02\x58" + os.urandom(256),      # a HEADER record, then garbage
], ids=["random", "empty", "truncated"])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, text = run(capsys, path)
    assert code == 2
    assert str(path) in text


def test_two_top_cells(tmp_path, capsys):
    code, text = run(capsys, cases.two_top_cells(tmp_path / "two_tops.gds"))
    assert code == 2
    assert "first_top" in text and "second_top" in text


def test_file_without_device(tmp_path, capsys):
    code, text = run(capsys, cases.no_device(tmp_path / "empty.gds"))
    assert code == 1
    assert "no device region" in text


def test_missing_file_among_good_ones(tmp_path, capsys):
    good = cases.guarded_mim(tmp_path / "ok.gds")
    code, text = run(capsys, good, tmp_path / "absent.gds")
    assert code == 2
    assert "closed p+ ring on vssa" in text and "absent.gds" in text


# ---- the built arrays ----------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "fumarole", "build", "--out", str(out), "cfb_array"],
                   cwd=ROOT, env=env(), check=True, capture_output=True)
    return out / "gds" / "cfb_array.gds"


def test_built_cfb_array_passes(built):
    result = subprocess.run([sys.executable, "-m", "fumarole.checks.guard", str(built)],
                            cwd=ROOT, env=env(), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert MISSING not in result.stdout
    lines = region_lines(result.stdout)
    assert len(lines) == 1 and "cfb_array: MiM region" in lines[0]


def test_cfb_array_without_guard_ring_fails(tmp_path, capsys):
    spec = importlib.util.spec_from_file_location("integrator_design", ROOT / "designs/integrator.py")
    design = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(design)
    description = dataclasses.replace(design.cfb_array(), guard_ring=False)
    drawing = layout.draw_mim_array(arrays.place(description))
    path = tmp_path / "cfb_array.gds"
    layout.write_gds(drawing, path)
    code, text = run(capsys, path)
    assert code == 1
    assert "guard ring missing around MiM region" in text


# ---- the compiler's test list ---------------------------------------------------------

CASES = ROOT / "tests/cases/mim_arrays.py"
_cases_spec = importlib.util.spec_from_file_location("mim_arrays", CASES)
listed = importlib.util.module_from_spec(_cases_spec)
_cases_spec.loader.exec_module(listed)


@pytest.fixture(scope="module")
def built_list(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, "-m", "fumarole", "build", "--design", str(CASES), "--out", str(out)],
                   cwd=ROOT, env=env(), check=True, capture_output=True)
    return out / "gds"


@pytest.mark.parametrize("cell", sorted(listed.ARRAYS))
def test_listed_array_passes(built_list, cell, capsys):
    code, text = run(capsys, built_list / f"{cell}.gds")
    assert code == 0, text
    assert MISSING not in text
    lines = region_lines(text)
    assert len(lines) == 1 and f"{cell}: MiM region" in lines[0]


@pytest.mark.parametrize("cell", sorted(listed.ARRAYS))
def test_listed_array_without_guard_ring_fails(tmp_path, capsys, cell):
    description = dataclasses.replace(listed.ARRAYS[cell](), guard_ring=False)
    path = tmp_path / f"{cell}.gds"
    layout.write_gds(layout.draw_mim_array(arrays.place(description)), path)
    code, text = run(capsys, path)
    assert code == 1
    assert "guard ring missing around MiM region" in text


def _resistor_chain(path: Path, marked: bool) -> Path:
    """tests/cases/res_arrays.py's res_vicm, vicm to vssa through its segments;
    unmarked, the segments between the two dummies at each end are plain poly."""
    from fumarole import cli
    spec = importlib.util.spec_from_file_location("res_arrays", ROOT / "tests/cases/res_arrays.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    drawing, _, _ = cli.compile_views(module.res_vicm(), "tests/test_guard.py")
    if not marked:
        markers = sorted((s for s in drawing.shapes if s.layer == "polyres"), key=lambda s: s.x1)
        inner = {id(s) for s in markers[2:-2]}
        drawing.shapes = [s for s in drawing.shapes if id(s) not in inner]
    layout.write_gds(drawing, path)
    return path


def test_resistor_body_joins_no_nets(tmp_path, capsys):
    code, text = run(capsys, _resistor_chain(tmp_path / "chain.gds", marked=True))
    assert code == 0
    assert "resistor region" in text and "closed p+ ring on vssa" in text


def test_plain_poly_joins_the_ring_to_its_far_end(tmp_path, capsys):
    code, text = run(capsys, _resistor_chain(tmp_path / "poly.gds", marked=False))
    assert code == 1
    assert "guard ring on nets vicm, vssa (shorted)" in text
