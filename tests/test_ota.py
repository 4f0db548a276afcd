"""OTA sizing, description and netlist."""

from __future__ import annotations

import dataclasses
import json
import re
from pathlib import Path

import pytest

from fumarole import ota, simulate

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/ota.sp"


@pytest.fixture(scope="module")
def sized():
    print("sizing the integrator's OTA from the device tables")
    return ota.size("integrator")


@pytest.fixture(scope="module")
def sized_second():
    print("sizing the second OTA from the device tables")
    return ota.size("ota2")


@pytest.fixture(scope="module")
def corners():
    return simulate.corners()


def test_unknown_design_fails():
    with pytest.raises(ota.SizingError, match="unknown design"):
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
        assert pr.op.window[0] + ota.VICM_MARGIN <= n.vicm <= pr.op.window[1] - ota.VICM_MARGIN
        assert pr.op.swing_vpp >= n.swing_vpp


def test_json_round_trip(sized, tmp_path):
    path = tmp_path / "ota.json"
    path.write_text(ota.to_json(sized.description))
    assert ota.from_json(path) == sized.description


def test_missing_description_fails(tmp_path):
    with pytest.raises(ota.SizingError, match="not found"):
        ota.from_json(tmp_path / "none.json")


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
    data = json.loads(ota.to_json(sized.description))
    path = tmp_path / "ota.json"
    path.write_text(change(data))
    with pytest.raises(ota.SizingError, match=message):
        ota.from_json(path)


def test_netlist_holds_every_device(sized):
    text = ota.spice(sized.description)
    assert f".subckt ota {' '.join(ota.PORTS)}" in text
    d = sized.description
    for t in d.transistors:
        assert re.search(rf"^x{t.name} {t.drain} {t.gate} {t.source} {t.body} \S+ "
                         rf"w={t.w:g} l={t.l:g} m={t.fingers}$", text, re.M)
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 2
    assert text.count("sky130_fd_pr__res_xhigh_po_0p35") == 2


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
    assert float(found["vicm"]) == pytest.approx(d.vicm, rel=1e-9)
    assert float(found["cload"]) == pytest.approx(d.cload_f, rel=1e-9)


def test_committed_description_netlists_to_the_sized_one(sized):
    committed = ota.from_json(ROOT / "designs/ota.json")
    assert ota.spice(committed) == ota.spice(sized.description)


def test_a_missing_device_fails_the_prediction(sized, corners):
    d = sized.description
    broken = dataclasses.replace(d, transistors=tuple(t for t in d.transistors if t.name != "tail"))
    with pytest.raises(ota.SizingError, match="no transistor tail"):
        ota.predict(broken, sized.need, corners[0], sized.tables(corners[0].name))


def test_resistor_follows_its_corner():
    assert ota.resistor_value(5.0, "high") > ota.resistor_value(5.0, "nom") > ota.resistor_value(5.0, "low")


@pytest.mark.parametrize("factor, refused", [(0.99, True), (1.01, False)])
def test_current_share_just_past_and_inside(sized, corners, monkeypatch, factor, refused):
    # the same sizing against a share just under and just over its current
    worst = max(sized.prediction(c).current_a for c in corners)
    original = ota.need

    def tight(design, root=ota.ROOT):
        return dataclasses.replace(original(design, root), current_max_a=factor * worst)

    monkeypatch.setattr(ota, "need", tight)
    if refused:
        with pytest.raises(ota.SizingError, match="over its share"):
            ota.size("integrator")
    else:
        assert ota.size("integrator").description == sized.description


def test_a_gain_limit_out_of_reach_is_refused(monkeypatch):
    original = ota.need

    def greedy(design, root=ota.ROOT):
        return dataclasses.replace(original(design, root), gain_db_min=90.0)

    monkeypatch.setattr(ota, "need", greedy)
    with pytest.raises(ota.SizingError, match="predicted gain .* misses its limit"):
        ota.size("integrator")
