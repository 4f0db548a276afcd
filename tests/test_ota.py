"""OTA sizing, description and netlist."""

from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest

from fumarole import cmfb_prediction, ota, ota_cell, ota_prediction, simulate

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/ota.sp"


@pytest.fixture(scope="module")
def sized(integrator_ota):
    return integrator_ota


@pytest.fixture(scope="module")
def sized_second(second_ota):
    return second_ota


@pytest.fixture(scope="module")
def corners():
    return simulate.corners()


def test_unknown_design_fails():
    with pytest.raises(ota_cell.SizingError, match="unknown design"):
        ota.need("nokit")


def test_the_loop_asks_the_largest_packet(sized):
    # Vs (Cs1 + Cs2) / CFB on each output: 1.1 V x 200 fF / 9.55 pF, twice
    assert sized.need.step_v == pytest.approx(2 * 1.1 * 200e-15 / 9.5493e-12, rel=1e-3)


@pytest.mark.parametrize("design", ["integrator", "ota2"])
def test_pair_fingers_are_a_multiple_of_sixteen(design, sized, sized_second):
    sizing = sized if design == "integrator" else sized_second
    for name in ("pair_p", "pair_n"):
        assert sizing.description.transistor(name).fingers % 16 == 0


@pytest.mark.parametrize("design", ["integrator", "ota2"])
def test_every_corner_within_the_limits_with_margin(design, sized, sized_second, corners):
    sizing = sized if design == "integrator" else sized_second
    n = sizing.need
    for c in corners:
        pr = sizing.prediction(c)
        print(f"{design} {c.name}: gain {pr.op.gain_db:.1f} dB, noise {pr.op.noise * 1e9:.1f} nV, "
              f"settling {pr.settling.total_s * 1e6:.2f} us, current {pr.current_a * 1e6:.2f} uA")
        assert pr.op.gain_db >= n.gain_db_min + 3
        assert pr.op.noise <= ota.NOISE_MARGIN * n.noise_max
        assert pr.settling.total_s <= n.settle_s
        assert pr.current_a <= n.current_max_a
        assert pr.op.swing_vpp >= n.swing_vpp
        assert pr.cm.pm_deg >= ota.CM_PM_TARGET
        assert pr.cm.recover_v <= ota.CM_RECOVER_MAX_V


def test_json_round_trip(sized, tmp_path):
    path = tmp_path / "ota.json"
    path.write_text(ota_cell.to_json(sized.description))
    assert ota_cell.from_json(path) == sized.description


def test_missing_description_fails(tmp_path):
    with pytest.raises(ota_cell.SizingError, match="not found"):
        ota_cell.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("change, message", [
    (lambda d: "{", "garbled"),
    (lambda d: json.dumps({**d, "ports": ["inp", "inn"]}), "ports"),
    (lambda d: json.dumps({k: v for k, v in d.items() if k != "transistors"}), "garbled"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][0], "fingers": 0}]}), "whole number"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][0], "fingers": 2.5}]}), "whole number"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][0], "w": 0.4}]}), "under 0.42"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][3], "l": 0.3}]}), "under 0.35"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][0], "kind": "nmos"}]}), "kind"),
    (lambda d: json.dumps({**d, "transistors": [{**d["transistors"][0], "gate": "a b"}]}), "garbled net"),
    (lambda d: json.dumps({**d, "transistors": [d["transistors"][0]] * 2}), "named twice"),
])
def test_garbled_description_fails(sized, tmp_path, change, message):
    data = json.loads(ota_cell.to_json(sized.description))
    path = tmp_path / "ota.json"
    path.write_text(change(data))
    with pytest.raises(ota_cell.SizingError, match=message):
        ota_cell.from_json(path)


def test_netlist_holds_every_device(sized):
    text = ota_cell.spice(sized.description)
    assert f".subckt ota {' '.join(ota_cell.PORTS)}" in text
    d = sized.description
    for t in d.transistors:
        assert re.search(rf"^x{t.name} {t.drain} {t.gate} {t.source} {t.body} \S+ "
                         rf"w={t.w:g} l={t.l:g} m={t.fingers} mult={t.fingers}$", text, re.M)
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 2
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == 3


def test_miller_capacitor_top_plate_on_the_first_stage(sized):
    # capm away from the substrate on the high-impedance side of the resistor
    for c in sized.description.capacitors:
        assert c.top in ("zp", "zn") and c.bottom in ("outp", "outn")


def test_bench_holds_the_description_values(sized):
    text = BENCH.read_text()
    found = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", text, re.M).group(1)))
    d = sized.description
    assert float(found["ibias"]) == pytest.approx(d.ibias_a, rel=1e-9)
    assert float(found["vcm"]) == pytest.approx(d.vcm, rel=1e-9)
    assert "vicm" not in found
    assert float(found["cload"]) == pytest.approx(d.cload_f, rel=1e-9)


def test_committed_description_netlists_to_the_sized_one(sized):
    committed = ota_cell.from_json(ROOT / "designs/ota.json")
    assert ota_cell.spice(committed) == ota_cell.spice(sized.description)


