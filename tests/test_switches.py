"""CDS integrator switch sizing."""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from fumarole import cmfb_prediction, devices, simulate, switches

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def sized(integrator_switches):
    return integrator_switches


@pytest.fixture(scope="module")
def corners():
    return simulate.corners()


@pytest.fixture(scope="module")
def typical(corners):
    return next(c for c in corners if c.process == "tt")


# ---- description -----------------------------------------------------------

def test_description_round_trips_through_json(sized, tmp_path):
    path = tmp_path / "cds_switches.json"
    path.write_text(switches.to_json(sized.description))
    assert switches.from_json(path) == sized.description


def test_missing_description_fails(tmp_path):
    with pytest.raises(switches.SizingError, match="can't read"):
        switches.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("change, message", [
    (lambda d: "{", "can't read"),
    (lambda d: "[1, 2]", "garbled"),
    (lambda d: json.dumps({k: v for k, v in d.items() if k != "roles"}), "garbled"),
    (lambda d: json.dumps({**d, "roles": {**d["roles"], "hold": {"w_nfet": 1.0}}}), "garbled"),
    (lambda d: json.dumps({**d, "roles": {**d["roles"], "hold": {**d["roles"]["hold"], "w_pfet": 0.41}}}),
     "under 0.42"),
    (lambda d: json.dumps({**d, "roles": {**d["roles"], "hold": {**d["roles"]["hold"], "w_nfet": "wide"}}}),
     "no number"),
    (lambda d: json.dumps({**d, "roles": {r: g for r, g in d["roles"].items() if r != "drive"}}), "roles"),
    (lambda d: json.dumps({**d, "cell": "cmfb"}), "not cds_integrator"),
])
def test_garbled_description_fails_with_a_message(sized, tmp_path, change, message):
    data = json.loads(switches.to_json(sized.description))
    path = tmp_path / "cds_switches.json"
    path.write_text(change(data))
    with pytest.raises(switches.SizingError, match=message):
        switches.from_json(path)


def test_width_under_the_least_is_refused_on_writing(sized):
    roles = {**sized.description.roles, "reset": switches.Gate(0.41, 0.42, 0.5, 0.35)}
    with pytest.raises(switches.SizingError, match="reset: nfet W = 0.41 um is under 0.42"):
        switches.to_json(switches.Description(switches.CELL, roles))


# ---- topology --------------------------------------------------------------

def test_topology_of_the_design_holds_every_role(sized):
    roles = {s[4] for s in sized.switches}
    print(f"{len(sized.switches)} gates in roles {', '.join(sorted(roles))}")
    assert roles == set(switches.ROLES)


def test_topology_without_a_role_fails(sized):
    without = tuple(s for s in sized.switches if s[4] != "drive")
    with pytest.raises(switches.SizingError, match="roles"):
        switches.check_topology(without)


def test_topology_sealing_another_node_fails(sized):
    moved = tuple(("hold_p", "ota_inn", "cfb_p_top", s[3], s[4]) if s[0] == "hold_p" else s
                  for s in sized.switches)
    with pytest.raises(switches.SizingError, match="hold of half p seals"):
        switches.check_topology(moved)


def test_garbled_topology_fails():
    with pytest.raises(switches.SizingError, match="no SWITCHES"):
        switches.check_topology(None)


def test_missing_design_fails(tmp_path):
    with pytest.raises(switches.SizingError, match="design not found"):
        switches.design(tmp_path)


def test_design_without_switches_fails(tmp_path):
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs/integrator.py").write_text("HOLD_UNIT_F = 0.5e-12\n")
    with pytest.raises(switches.SizingError, match="no SWITCHES"):
        switches.topology(switches.design(tmp_path))


# ---- requirements ----------------------------------------------------------

@pytest.mark.parametrize("role", switches.SIZED)
def test_each_role_meets_at_its_width_and_misses_one_step_down(sized, corners, role):
    w = sized.description.roles[role].w_nfet
    figures = [sized.figure(c, role) for c in corners]
    tightest = switches.worst(figures, "excess")
    print(f"{role} at {w:.2f} um: tightest at {tightest.corner}, {tightest.text()}")
    assert all(f.meets for f in figures)
    if w <= switches.MIN_W:
        assert w == switches.MIN_W
        return
    narrower = switches.gate(round(w - switches.W_STEP, 2))
    missed = switches.worst([sized.figure(c, role, narrower) for c in corners], "excess")
    print(f"{role} at {narrower.w_nfet:.2f} um misses at {missed.corner}: {missed.text()}")
    assert not missed.meets


