"""Switched-capacitor common-mode feedback sizing."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import devices, ota, simulate, spec
from .cmfb_cell import CAPS, GATES, MIN_W, TOP_GATES, Description, SizingError, draft
from .cmfb_prediction import (OUTPUT_MARGIN_V, VCMFB_SPREAD_V, VCMFB_V, CornerFigures, capacitance,
                              channel_charge, conductance, on_bias, passed, passed_voltages)

ROOT = Path(__file__).resolve().parents[2]

# Settle the switched capacitors through both switches of a phase within this
# share of the phase, to 0.1 %.
SETTLE_SHARE = 0.05
SETTLE_ACCURACY = 1e-3
# Keep the common-mode shift of the vcmfb switch's charge under 3 mV, under a
# third of the 10 mV common-mode recovery row.
INJECTION_BUDGET_V = 3e-3

W_STEP = 0.01
MAX_W = 8.0


def worst(rows: list, key: str):
    """The row with the largest value of key; the first of equals."""
    if not rows:
        raise SizingError(f"no rows to take the worst {key} of")
    found = rows[0]
    for row in rows[1:]:
        if getattr(row, key) > getattr(found, key):
            found = row
    return found


def least(grid: list, meets) -> int:
    """Index of the first grid value that meets, where every later one meets
    too and the last one does; a wider gate only conducts more."""
    low, high = -1, len(grid) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if meets(grid[middle]):
            high = middle
        else:
            low = middle
    return high


@dataclass
class Sizing:
    description: Description
    folder: Path
    phase_s: float
    requirements: list = field(default_factory=list)
    _tables: dict = field(default_factory=dict)
    _per_um: dict = field(default_factory=dict)

    def tables(self, corner: str) -> dict[str, devices.Table]:
        if corner not in self._tables:
            self._tables[corner] = {k: devices.load(k, corner, self.folder) for k in devices.DEVICES}
        return self._tables[corner]

    @property
    def settle_limit_s(self) -> float:
        return SETTLE_SHARE * self.phase_s

    def per_um(self, corner: simulate.Corner, gate: str, kind: str, l: float) -> np.ndarray:
        """Conductance per um of one device of a gate over its voltages."""
        key = (corner.name, passed(gate), kind, l)
        if key not in self._per_um:
            table = self.tables(corner.name)[kind]
            self._per_um[key] = np.array([conductance(table, l, corner.vdd, v)
                                          for v in passed_voltages(gate, corner.vdd)])
        return self._per_um[key]

    def resistance(self, d: Description, corner: simulate.Corner, gate: str) -> tuple[float, float]:
        """Worst on-resistance of a gate over its voltages, and where."""
        total = sum(t.w * t.fingers * self.per_um(corner, gate, t.kind, t.l)
                    for t in (d.transistor(f"{gate}_nfet"), d.transistor(f"{gate}_pfet")))
        voltages = passed_voltages(gate, corner.vdd)
        index = int(np.argmin(total))
        if not total[index] > 0:
            raise SizingError(f"{corner.name}: {gate} passes nothing at {voltages[index]:.3f} V")
        return 1.0 / total[index], float(voltages[index])

    def injection(self, d: Description, corner: simulate.Corner) -> float:
        """Largest net charge that the vcmfb switch leaves on vcmfb as it opens.

        Half of each device's channel charge goes each way; the nfet's
        electrons and the pfet's holes cancel in part.
        """
        key = (corner.name, "charge", d.transistor("phase1_top_nfet").l, d.transistor("phase1_top_pfet").l)
        if key not in self._per_um:
            tables = self.tables(corner.name)
            rows = []
            for v in passed_voltages("phase1_top", corner.vdd):
                rows.append([channel_charge(tables[k], d.transistor(f"phase1_top_{k}").l,
                                            *on_bias(k, corner.vdd, v)) for k in ("nfet", "pfet")])
            self._per_um[key] = np.array(rows)
        n, p = d.transistor("phase1_top_nfet"), d.transistor("phase1_top_pfet")
        per_um = self._per_um[key]
        net = 0.5 * (per_um[:, 0] * n.w * n.fingers - per_um[:, 1] * p.w * p.fingers)
        return float(np.max(np.abs(net)))

    def figures(self, corner: simulate.Corner, d: Description | None = None) -> CornerFigures:
        d = d or self.description
        c = capacitance(corner)

        # add each phase's two switches in series
        resistances = {gate: self.resistance(d, corner, gate) for gate, *_ in GATES}
        phases = [(resistances[bottom][0] + resistances[top][0])
                  for bottom, top in (("phase1_outp", "phase1_top"), ("phase1_outn", "phase1_top"),
                                      ("phase2_vcm_p", "phase2_top"), ("phase2_vcm_n", "phase2_top"))]
        tau = max(phases) * c
        bottom = max((resistances[g] for g, *_ in GATES if g not in TOP_GATES), key=lambda r: r[0])
        top = max((resistances[g] for g in TOP_GATES), key=lambda r: r[0])

        # spread the charge over C_W and C_S
        q = self.injection(d, corner)
        switched = sense = 2 * c
        shift = q * (1.0 / switched + 1.0 / sense)
        return CornerFigures(corner.name, c, bottom[0], bottom[1], top[0], top[1], tau,
                             math.log(1.0 / SETTLE_ACCURACY) * tau, q, shift)


def size(folder: str | Path = "build/devices", root: Path = ROOT) -> Sizing:
    """The least switches that settle and keep the injection budget at every corner."""
    if ota.CMFB_SWITCHED_F != ota.CMFB_SENSE_F:
        raise SizingError(f"ota.CMFB_SWITCHED_F = {ota.CMFB_SWITCHED_F:g} F differs from "
                          f"ota.CMFB_SENSE_F = {ota.CMFB_SENSE_F:g} F; {CAPS} has one unit for both")
    folder = Path(folder)
    if not folder.is_absolute():
        folder = root / folder
    try:
        integrator = spec.read_integrator(root / "specs/integrator.toml")
    except spec.SpecError as error:
        raise SizingError(str(error)) from None
    corners = simulate.corners(root / "signoff/integrator.limits.toml")
    phase = 0.5 / integrator.fclk_hz
    sizing = Sizing(draft(MIN_W, MIN_W), folder, phase)
    widths = [round(MIN_W + k * W_STEP, 2) for k in range(round((MAX_W - MIN_W) / W_STEP) + 1)]

    # Size the switches on switched_top first, at the least width whose
    # charge keeps the budget, since a wider gate only injects more.  Widen
    # them further only when no bottom-plate width settles beside them.
    slow = None
    for top_w in widths:
        rows = [sizing.figures(c, draft(top_w, MIN_W)) for c in corners]
        over = worst(rows, "shift_v")
        if over.shift_v > INJECTION_BUDGET_V:
            if slow is None:
                raise SizingError(
                    f"{over.corner}: the vcmfb switch at W = {top_w:g} um shifts the output common "
                    f"mode by {over.shift_v * 1e3:.2f} mV ({over.charge_c * 1e15:.3f} fC), over "
                    f"the {INJECTION_BUDGET_V * 1e3:g} mV budget")
            break
        rows = [sizing.figures(c, draft(top_w, widths[-1])) for c in corners]
        slow = worst(rows, "settle_s")
        if slow.settle_s <= sizing.settle_limit_s:
            break
    if slow.settle_s > sizing.settle_limit_s:
        raise SizingError(f"{slow.corner}: no switches up to W = {MAX_W:g} um settle within the "
                          f"injection budget: ln(1000) tau = {slow.settle_s * 1e9:.1f} ns against "
                          f"{sizing.settle_limit_s * 1e9:.1f} ns")

    # bisect for the least bottom-plate width that settles
    def settles(w: float) -> bool:
        rows = [sizing.figures(c, draft(top_w, w)) for c in corners]
        return worst(rows, "settle_s").settle_s <= sizing.settle_limit_s

    bottom_w = widths[least(widths, settles)]
    rows = [sizing.figures(c, draft(top_w, bottom_w)) for c in corners]

    # keep the sizes and the requirements they meet
    notes = (
        f"switches on switched_top at W = {top_w:g} um: the least whose charge on vcmfb "
        f"shifts the output common mode by at most {INJECTION_BUDGET_V * 1e3:g} mV",
        f"switches on the bottom plates at W = {bottom_w:g} um: the least that settles "
        f"to {SETTLE_ACCURACY * 100:g} % in {SETTLE_SHARE * 100:g} % of a "
        f"{phase * 1e6:g} us phase at every corner",
        f"L the tables' shortest: nfet {devices.LENGTHS['nfet'][0]:g} um, "
        f"pfet {devices.LENGTHS['pfet'][0]:g} um",
    )
    sizing.description = draft(top_w, bottom_w, notes)
    slow, over = worst(rows, "settle_s"), worst(rows, "shift_v")
    sizing.requirements = [
        ("phase_us", "half of 1 / fclk (specs/integrator.toml)", phase * 1e6, "us"),
        ("settle_limit_ns", f"{SETTLE_SHARE:g} of the phase, for ln(1000) (R_bottom + R_top) C",
         sizing.settle_limit_s * 1e9, "ns"),
        ("settle_worst_ns", f"at {slow.corner}", slow.settle_s * 1e9, "ns"),
        ("shift_budget_mv", "under a third of the 10 mV common-mode recovery row",
         INJECTION_BUDGET_V * 1e3, "mV"),
        ("shift_worst_mv", f"q (1/C_W + 1/C_S) at {over.corner}", over.shift_v * 1e3, "mV"),
        ("top_w_um", "least W of the switches on switched_top within the budget", top_w, "um"),
        ("bottom_w_um", "least W of the bottom-plate switches that settles", bottom_w, "um"),
    ]
    return sizing


# ---- report ----------------------------------------------------------------

def requirement_lines(requirements: list) -> list[str]:
    """The requirements table of a sizing report, and a blank line."""
    lines = ["Requirement                 Value          Source"]
    for name, source, value, unit in requirements:
        lines.append(f"{name:<27} {value:9.4g} {unit:<4} {source}")
    return lines + [""]


def report(sizing: Sizing, corners: list[simulate.Corner]) -> str:
    d = sizing.description
    lines = [f"Sizing of {d.cell} from specs/integrator.toml, signoff/integrator.limits.toml "
             f"and the device tables", ""]

    # list the requirements
    lines += requirement_lines(sizing.requirements)

    # list the devices
    lines.append("Device             kind  fingers  W um  L um  nets (d g s b)")
    for t in d.transistors:
        lines.append(f"{t.name:<18} {t.kind:<5} {t.fingers:7d} {t.w:5.2f} {t.l:5.2f}  "
                     f"{t.drain} {t.gate} {t.source} {t.body}")
    lines.append(f"{d.caps:<18} MiM   four units of {ota.CMFB_SENSE_F * 1e12:g} pF "
                 f"(sense_p, sense_n, switched_p, switched_n)")
    lines.append("")

    # tabulate each corner
    lines.append("corner   C pF   R bottom kohm (at V)  R top kohm (at V)  tau ns  settle ns  "
                 "charge fC  shift mV")
    for c in corners:
        f = sizing.figures(c)
        lines.append(f"{c.name:<8} {f.capacitor_f * 1e12:5.3f} {f.bottom_ohm / 1e3:10.1f} ({f.bottom_at_v:.3f})"
                     f"  {f.top_ohm / 1e3:10.1f} ({f.top_at_v:.3f})  {f.tau_s * 1e9:6.2f} "
                     f"{f.settle_s * 1e9:10.1f} {f.charge_c * 1e15:10.3f} {f.shift_v * 1e3:9.3f}")
    lines.append("")
    lines.append(f"Limits: ln(1000) tau <= {sizing.settle_limit_s * 1e9:g} ns, shift <= "
                 f"{INJECTION_BUDGET_V * 1e3:g} mV; outputs {OUTPUT_MARGIN_V:g} V to vdd - "
                 f"{OUTPUT_MARGIN_V:g} V, vcm {ota.OUTPUT_CM_V:g} V, vcmfb and vcmfb_ref "
                 f"{VCMFB_V - VCMFB_SPREAD_V:g} to {VCMFB_V + VCMFB_SPREAD_V:g} V")
    return "\n".join(lines) + "\n"
