"""Switched-capacitor common-mode feedback predictions."""

from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import arrays, devices, kit, ota, simulate
from .cmfb_cell import GATES, Description, SizingError

# voltages the switches pass
OUTPUT_MARGIN_V = 0.25       # outputs anywhere from this to vdd less this
# vcmfb and vcmfb_ref within this spread; a test holds the OTA's values
# at every corner inside it
VCMFB_V = 0.43
VCMFB_SPREAD_V = 0.10
VOLTAGE_STEP_V = 0.025

PROBE_VDS = (0.05, 0.1)      # the tables' two least VDS
# Take the threshold where Id = 100 nA W / L at 50 mV.
THRESHOLD_CURRENT_A = 100e-9
CHARGE_POINTS = 21


def output_voltages(vdd: float) -> np.ndarray:
    count = round((vdd - 2 * OUTPUT_MARGIN_V) / VOLTAGE_STEP_V)
    return np.linspace(OUTPUT_MARGIN_V, vdd - OUTPUT_MARGIN_V, count + 1)


def vcmfb_voltages() -> np.ndarray:
    count = round(2 * VCMFB_SPREAD_V / VOLTAGE_STEP_V)
    return np.linspace(VCMFB_V - VCMFB_SPREAD_V, VCMFB_V + VCMFB_SPREAD_V, count + 1)


def passed(gate: str) -> str:
    """The kind of node a gate passes: output, vcm or vcmfb (and vcmfb_ref)."""
    driven = next(g[2] for g in GATES if g[0] == gate)
    return {"outp": "output", "outn": "output", "vcm": "vcm"}.get(driven, "vcmfb")


def passed_voltages(gate: str, vdd: float) -> np.ndarray:
    node = passed(gate)
    if node == "output":
        return output_voltages(vdd)
    if node == "vcm":
        return np.array([ota.OUTPUT_CM_V])
    return vcmfb_voltages()


def on_bias(kind: str, vdd: float, v: float, across: float = 0.0) -> tuple[float, float]:
    """VGS and VSB magnitudes of a gate's device, on, with its terminals at
    v -+ across / 2: the nfet's source is the lower, the pfet's the higher."""
    half = across / 2
    if kind == "nfet":
        return vdd - v + half, v - half
    return v + half, vdd - v - half


def _beyond(table: devices.Table, vsb: float) -> bool:
    return vsb > table.vsb[-1] + 1e-9


def conductance(table: devices.Table, l: float, vdd: float, v: float) -> float:
    """Conductance per um of one device of a gate passing v, S/um."""
    # Count a device whose VSB lies past the tables as open.  There its VGS is
    # under vdd - 1 V and its threshold is raised by the body, so it passes
    # little; dropping it overstates the on-resistance and the net injected
    # charge, both on the safe side.
    chords = []
    for across in PROBE_VDS:
        vgs, vsb = on_bias(table.device, vdd, v, across)
        if _beyond(table, vsb):
            return 0.0
        chords.append(table.at(l, vgs, across, vsb).id / across)

    # Extrapolate the chords Id / VDS at 50 and 100 mV to VDS = 0, as
    # Richardson does for a centred difference.  Biasing both devices from v
    # would give the pfet 50 mV less VSG than it has in the gate, and a
    # single chord falls short where both conduct near threshold.
    return (4 * chords[0] - chords[1]) / 3


def threshold(table: devices.Table, l: float, vsb: float) -> float:
    return table.at_current_density(l, THRESHOLD_CURRENT_A / l, PROBE_VDS[0], vsb).vgs


def channel_charge(table: devices.Table, l: float, vgs: float, vsb: float) -> float:
    """Channel charge per um of an on device, C/um."""
    if _beyond(table, vsb):
        return 0.0
    # Integrate cgg over VGS from the threshold to the on voltage; this also
    # counts the overlap's share over that swing, which the opening edge feeds
    # through as well.
    vth = threshold(table, l, vsb)
    if vgs <= vth:
        return 0.0
    grid = np.linspace(vth, vgs, CHARGE_POINTS)
    cgg = np.array([table.at(l, v, PROBE_VDS[0], vsb).cgg for v in grid])
    return float(np.sum(0.5 * (cgg[1:] + cgg[:-1]) * np.diff(grid)))


def on_resistance(d: Description, gate: str, tables: dict[str, devices.Table], vdd: float,
                  v: float) -> float:
    """One gate's on-resistance passing v."""
    g = sum(t.w * t.fingers * conductance(tables[t.kind], t.l, vdd, v)
            for t in (d.transistor(f"{gate}_nfet"), d.transistor(f"{gate}_pfet")))
    if not g > 0:
        raise SizingError(f"{d.cell}: {gate} passes nothing at {v:.3f} V")
    return 1.0 / g


@dataclass(frozen=True)
class CornerFigures:
    corner: str
    capacitor_f: float           # the switched (and sense) capacitor
    bottom_ohm: float            # worst of the four bottom-plate gates
    bottom_at_v: float
    top_ohm: float               # worst of the two gates on switched_top
    top_at_v: float
    tau_s: float                 # worse phase, both switches in series
    settle_s: float
    charge_c: float              # net charge of the vcmfb switch into vcmfb
    shift_v: float               # predicted output common-mode shift


def capacitance(corner: simulate.Corner) -> float:
    """The drawn unit of cmfb_caps at the corner's capacitor corner."""
    return unit_capacitance(ota.CMFB_SENSE_F, {None: "nom", "low": "low", "high": "high"}[corner.cap])


@lru_cache(maxsize=None)
def unit_capacitance(unit_f: float, cap: str) -> float:
    a = arrays.unit_side(unit_f)
    return kit.mim_model(cap).capacitance(a, a)
