"""OTA sizing, description and netlist."""

from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest

from fumarole import cmfb_prediction, loop, ota, ota_cell, ota_prediction, simulate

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


@pytest.mark.parametrize("factor, missed", [(0.99, True), (1.01, False)])
def test_current_share_just_past_and_inside(sized, corners, factor, missed):
    # the same sizing against a share just under and just over its current
    worst = max(corners, key=lambda c: sized.prediction(c).current_a)
    share = factor * sized.prediction(worst).current_a
    tight = dataclasses.replace(sized, need=dataclasses.replace(sized.need, current_max_a=share))
    found = [m for m in ota.misses(tight, corners) if m.limit == "supply current"]
    print(f"share {share * 1e6:.3f} uA: {[m.text for m in found]}")
    assert bool(found) is missed
    if missed:
        assert found[0].corner == worst.name or len(found) > 1


# Each limit of misses() just past and just inside: the predicted figure
# against a bound 1 % to either side of it, read at the sizing's worst corner.
LIMITS = [
    ("gain", "gain_db_min", lambda pr: pr.op.gain_db, min),
    ("noise", "noise_max", lambda pr: pr.op.noise, max),
    ("settling", "settle_s", lambda pr: pr.settling.total_s, max),
    ("swing", "swing_vpp", lambda pr: pr.op.swing_vpp, min),
]


@pytest.mark.parametrize("limit, key, figure, worst", LIMITS, ids=[x[0] for x in LIMITS])
@pytest.mark.parametrize("side", ["past", "inside"])
def test_each_limit_just_past_and_inside(sized, corners, limit, key, figure, worst, side):
    value = worst(figure(sized.prediction(c)) for c in corners)
    # a lower bound is past when above the figure, an upper one when below it
    lower = worst is min
    factor = {("past", True): 1.01, ("past", False): 0.99,
              ("inside", True): 0.99, ("inside", False): 1.01}[(side, lower)]
    tight = dataclasses.replace(sized, need=dataclasses.replace(sized.need, **{key: factor * value}))
    found = [m for m in ota.misses(tight, corners) if m.limit == limit]
    print(f"{limit} bound {factor * value:.4g} against {value:.4g}: {[m.text for m in found]}")
    assert bool(found) is (side == "past")


@pytest.mark.sizes
def test_a_gain_limit_out_of_reach_is_refused(monkeypatch):
    original = ota.need

    def greedy(design, root=ota.ROOT):
        return dataclasses.replace(original(design, root), gain_db_min=90.0)

    monkeypatch.setattr(ota, "need", greedy)
    with pytest.raises(ota.Refused, match=r"gain binds at \w+: best .* dB against at least 90 dB; "
                                          r"pair length: at most 4 um") as refused:
        ota.size("integrator")
    assert refused.value.limit == "gain"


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
    # three candidates keep the test short; each stops at the same margin
    monkeypatch.setattr(ota, "CM_PM_TARGET", 85.0)
    monkeypatch.setattr(ota, "MAX_CANDIDATES", 3)
    with pytest.raises(ota.Refused, match="common-mode margin binds at all: best no path keeps "
                                          "85 degrees") as refused:
        ota.size("integrator")
    assert refused.value.corner == "all"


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


@pytest.mark.parametrize("side", ["past", "inside"])
def test_common_mode_recovery_just_past_and_inside(sized, corners, monkeypatch, side):
    worst = max(sized.prediction(c).cm.recover_v for c in corners)
    monkeypatch.setattr(ota, "CM_RECOVER_MAX_V", (0.99 if side == "past" else 1.01) * worst)
    found = [m for m in ota.misses(sized, corners) if m.limit == "common-mode recovery"]
    print(f"recovery bound {ota.CM_RECOVER_MAX_V * 1e3:.3f} mV against {worst * 1e3:.3f} mV")
    assert bool(found) is (side == "past")


@pytest.mark.parametrize("side", ["past", "inside"])
def test_vicm_window_just_past_and_inside_in_misses(sized, corners, monkeypatch, side):
    ops = [sized.prediction(c).op for c in corners]
    room = min(min(op.vicm - op.window[0], op.window[1] - op.vicm) for op in ops)
    monkeypatch.setattr(ota, "VICM_MARGIN", (1.01 if side == "past" else 0.99) * room)
    found = [m for m in ota.misses(sized, corners) if m.limit == "vicm window"]
    assert bool(found) is (side == "past")