def test_a_missing_device_fails_the_prediction(sized, corners):
    d = sized.description
    broken = dataclasses.replace(d, transistors=tuple(t for t in d.transistors if t.name != "tail"))
    with pytest.raises(ota_cell.SizingError, match="no transistor tail"):
        ota_prediction.predict(broken, sized.need, corners[0], sized.tables(corners[0].name))


def test_resistor_follows_its_corner():
    value = ota_cell.resistor_value
    assert value(5.0, "high") > value(5.0, "nom") > value(5.0, "low")


@pytest.mark.sizes
@pytest.mark.parametrize("factor, refused", [(0.99, True), (1.01, False)])
def test_current_share_just_past_and_inside(sized, corners, monkeypatch, factor, refused):
    # the same sizing against a share just under and just over its current
    worst = max(sized.prediction(c).current_a for c in corners)
    original = ota.need

    def tight(design, root=ota.ROOT):
        return dataclasses.replace(original(design, root), current_max_a=factor * worst)

    monkeypatch.setattr(ota, "need", tight)
    if refused:
        with pytest.raises(ota_cell.SizingError, match="over its share"):
            ota.size("integrator")
    else:
        assert ota.size("integrator").description == sized.description


@pytest.mark.sizes
def test_a_gain_limit_out_of_reach_is_refused(monkeypatch):
    original = ota.need

    def greedy(design, root=ota.ROOT):
        return dataclasses.replace(original(design, root), gain_db_min=90.0)

    monkeypatch.setattr(ota, "need", greedy)
    with pytest.raises(ota_cell.SizingError, match="predicted gain .* misses its limit"):
        ota.size("integrator")


def _reversed(d: ota_cell.Description) -> ota_cell.Description:
    """The first-stage loads gated by vcmfb: the wrong sign of the second review."""
    loads = {"load_p", "load_n"}
    return dataclasses.replace(d, transistors=tuple(
        dataclasses.replace(t, gate="vcmfb") if t.name in loads else t for t in d.transistors))


def test_sign_check_on_both_signs(sized):
    d = sized.description
    print("vcmfb through the inverting mirror lowers the outputs; on the loads it raises them")
    assert ota_prediction.cm_sign(d) == -1
    assert ota_prediction.cm_sign(_reversed(d)) == 1

    # the tail gated by vcmfb in place of the mirror raises them too
    gates = {"tail": "vcmfb", "cm_control": "vssa"}
    tail = dataclasses.replace(d, transistors=tuple(
        dataclasses.replace(t, gate=gates[t.name]) if t.name in gates else t for t in d.transistors))
    assert ota_prediction.cm_sign(tail) == 1


@pytest.mark.parametrize("change, message", [
    (lambda t: dataclasses.replace(t, gate="vbp") if t.name == "cm_control" else t, "reaches no output"),
    (lambda t: dataclasses.replace(t, gate="vcmfb") if t.name == "load_p" else t, "both signs|apart"),
])
def test_sign_check_refuses_a_broken_path(sized, change, message):
    d = sized.description
    broken = dataclasses.replace(d, transistors=tuple(change(t) for t in d.transistors))
    with pytest.raises(ota_cell.SizingError, match=message):
        ota_prediction.cm_sign(broken)


@pytest.mark.sizes
def test_sizing_refuses_the_reversed_sign(monkeypatch):
    original = ota._draft

    def reversed_draft(*args, **kwargs):
        return _reversed(original(*args, **kwargs))

    monkeypatch.setattr(ota, "_draft", reversed_draft)
    with pytest.raises(ota_cell.SizingError, match="would latch"):
        ota.size("integrator")


def test_reversed_sign_predicts_a_failing_loop(sized, corners):
    d = _reversed(sized.description)
    for c in corners:
        cm = ota_prediction.predict(d, sized.need, c, sized.tables(c.name)).cm
        print(f"{c.name}: reversed sign, loop gain {cm.dc_gain:.3g}, margin {cm.pm_deg:.1f} degrees")
        assert cm.dc_gain < 0
        assert cm.pm_deg < 0
        assert cm.recover_v == float("inf")


@pytest.mark.parametrize("design", ["integrator", "ota2"])
def test_replica_current_is_counted(design, sized, sized_second, corners):
    sizing = sized if design == "integrator" else sized_second
    for c in corners:
        currents = sizing.prediction(c).op.currents
        print(f"{design} {c.name}: replica {currents['replica'] * 1e6:.3f} uA, "
              f"vicm {currents['vicm'] * 1e6:.3f} uA of {currents['total'] * 1e6:.3f} uA")
        # the replica's tail and its two sources, each near a unit of ibias
        assert currents["replica"] > 1.5 * sizing.description.ibias_a
        assert currents["vicm"] > 0.5 * sizing.description.ibias_a
        parts = sum(v for k, v in currents.items() if k != "total")
        assert currents["total"] == pytest.approx(parts, rel=1e-12)


