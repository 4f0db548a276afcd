"""Device lookup tables against fresh ngspice runs."""

from __future__ import annotations

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from fumarole import devices, simulate

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/devices"
CORNER = "ss_cold"

# one point of the grid and one between grid points in every coordinate
GRID_POINT = dict(l=1.0, vgs=0.7, vds=0.6, vsb=0.2)
OFF_GRID_POINT = dict(l=1.0, vgs=0.655, vds=0.5, vsb=0.1)

# Off the grid, gds is the hardest: it turns sharply at the saturation edge,
# which falls between VDS points. Over 400 random points of each
# device at each corner with gm/ID from 8 to 30 /V, id and gm were within
# 0.8 %, cgg within 0.3 % and gds within 3.6 %.
OFF_GRID_TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.04, "cgg": 0.01}
SAMPLES = 12


@pytest.fixture(scope="session")
def tables():
    """Both devices at one corner, built through devices.build when missing."""
    try:
        return {d: devices.load(d, CORNER, TABLES) for d in devices.DEVICES}
    except devices.DeviceError as error:
        print(f"\nbuilding the {CORNER} tables: {error}")
    devices.build(TABLES, corners=[CORNER])
    return {d: devices.load(d, CORNER, TABLES) for d in devices.DEVICES}


def operating_points(device: str, points: list[dict], folder: Path) -> list[dict]:
    """Per-um figures of one 2 um finger at each bias, from one ngspice op."""
    model = devices.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    w = devices.FINGER_W
    lines = [f"* {model}, {len(points)} operating points", simulate.header(simulate.corner(CORNER))]
    for n, p in enumerate(points):
        lines += [f"vg{n} g{n} 0 {sign * p['vgs']:.6f}",
                  f"vd{n} d{n} 0 {sign * p['vds']:.6f}",
                  f"vb{n} b{n} 0 {-sign * p['vsb']:.6f}",
                  f"xm{n} d{n} g{n} 0 b{n} {model} w={w:g} l={p['l']:g} m=1"]
    lines += [".control", "op"]
    for n in range(len(points)):
        for q in devices.PARAMETERS:
            lines.append(f"let {q}{n} = abs(@m.xm{n}.m{model}[{q}]) / {w:g}")
            lines.append(f"print {q}{n}")
    lines += [".endc", ".end", ""]
    names = [f"{q}{n}" for n in range(len(points)) for q in devices.PARAMETERS]
    found = simulate.figures(simulate.run("\n".join(lines), folder, "op"), names)
    return [{q: found[f"{q}{n}"] for q in devices.PARAMETERS} for n in range(len(points))]


def gate_noise(device: str, point: dict, folder: Path) -> float:
    """Gate-referred noise PSD times W at 10 kHz, from one ngspice .noise."""
    model = devices.DEVICES[device]
    sign = 1 if device == "nfet" else -1
    w = devices.FINGER_W
    deck = f"""* {model}, gate-referred noise
{simulate.header(simulate.corner(CORNER))}
vg g 0 dc {sign * point['vgs']:.6f} ac 1
vd d 0 {sign * point['vds']:.6f}
vb b 0 {-sign * point['vsb']:.6f}
vm d a 0
xm a g 0 b {model} w={w:g} l={point['l']:g} m=1
hm out 0 vm 1
.control
noise v(out) vg lin 1 {devices.NOISE_HZ:g} {devices.NOISE_HZ:g}
let noise = inoise_spectrum^2 * {w:g}
print noise
.endc
.end
"""
    return simulate.figures(simulate.run(deck, folder, "noise"), ("noise",))["noise"]


def report(device: str, what: str, point, fresh: dict, quantities) -> dict[str, float]:
    errors = {q: getattr(point, q) / fresh[q] - 1 for q in quantities}
    print(f"\n{device} {CORNER} {what}: " + ", ".join(
        f"{q} {getattr(point, q):.4g} vs {fresh[q]:.4g} ({errors[q] * 100:+.3f} %)"
        for q in quantities))
    return errors


# ---- values against ngspice -----------------------------------------------

@pytest.mark.parametrize("device", list(devices.DEVICES))
def test_grid_point_is_the_operating_point(tables, device, tmp_path):
    point = tables[device].at(**GRID_POINT)
    fresh = operating_points(device, [GRID_POINT], tmp_path)[0]
    errors = report(device, f"grid point {GRID_POINT}", point, fresh, ("id", "gm", "gds", "cgg"))
    for q, error in errors.items():
        assert abs(error) < 0.02, q


@pytest.mark.parametrize("device", list(devices.DEVICES))
def test_off_grid_point_is_the_operating_point(tables, device, tmp_path):
    point = tables[device].at(**OFF_GRID_POINT)
    fresh = operating_points(device, [OFF_GRID_POINT], tmp_path)[0]
    errors = report(device, f"off-grid point {OFF_GRID_POINT}", point, fresh, OFF_GRID_TOLERANCE)
    for q, error in errors.items():
        assert abs(error) < OFF_GRID_TOLERANCE[q], q