# ---- the search -------------------------------------------------------------

def _attempt(choices, *misses, sizing=None):
    return ota.Attempt(choices, sizing, [ota.Miss(limit, corner, "text", excess)
                                         for limit, corner, excess in misses])


@pytest.mark.parametrize("limit, moved", [
    ("noise", {"pair_l", "thermal_share"}),
    ("gain", {"pair_l"}),
    ("settling", {"stage2_inversion", "settle_share", "slew_share"}),
    ("common-mode recovery", {"cm_rank"}),
    ("vicm window", {"vicm", "stage2_fingers_max", "stage2_inversion"}),
    ("swing", set()),
    ("device tables", set()),
])
def test_each_miss_moves_the_choices_that_act_on_it(sized_second, limit, moved):
    n = sized_second.need
    start = ota.Choices.first(n)
    moves = ota._moves(n, start, _attempt(start, (limit, "tt", 0.1)))
    changed = {f.name for m in moves for f in dataclasses.fields(m)
               if getattr(m, f.name) != getattr(start, f.name)}
    print(f"{limit}: moves {sorted(changed)}")
    assert changed == moved
    # each move changes one choice
    assert all(sum(getattr(m, f.name) != getattr(start, f.name) for f in dataclasses.fields(m)) == 1
               for m in moves)


def test_current_moves_follow_what_sets_the_current(sized_second):
    n = sized_second.need
    start = ota.Choices.first(n)
    worst = max(simulate.corners(), key=lambda c: sized_second.prediction(c).current_a)
    attempt = _attempt(start, ("supply current", worst.name, 0.1), sizing=sized_second)
    currents = sized_second.prediction(worst).op.currents
    changed = {f.name for m in ota._moves(n, start, attempt) for f in dataclasses.fields(m)
               if getattr(m, f.name) != getattr(start, f.name)}
    print(f"tail {currents['tail'] * 1e6:.2f} uA, stage 2 {currents['stage2'] * 1e6:.2f} uA: {sorted(changed)}")
    if currents["tail"] >= currents["stage2"]:
        assert changed == {"ibias_a"}
    else:
        assert changed == {"ibias_a", "settle_share", "slew_share", "stage2_inversion", "p2_ratio"}


def test_a_common_mode_stop_without_a_figure_moves_nothing(sized_second):
    n = sized_second.need
    start = ota.Choices.first(n)
    assert ota._moves(n, start, _attempt(start, ("common-mode recovery", "all", 1.0))) == []


def test_choices_stop_at_their_bounds(sized_second):
    n = sized_second.need
    end = dataclasses.replace(ota.Choices.first(n), pair_l=ota.PAIR_LENGTHS[-1],
                              thermal_share=ota.LEAST_THERMAL_SHARE)
    assert ota._moves(n, end, _attempt(end, ("noise", "tt", 0.1))) == []


@pytest.mark.parametrize("order", [1, -1])
def test_refusal_names_the_least_severe_whole_candidate(sized_second, order):
    n = sized_second.need
    start = ota.Choices.first(n)
    slight = _attempt(start, ("gain", "ss_hot", 0.01), sizing=sized_second)
    heavy = _attempt(dataclasses.replace(start, pair_l=2.0), ("noise", "tt", 0.5), sizing=sized_second)
    stopped = _attempt(dataclasses.replace(start, pair_l=4.0), ("device tables", "all", 0.001))
    text, miss = ota.refusal(n, [slight, heavy, stopped][::order], False)
    print(text)
    assert (miss.limit, miss.corner) == ("gain", "ss_hot")
    assert text.startswith("ota2: gain binds at ss_hot: best text; pair length: at most 1 um")


@pytest.mark.parametrize("order", [1, -1])
def test_refusal_prefers_a_candidate_within_the_current(sized_second, order):
    n = sized_second.need
    start = ota.Choices.first(n)
    over = _attempt(start, ("supply current", "ff_hot", 0.01), sizing=sized_second)
    within = _attempt(dataclasses.replace(start, pair_l=2.0), ("gain", "tt", 0.3), sizing=sized_second)
    assert ota.refusal(n, [over, within][::order], False)[1].limit == "gain"