def test_replica_lost_fails_the_prediction(sized, corners):
    d = sized.description
    broken = dataclasses.replace(d, transistors=tuple(t for t in d.transistors if t.name != "replica_feed"))
    with pytest.raises(ota_cell.SizingError, match="no transistor replica_feed"):
        ota_prediction.predict(broken, sized.need, corners[0], sized.tables(corners[0].name))


@pytest.mark.parametrize("design", ["integrator", "ota2"])
def test_vicm_inside_the_window_at_every_corner(design, sized, sized_second, corners):
    sizing = sized if design == "integrator" else sized_second
    found = {}
    for c in corners:
        op = sizing.prediction(c).op
        found[c.name] = op.vicm
        print(f"{design} {c.name}: vicm {op.vicm:.3f} V in {op.window[0]:.3f} to {op.window[1]:.3f} V")
        assert op.window[0] + ota.VICM_MARGIN <= op.vicm <= op.window[1] - ota.VICM_MARGIN

    # made by a resistor: high at the high-resistance corners, low at the low
    assert found["ss_hot"] > found["tt"] > found["ff_hot"]


@pytest.mark.parametrize("factor, inside", [(0.99, True), (1.01, False)])
def test_vicm_margin_just_inside_and_just_past(sized, corners, factor, inside):
    ops = [sized.prediction(c).op for c in corners]
    room = min(min(op.vicm - op.window[0], op.window[1] - op.vicm) for op in ops)
    assert all(ota_prediction.vicm_inside(op, factor * room) for op in ops) is inside


def test_vicm_room_picks_the_nearer_edge():
    # the least room is the nearer edge's, from either side
    low = dataclasses.replace(_stub_op(), vicm=0.20, window=(0.10, 0.90))
    high = dataclasses.replace(_stub_op(), vicm=0.80, window=(0.10, 0.90))
    assert ota_prediction.vicm_inside(low, 0.099) and not ota_prediction.vicm_inside(low, 0.101)
    assert ota_prediction.vicm_inside(high, 0.099) and not ota_prediction.vicm_inside(high, 0.101)


def _stub_op() -> ota_prediction.Operating:
    fields = {f.name: 0.0 for f in dataclasses.fields(ota_prediction.Operating)}
    fields.update(corner="stub", currents={}, voltages={}, points={}, window=(0.0, 1.0))
    return ota_prediction.Operating(**fields)


@pytest.mark.sizes
def test_common_mode_margin_out_of_reach_is_refused(monkeypatch):
    monkeypatch.setattr(ota, "CM_PM_TARGET", 85.0)
    with pytest.raises(ota_cell.SizingError, match="no common-mode path keeps 85 degrees"):
        ota.size("integrator")


def test_feed_is_the_widest_that_keeps_the_margin(sized, corners):
    d = sized.description
    width = d.transistor("cm_feed").w
    units = d.transistor("cm_diode").fingers
    wider = [w for w in ota.FEED_WIDTHS if w > width]
    print(f"diode units {units}, feed {width:g} um; wider feeds {wider}")
    for w in wider:
        trial = dataclasses.replace(d, transistors=tuple(
            dataclasses.replace(t, w=w) if t.name in ("cm_feed", "replica_feed") else t
            for t in d.transistors))
        margin = min(ota_prediction.predict(trial, sized.need, c, sized.tables(c.name)).cm.pm_deg
                     for c in corners)
        print(f"feed {w:g} um: least margin {margin:.1f} degrees")
        assert margin < ota.CM_PM_TARGET


def test_engine_constants_match_the_own_rows():
    rows = {r["name"]: r for r in ota.spec.load_toml(ROOT / "signoff/integrator.toml")["spec"]}
    assert rows["cm_loop_pm"]["min"] == ota.CM_PM_MIN
    assert rows["cm_recover"]["max"] * 1e-3 == pytest.approx(ota.CM_RECOVER_MAX_V)

    # the bench judges the recovery at the end of the engine's last period
    text = BENCH.read_text()
    period = float(re.search(r"^\.param period=(\d+)u", text, re.M).group(1))
    judged = float(re.search(r"find vocm at=([\d.]+)u", text).group(1))
    assert round(judged / period) == ota_prediction.RECOVER_PERIODS
    assert judged < ota_prediction.RECOVER_PERIODS * period


def test_vcmfb_within_the_cmfb_switches_range(sized, corners):
    # the cmfb's switches are sized for vcmfb and vcmfb_ref in this range
    middle, spread = cmfb_prediction.VCMFB_V, cmfb_prediction.VCMFB_SPREAD_V
    low, high = middle - spread, middle + spread
    for c in corners:
        op = sized.prediction(c).op
        print(f"{c.name}: vcmfb {op.vcmfb:.3f} V, vcmfb_ref {op.vcmfb_ref:.3f} V in {low:.2f} to {high:.2f} V")
        assert low <= op.vcmfb <= high and low <= op.vcmfb_ref <= high