def test_reset_stays_at_the_least_width(sized):
    g = sized.description.roles["reset"]
    assert (g.w_nfet, g.w_pfet) == (switches.MIN_W, switches.MIN_W)
    assert any("reset" in note and "first two periods" in note for note in sized.description.notes)


@pytest.mark.parametrize("kind, factor, meets", [
    ("settle", 1.0, True), ("settle", 1.0 + 1e-9, False),
    ("pole", 1.0, True), ("pole", 1.0 - 1e-9, False),
])
def test_figure_just_past_its_limit_misses(kind, factor, meets):
    limit = 250e-9 if kind == "settle" else 10e6
    f = switches.Figure("x", "tt", 1e3, 0.4, 1e-12, factor * limit, limit, kind)
    assert f.meets is meets


@pytest.mark.parametrize("values", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_worst_resistance_over_voltages_in_both_orders(values):
    voltages = np.array([0.4, 0.5])
    ohm, at_v = switches.least_conductance(np.array(values), voltages, "gate")
    assert ohm == pytest.approx(1e6)
    assert at_v == voltages[values.index(1e-6)]


def test_gate_that_passes_nothing_fails():
    with pytest.raises(switches.SizingError, match="passes nothing at 0.700 V"):
        switches.least_conductance(np.array([1e-6, 0.0]), np.array([0.6, 0.7]), "gate")


@pytest.mark.parametrize("order", [(1.2, 0.9), (0.9, 1.2)])
def test_worst_over_corners_in_both_orders(order):
    rows = [switches.Figure("sample", f"c{n}", 1e3, 0.4, 1e-12, excess * 250e-9, 250e-9, "settle")
            for n, excess in enumerate(order)]
    assert switches.worst(rows, "excess").value == pytest.approx(1.2 * 250e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(switches.SizingError, match="no rows"):
        switches.worst([], "excess")


def test_worst_resistance_is_the_largest_of_each_voltage(sized, typical):
    g = sized.description.roles["integrate"]
    tables = sized.tables(typical.name)
    each = [switches.on_resistance(g, tables, typical.vdd, v)
            for v in sized.voltages(typical, "integrate")]
    ohm, at_v = sized.resistance(typical, "integrate", g)
    print(f"integrate at tt: {ohm / 1e3:.2f} kohm at {at_v:.3f} V, pointwise {max(each) / 1e3:.2f}")
    assert ohm == pytest.approx(max(each), rel=1e-9)


# ---- hand calculations -----------------------------------------------------

def test_on_resistance_against_the_chord_at_50_mv(sized, typical):
    # sample at tt, passing vicm: each device's Id / VDS at 50 mV across
    g = sized.description.roles["sample"]
    tables = sized.tables(typical.name)
    v, vdd = sized.loading(typical).vicm, typical.vdd
    n = tables["nfet"].at(g.l_nfet, vdd - v + 0.025, 0.05, v - 0.025).id / 0.05
    p = tables["pfet"].at(g.l_pfet, v + 0.025, 0.05, vdd - v - 0.025).id / 0.05
    hand = 1.0 / (g.w_nfet * n + g.w_pfet * p)
    engine = switches.on_resistance(g, tables, vdd, v)
    print(f"sample at tt, {v:.3f} V: {engine / 1e3:.2f} kohm, chord {hand / 1e3:.2f} kohm")
    assert engine == pytest.approx(hand, rel=0.15)


def test_injected_charge_against_the_square_law(sized, typical):
    # hold at tt, passing vicm: W L Cox (VGS - Vt) / 2 of each device
    g = sized.description.roles["hold"]
    tables = sized.tables(typical.name)
    v, vdd = sized.loading(typical).vicm, typical.vdd
    hand = 0.0
    for kind, sign, vgs, vsb in (("nfet", -1, vdd - v, v), ("pfet", 1, v, vdd - v)):
        w, l = getattr(g, f"w_{kind}"), getattr(g, f"l_{kind}")
        overdrive = max(0.0, vgs - cmfb_prediction.threshold(tables[kind], l, vsb))
        hand += sign * w * l * switches.oxide(tables[kind], l) * overdrive / 2
    centre = len(sized.voltages(typical, "hold")) // 2
    assert sized.voltages(typical, "hold")[centre] == pytest.approx(v)
    engine = 0.5 * (g.w_pfet * sized.charge_per_um(typical, "hold", "pfet", g.l_pfet)[centre]
                    - g.w_nfet * sized.charge_per_um(typical, "hold", "nfet", g.l_nfet)[centre])
    print(f"hold at tt, {v:.3f} V: {engine * 1e18:.0f} aC, square law {hand * 1e18:.0f} aC")
    assert engine == pytest.approx(hand, rel=0.3)


def test_oxide_lies_near_the_kits(sized, typical):
    # toxe = 4.148 nm gives 8.3 fF/um2 on the drawn area; the effective area is less
    for kind in devices.DEVICES:
        cox = switches.oxide(sized.tables(typical.name)[kind], getattr(switches.gate(1.0), f"l_{kind}"))
        print(f"{kind}: Cox {cox * 1e15:.2f} fF/um2")
        assert 6e-15 < cox < 9e-15


def test_offset_of_least_gates_by_hand(sized, typical):
    least = switches.draft({role: switches.MIN_W for role in switches.ROLES})
    o = sized.offset(typical, least)
    print(f"least gates at tt: holding a channel {', '.join(o.counted)}; 3 sigma {o.three_sigma_af:.1f} aF")

    # only the nfets conduct at vicm; each leaves half of Cox W L dVt
    assert o.counted == ("sample nfet", "hold nfet", "integrate nfet")
    one = 0.5 * o.cox["nfet"] * o.avt["nfet"] * math.sqrt(switches.MIN_W * 0.5)
    hand = 3.0 * math.sqrt(2.0) * math.sqrt(3.0) * one / (2 * 1.1) * 1e18
    assert o.nominal_af == 0.0
    assert o.three_sigma_af == pytest.approx(hand, rel=1e-9)


def test_network_weights_of_the_input(sized, typical):
    # a charge on the OTA input counts 2 + (1.5 pF + 200 fF) / 2 pF
    load = sized.loading(typical)
    assert load.input_weight == pytest.approx(2.0 + 1.7 / 2.0, rel=1e-6)
    shares = switches.shares(load, network=True)
    assert shares == {"sample": 0.0, "hold": pytest.approx(0.5 * 3.85, rel=1e-6), "integrate": 0.5}
    assert switches.shares(load) == {"sample": 0.5, "hold": 0.5, "integrate": 0.5}


def test_injection_sums_opposite_signs(sized, typical):
    q = sized.injection(typical)
    print(f"tt: {', '.join(f'{r} {c * 1e18:.0f} aC' for r, c in q.charges.items())}; half {q.half_c * 1e18:.0f} aC")
    assert q.half_c == pytest.approx(sum(q.charges.values()))
    assert all(c < 0 for c in q.charges.values())


# ---- settling --------------------------------------------------------------

def test_predicted_settling_within_the_limit(sized, corners):
    for c in corners:
        t = switches.predicted_settling(sized, c)
        own = sized.loading(c).prediction.settling.total_s
        print(f"{c.name}: OTA {own * 1e6:.3f} us, with the integrate gate {t * 1e6:.3f} us")
        assert 0.5 * own < t < 2.5e-6


# ---- refusal ---------------------------------------------------------------

@pytest.mark.sizes
def test_sizing_refuses_a_share_no_gate_meets(monkeypatch):
    monkeypatch.setattr(switches, "SETTLE_SHARE", 1e-3)
    with pytest.raises(switches.SizingError, match=r"ss_cold: sample: no gate up to W = 8 um meets "
                                                   r"its requirement: ln\(1000\) tau .* at most +5.0 ns"):
        switches.size()


@pytest.mark.parametrize("role, name, value, message", [
    ("hold", "POLE_RATIO", 1000.0, r"hold: no gate up to W = 8 um .* pole"),
    ("integrate", "POLE_RATIO", 1000.0, r"integrate: no gate up to W = 8 um .* pole"),
    ("drive", "PLATE_F", 1e-10, r"drive: no gate up to W = 8 um .* ln\(1000\) tau"),
])
def test_each_role_refuses_a_requirement_no_gate_meets(sized, corners, monkeypatch, role, name,
                                                       value, message):
    monkeypatch.setattr(switches, name, value)
    with pytest.raises(switches.SizingError, match=message):
        switches.least_width(sized, role, corners)


# ---- report ----------------------------------------------------------------

def test_report_names_every_role_and_corner(sized, corners):
    text = switches.report(sized, corners)
    print(text)
    for role in switches.ROLES:
        assert f"\n{role:<10} " in text
    for c in corners:
        assert f"\n{c.name:<8} " in text
    assert "3 sigma" in text and "NO" not in text