def test_refusal_over_the_current_names_the_limit_that_sets_it(sized_second, corners):
    # ota2 at a tenth of its current: no share gives the pair or the second stage room
    n = dataclasses.replace(sized_second.need, current_max_a=0.1 * sized_second.need.current_max_a)
    worst = max(corners, key=lambda c: sized_second.prediction(c).current_a)
    attempt = _attempt(ota.Choices.first(n), ("supply current", worst.name, 9.0), sizing=sized_second)
    text, miss = ota.refusal(n, [attempt], True)
    print(text)
    currents = sized_second.prediction(worst).op.currents
    assert miss.limit == ("noise" if currents["tail"] >= currents["stage2"] else "settling")
    assert re.search(r"supply current: 0\.36 uA gives (gm1|a crossover of) at most", text)
    assert text.endswith("(1 candidates tried, the search stopped at 24)")


def test_plain_sizing_is_kept_where_it_meets_every_limit(sized, sized_second, corners):
    for sizing in (sized, sized_second):
        assert ota.misses(sizing, corners) == []
    assert json.loads(ota_cell.to_json(sized_second.description)) == \
        json.loads((ROOT / "designs/ota2.json").read_text())


@pytest.mark.parametrize("design, phrase", [
    ("specs/ota2.txt", "unknown design"),
    ("tests/cases/nokit.toml", "not found"),
    ("tests/cases/9bad.toml", "no cell name"),
])
def test_a_bad_specification_path_fails(design, phrase):
    with pytest.raises(ota_cell.SizingError, match=phrase):
        ota.need(design)


def test_a_garbled_specification_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text((ROOT / "specs/ota2.toml").read_text().replace("settle_pct = 0.1\n", ""))
    with pytest.raises(ota_cell.SizingError, match="missing or garbled key"):
        ota.need(str(path))
    path.write_text("[clock\n")
    with pytest.raises(ota_cell.SizingError, match="not readable as TOML"):
        ota.need(str(path))


def test_a_specification_path_sizes_under_its_stem(tmp_path):
    path = tmp_path / "third.toml"
    path.write_text((ROOT / "specs/ota2.toml").read_text())
    n = ota.need(str(path))
    assert (n.design, n.cell) == ("third", "third")
    assert dataclasses.replace(n, design="ota2", cell="ota2", sources={}) == \
        dataclasses.replace(ota.need("ota2"), sources={})


def test_predicting_under_another_specification_fails(corners):
    d = ota_cell.from_json(ROOT / "designs/ota2.json")
    with pytest.raises(ota_cell.SizingError, match="the specification of low_noise, not of ota2"):
        ota.predictions(d, corners, spec="tests/cases/ota_family/low_noise.toml")


@pytest.mark.parametrize("order", [1, -1])
def test_refusal_reads_a_stopped_draft_over_the_current(sized_second, corners, order):
    # a draft stopped at the common-mode margin, far over its share, outweighs
    # a candidate that left the device tables
    n = dataclasses.replace(sized_second.need, current_max_a=0.1 * sized_second.need.current_max_a)
    start = ota.Choices.first(n)
    worst = max(corners, key=lambda c: sized_second.prediction(c).current_a)
    stopped = ota.Attempt(start, sized_second, [ota.Miss("common-mode margin", "all", "text", 1.0),
                                                ota.Miss("supply current", worst.name, "text", 9.0)],
                          stopped=True)
    lost = _attempt(dataclasses.replace(start, ibias_a=start.ibias_a / 2), ("device tables", "all", 1.0))
    text, miss = ota.refusal(n, [stopped, lost][::order], False)
    print(text)
    assert miss.limit in ("noise", "settling")


SETTLED = loop.Settling(total_s=1e-6, slew_s=0.0, linear_s=1e-6, input_step_v=0.1)


@pytest.mark.parametrize("model_us, first_cut_us", [(1.2, 1.4), (1.4, 1.2)])
def test_a_draft_settles_by_the_longer_of_the_model_and_the_first_cut(model_us, first_cut_us):
    class Draft:
        settling = dataclasses.replace(SETTLED, total_s=model_us * 1e-6)

        def first_cut(self, n):
            return dataclasses.replace(SETTLED, total_s=first_cut_us * 1e-6)

    found = ota.sizing_settling(Draft(), None)
    print(f"model {model_us} us, first cut {first_cut_us} us: the sizing reads {found * 1e6:.3f} us")
    assert found == pytest.approx(1.4e-6)
