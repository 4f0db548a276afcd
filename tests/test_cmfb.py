"""SC CMFB sizing, description and netlist."""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from fumarole import arrays, cli, cmfb, cmfb_cell, cmfb_prediction, devices, netlist, ota, simulate

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sized(cmfb_switches):
    return cmfb_switches


@pytest.fixture(scope="module")
def corners():
    return simulate.corners()


@pytest.fixture(scope="module")
def placement():
    return arrays.place(cli.load_design(ROOT, "integrator").cmfb_caps())


@pytest.fixture(scope="module")
def text(sized, placement):
    return cmfb_cell.spice(sized.description, placement)


def devices_of(text: str) -> dict[str, list[str]]:
    """Each transistor line of the cmfb subcircuit: name -> d g s b model."""
    body = text.split(".subckt cmfb ", 1)[1]
    found = {}
    for line in body.splitlines():
        words = line.split()
        if words and words[0].startswith("xphase"):
            found[words[0][1:]] = words[1:6]
    return found


# ---- description -----------------------------------------------------------

def test_description_round_trips_through_json(sized, tmp_path):
    path = tmp_path / "cmfb.json"
    path.write_text(cmfb_cell.to_json(sized.description))
    assert cmfb_cell.from_json(path) == sized.description


def test_missing_description_fails(tmp_path):
    with pytest.raises(cmfb_cell.SizingError, match="not found"):
        cmfb_cell.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("change, message", [
    (lambda d: "{", "garbled"),
    (lambda d: "[1, 2]", "garbled"),
    (lambda d: json.dumps({**d, "ports": list(reversed(d["ports"]))}), "ports"),
    (lambda d: json.dumps({k: v for k, v in d.items() if k != "transistors"}), "garbled"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][0], "w": 0.4}]
                           + d["transistors"][1:]}), "under 0.42"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][0], "gate": "clock"}]
                           + d["transistors"][1:]}), "no port or node"),
    (lambda d: json.dumps({**d, "transistors": d["transistors"][1:]}), "no transistor phase1_outp_nfet"),
])
def test_garbled_description_fails_with_a_message(sized, tmp_path, change, message):
    data = json.loads(cmfb_cell.to_json(sized.description))
    path = tmp_path / "cmfb.json"
    path.write_text(change(data))
    with pytest.raises(cmfb_cell.SizingError, match=message):
        cmfb_cell.from_json(path)


def test_committed_description_is_the_sized_one(sized):
    assert cmfb_cell.from_json(ROOT / "designs/cmfb.json") == sized.description


# ---- netlist ---------------------------------------------------------------

def test_netlist_holds_the_ports_twelve_transistors_and_the_caps(text, placement):
    print(f"cmfb: {len(devices_of(text))} transistors and {placement.array.cell}")
    assert f"\n.subckt cmfb {' '.join(cmfb_cell.PORTS)}\n" in text
    assert cmfb_cell.PORTS == ("outp", "outn", "vcmfb", "vcm", "vcmfb_ref", "ph1", "ph1_b", "ph2",
                          "ph2_b", "vdda", "vssa")
    assert len(devices_of(text)) == 12
    assert f"\nxcaps {' '.join(netlist.ports_of(placement))} cmfb_caps\n" in text

    # the caps' subcircuit comes first, as the compiler writes it
    assert text.startswith(netlist.mim_array_spice(placement, cmfb_cell.CAPS_GENERATOR))


@pytest.mark.parametrize("gate, clock, plates", [
    ("phase1_outp", "ph1", {"switched_p", "outp"}),
    ("phase1_outn", "ph1", {"switched_n", "outn"}),
    ("phase1_top", "ph1", {"switched_top", "vcmfb"}),
    ("phase2_vcm_p", "ph2", {"switched_p", "vcm"}),
    ("phase2_vcm_n", "ph2", {"switched_n", "vcm"}),
    ("phase2_top", "ph2", {"switched_top", "vcmfb_ref"}),
])
def test_each_switch_takes_its_phase_and_joins_its_nodes(text, gate, clock, plates):
    found = devices_of(text)
    n, p = found[f"{gate}_nfet"], found[f"{gate}_pfet"]
    print(f"{gate}: nfet {' '.join(n)}, pfet {' '.join(p)}")
    assert n[1] == clock and n[3] == "vssa" and n[4] == devices.DEVICES["nfet"]
    assert p[1] == f"{clock}_b" and p[3] == "vdda" and p[4] == devices.DEVICES["pfet"]
    assert {n[0], n[2]} == plates and {p[0], p[2]} == plates