@pytest.mark.parametrize("device", list(devices.DEVICES))
def test_random_off_grid_points(tables, device, tmp_path):
    # draw points from a fixed seed, keeping moderate and strong inversion
    table = tables[device]
    random = np.random.default_rng(130)
    points = []
    while len(points) < SAMPLES:
        p = dict(l=float(random.choice(table.lengths)), vgs=random.uniform(0.3, 1.2),
                 vds=random.uniform(0.15, 1.4), vsb=random.uniform(0.0, 1.0))
        if 8 <= table.at(**p).gm_id <= 28:
            points.append(p)

    fresh = operating_points(device, points, tmp_path)
    worst = {q: 0.0 for q in OFF_GRID_TOLERANCE}
    for p, f in zip(points, fresh):
        point = table.at(**p)
        for q in worst:
            worst[q] = max(worst[q], abs(getattr(point, q) / f[q] - 1))
    print(f"\n{device} {CORNER}, {SAMPLES} random points, worst: "
          + ", ".join(f"{q} {e * 100:.2f} %" for q, e in worst.items()))
    for q, error in worst.items():
        assert error < OFF_GRID_TOLERANCE[q], q


# Both points have transit frequencies far above 10 kHz. Near 10 kHz the
# gate's capacitive current reaches the drain, and the noise there bends too
# sharply in VSB for the 0.25 V grid.
@pytest.mark.parametrize("device", list(devices.DEVICES))
@pytest.mark.parametrize("where, bias", [("grid", GRID_POINT), ("off-grid", OFF_GRID_POINT)])
def test_noise_is_the_noise_analysis(tables, device, where, bias, tmp_path):
    point = tables[device].at(**bias)
    fresh = {"noise": gate_noise(device, bias, tmp_path)}
    errors = report(device, f"{where} noise", point, fresh, ("noise",))
    assert abs(errors["noise"]) < 0.02


# ---- solving for VGS ------------------------------------------------------

@pytest.mark.parametrize("device", list(devices.DEVICES))
def test_gm_id_and_current_density_round_trip(tables, device):
    table = tables[device]
    point = table.at_gm_id(1.0, 15.0, 0.6, 0.2)
    print(f"\n{device} {CORNER}: gm/ID 15 /V at VGS {point.vgs:.4f} V, {point.id:.4g} A/um")
    assert point.gm_id == pytest.approx(15.0, rel=1e-6)

    back = table.at_current_density(1.0, point.id, 0.6, 0.2)
    assert back.vgs == pytest.approx(point.vgs, abs=1e-6)
    assert back.gm_id == pytest.approx(15.0, rel=1e-4)
    assert table.at(1.0, point.vgs, 0.6, 0.2) == point


@pytest.mark.parametrize("device", list(devices.DEVICES))
def test_out_of_range_fails(tables, device):
    table = tables[device]
    for gm_id in (100.0, 0.5):
        with pytest.raises(devices.DeviceError, match="gm/ID"):
            table.at_gm_id(1.0, gm_id, 0.6)
    with pytest.raises(devices.DeviceError, match="A/um"):
        table.at_current_density(1.0, 1.0, 0.6)
    with pytest.raises(devices.DeviceError, match="VGS"):
        table.at(1.0, 1.6, 0.6)


@pytest.mark.parametrize("device", list(devices.DEVICES))
def test_length_not_in_table_fails(tables, device):
    table = tables[device]
    for call in (lambda: table.at(0.7, 0.7, 0.6), lambda: table.at_gm_id(0.7, 15.0, 0.6),
                 lambda: table.at_current_density(0.7, 1e-6, 0.6)):
        with pytest.raises(devices.DeviceError, match="not in the table"):
            call()


def test_totals_for_a_width(tables):
    point = tables["nfet"].at(**GRID_POINT)
    totals = point.for_width(8.0)
    assert totals["gm"] == pytest.approx(8.0 * point.gm)
    assert totals["noise_psd"] == pytest.approx(point.noise / 8.0)
    with pytest.raises(devices.DeviceError):
        point.for_width(0.3)


# ---- broken tables --------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="make tables") as error:
        devices.load("nfet", CORNER, tmp_path)
    assert "nfet_ss_cold.npz" in str(error.value)


def test_truncated_table_fails(tables, tmp_path):
    data = (TABLES / f"nfet_{CORNER}.npz").read_bytes()
    (tmp_path / f"nfet_{CORNER}.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(devices.DeviceError, match="garbled.*make tables"):
        devices.load("nfet", CORNER, tmp_path)


def test_table_with_wrong_keys_fails(tables, tmp_path):
    with np.load(TABLES / f"nfet_{CORNER}.npz") as archive:
        arrays = {key: archive[key] for key in archive.files}
    arrays["drain_current"] = arrays.pop("id")
    np.savez(tmp_path / f"nfet_{CORNER}.npz", **arrays)
    with pytest.raises(devices.DeviceError, match="garbled.*id.*make tables"):
        devices.load("nfet", CORNER, tmp_path)


def test_stale_table_fails(tables, tmp_path):
    with np.load(TABLES / f"pfet_{CORNER}.npz") as archive:
        arrays = {key: archive[key] for key in archive.files}
    meta = json.loads(str(arrays["meta"]))

    # change the grid
    np.savez(tmp_path / f"pfet_{CORNER}.npz", **dict(arrays, vds=arrays["vds"] + 0.01))
    with pytest.raises(devices.DeviceError, match="stale.*vds.*make tables"):
        devices.load("pfet", CORNER, tmp_path)

    # change the kit's digest
    stale = np.array(json.dumps(dict(meta, kit="0" * 64)))
    np.savez(tmp_path / f"pfet_{CORNER}.npz", **dict(arrays, meta=stale))
    with pytest.raises(devices.DeviceError, match="stale.*kit.*make tables"):
        devices.load("pfet", CORNER, tmp_path)


def test_copied_table_loads(tables, tmp_path):
    shutil.copy(TABLES / f"pfet_{CORNER}.npz", tmp_path)
    copy = devices.load("pfet", CORNER, tmp_path)
    assert copy.at(**GRID_POINT) == tables["pfet"].at(**GRID_POINT)