def test_caps_array_is_four_direct_units_on_four_columns(placement):
    members = {m.name: (m.top, m.bottom, m.group) for m in placement.array.members}
    assert members == {"sense_p": ("vcmfb", "outp", "sense"), "sense_n": ("vcmfb", "outn", "sense"),
                       "switched_p": ("switched_top", "switched_p", "switched"),
                       "switched_n": ("switched_top", "switched_n", "switched")}
    assert placement.array.unit_f == ota.CMFB_SENSE_F
    assert (placement.rows, placement.cols) == (1, 4)


@pytest.mark.sizes
def test_unequal_sense_and_switched_capacitors_are_refused(monkeypatch):
    monkeypatch.setattr(ota, "CMFB_SWITCHED_F", 2 * ota.CMFB_SENSE_F)
    with pytest.raises(cmfb_cell.SizingError, match="one unit"):
        cmfb.size()
    with pytest.raises(arrays.DescriptionError, match="one unit"):
        cli.load_design(ROOT, "integrator").cmfb_caps()


# ---- sizing ----------------------------------------------------------------

def test_every_corner_settles_and_keeps_the_budget(sized, corners):
    for c in corners:
        f = sized.figures(c)
        print(f"{c.name}: R bottom {f.bottom_ohm / 1e3:.1f} kohm, R top {f.top_ohm / 1e3:.1f} kohm, "
              f"settle {f.settle_s * 1e9:.1f} ns, shift {f.shift_v * 1e3:.3f} mV")
        assert f.settle_s <= sized.settle_limit_s
        assert f.shift_v <= cmfb.INJECTION_BUDGET_V


def test_bottom_width_is_the_least_that_settles(sized, corners):
    d = sized.description
    top_w, bottom_w = d.gate_width("phase1_top"), d.gate_width("phase1_outp")
    narrower = cmfb_cell.draft(top_w, round(bottom_w - cmfb.W_STEP, 2))
    slowest = cmfb.worst([sized.figures(c, narrower) for c in corners], "settle_s")
    print(f"{bottom_w - cmfb.W_STEP:.2f} um settles in {slowest.settle_s * 1e9:.1f} ns at {slowest.corner}")
    assert slowest.settle_s > sized.settle_limit_s


@pytest.mark.sizes
@pytest.mark.parametrize("factor, refused", [(0.99, True), (1.01, False)])
def test_injection_budget_just_past_refuses_and_just_inside_passes(sized, corners, monkeypatch,
                                                                   factor, refused):
    shift = cmfb.worst([sized.figures(c) for c in corners], "shift_v").shift_v
    monkeypatch.setattr(cmfb, "INJECTION_BUDGET_V", factor * shift)
    print(f"budget {factor * shift * 1e3:.3f} mV against {shift * 1e3:.3f} mV")
    if refused:
        with pytest.raises(cmfb_cell.SizingError, match=r"ff_hot: the vcmfb switch .* mV budget"):
            cmfb.size()
    else:
        assert cmfb.size().description.transistors == sized.description.transistors


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_takes_the_larger_of_two_in_both_orders(order):
    rows = [cmfb_prediction.CornerFigures(f"c{n}", 0, 0, 0, 0, 0, 0, float(n), 0, 0) for n in order]
    assert cmfb.worst(rows, "settle_s").corner == "c2"


def test_worst_of_nothing_fails():
    with pytest.raises(cmfb_cell.SizingError, match="no rows"):
        cmfb.worst([], "settle_s")


# ---- a second simulation ---------------------------------------------------

def test_on_resistance_at_mid_rail_against_ngspice(sized, tmp_path):
    # one bottom-plate gate at tt with 10 mV across it, centred on 0.7 V
    c = simulate.corner("tt")
    v = 0.7
    d = sized.description
    lines = ["* one transmission gate with 10 mV across it", simulate.header(c).rstrip(),
             f"vhigh vhigh 0 {c.vdd:g}", f"va a 0 dc {v + 0.005:g}", f"vb b 0 dc {v - 0.005:g}"]
    for t in (d.transistor("phase1_outp_nfet"), d.transistor("phase1_outp_pfet")):
        gate, body = ("vhigh", "0") if t.kind == "nfet" else ("0", "vhigh")
        lines.append(f"x{t.name} a {gate} b {body} {devices.DEVICES[t.kind]} w={t.w:g} l={t.l:g} m={t.fingers}")
    lines += [".control", "op", "let r_on = 0.01 / abs(i(va))", "print r_on", ".endc", ".end", ""]
    measured = simulate.figures(simulate.run("\n".join(lines), tmp_path, "gate"), ["r_on"])["r_on"]
    estimate = cmfb_prediction.on_resistance(d, "phase1_outp", sized.tables("tt"), c.vdd, v)
    print(f"tt, 0.7 V: {estimate / 1e3:.2f} kohm from the tables, {measured / 1e3:.2f} kohm in ngspice")
    assert estimate == pytest.approx(measured, rel=0.25)
