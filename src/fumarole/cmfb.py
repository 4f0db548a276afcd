"""Switched-capacitor common-mode feedback."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import arrays, devices, kit, netlist, ota, simulate, spec

ROOT = Path(__file__).resolve().parents[2]
CELL = "cmfb"
CAPS = "cmfb_caps"
PORTS = ("outp", "outn", "vcmfb", "vcm", "vcmfb_ref", "ph1", "ph1_b", "ph2", "ph2_b", "vdda", "vssa")
INTERNAL = ("switched_top", "switched_p", "switched_n")
GENERATOR = "fumarole size (src/fumarole/cmfb.py)"
CAPS_GENERATOR = "fumarole.arrays from designs/integrator.py"

# The six transmission gates: name, capacitor node, driven node, phase.
GATES = (
    ("phase1_outp", "switched_p", "outp", 1),
    ("phase1_outn", "switched_n", "outn", 1),
    ("phase1_top", "switched_top", "vcmfb", 1),
    ("phase2_vcm_p", "switched_p", "vcm", 2),
    ("phase2_vcm_n", "switched_n", "vcm", 2),
    ("phase2_top", "switched_top", "vcmfb_ref", 2),
)
TOP_GATES = ("phase1_top", "phase2_top")

# Settle the switched capacitors through both switches of a phase within this
# share of the phase, to 0.1 %.
SETTLE_SHARE = 0.05
SETTLE_ACCURACY = 1e-3
# Keep the common-mode shift of the vcmfb switch's charge under 3 mV, under a
# third of the 10 mV common-mode recovery row.
INJECTION_BUDGET_V = 3e-3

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
MIN_W = 0.42                 # nfet_01v8_lvt and pfet_01v8_lvt
MIN_L = {"nfet": 0.15, "pfet": 0.35}
W_STEP = 0.01
MAX_W = 8.0


class SizingError(RuntimeError):
    pass


# ---- the description -------------------------------------------------------

@dataclass(frozen=True)
class Description:
    cell: str
    transistors: tuple[ota.Transistor, ...]
    caps: str
    notes: tuple[str, ...] = ()
    generator: str = GENERATOR

    def transistor(self, name: str) -> ota.Transistor:
        for t in self.transistors:
            if t.name == name:
                return t
        raise SizingError(f"{self.cell}: no transistor {name}")

    def gate_width(self, gate: str) -> float:
        return self.transistor(f"{gate}_nfet").w


def validate(d: Description) -> None:
    """Refuse a description that the kit or the topology can't take."""
    if d.cell != CELL:
        raise SizingError(f"{d.cell}: the cell is not {CELL}")
    if not d.caps or not d.caps.replace("_", "").isalnum():
        raise SizingError(f"{d.cell}: garbled capacitor array name {d.caps!r}")
    names = ota.check_devices(d.cell, d.transistors, SizingError)
    nets = set(PORTS) | set(INTERNAL)
    for t in d.transistors:
        if isinstance(t.w, bool) or not isinstance(t.w, (int, float)) or not t.w >= MIN_W:
            raise SizingError(f"{d.cell}: {t.name}: W = {t.w} um is under {MIN_W} um "
                              f"({devices.DEVICES[t.kind]})")
        if isinstance(t.l, bool) or not isinstance(t.l, (int, float)) or not t.l >= MIN_L[t.kind]:
            raise SizingError(f"{d.cell}: {t.name}: L = {t.l} um is under {MIN_L[t.kind]} um "
                              f"({devices.DEVICES[t.kind]})")
        for net in (t.drain, t.gate, t.source, t.body):
            if not isinstance(net, str) or net not in nets:
                raise SizingError(f"{d.cell}: {t.name}: net {net!r} is no port or node of {d.cell}")
    missing = [f"{g}_{k}" for g, *_ in GATES for k in devices.DEVICES if f"{g}_{k}" not in names]
    if missing:
        raise SizingError(f"{d.cell}: no transistor {', '.join(missing)}")


def to_json(d: Description) -> str:
    return ota.description_json(d, PORTS)


def from_json(path: str | Path) -> Description:
    path = Path(path)
    data = ota.read_description(path, PORTS, SizingError)
    try:
        d = Description(
            cell=str(data["cell"]),
            transistors=tuple(ota.Transistor(**t) for t in data["transistors"]),
            caps=str(data["caps"]), notes=tuple(str(n) for n in data["notes"]),
            generator=str(data["generator"]))
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled description: {error}") from None
    validate(d)
    return d


def draft(top_w: float, bottom_w: float, notes: tuple[str, ...] = ()) -> Description:
    """The six transmission gates; the two on switched_top at top_w, the four
    on the bottom plates at bottom_w."""
    transistors = []
    for gate, capacitor, driven, phase in GATES:
        w = top_w if gate in TOP_GATES else bottom_w
        transistors += [
            ota.Transistor(f"{gate}_nfet", "nfet", capacitor, f"ph{phase}", driven, "vssa",
                           1, devices.LENGTHS["nfet"][0], w),
            ota.Transistor(f"{gate}_pfet", "pfet", capacitor, f"ph{phase}_b", driven, "vdda",
                           1, devices.LENGTHS["pfet"][0], w),
        ]
    return Description(CELL, tuple(transistors), CAPS, notes)


def spice(d: Description, placement: arrays.Placement, caps_generator: str = CAPS_GENERATOR) -> str:
    """The capacitor array's subcircuit, then the cell's."""
    validate(d)
    if placement.array.cell != d.caps:
        raise SizingError(f"{d.cell}: placement of {placement.array.cell}, not {d.caps}")
    lines = [
        f"* {d.cell}: switched-capacitor common-mode feedback",
        f"* Generated by {d.generator}; do not edit, rebuild with make.",
        f".subckt {d.cell} {' '.join(PORTS)}",
        f"xcaps {' '.join(netlist.ports_of(placement))} {d.caps}",
    ]
    lines += [ota.transistor_line(t) for t in d.transistors]
    lines.append(f".ends {d.cell}")
    return netlist.mim_array_spice(placement, caps_generator) + "\n" + "\n".join(lines) + "\n"


# ---- switches from the tables ----------------------------------------------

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


def _bias(kind: str, vdd: float, v: float, across: float = 0.0) -> tuple[float, float]:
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
        vgs, vsb = _bias(table.device, vdd, v, across)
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


def capacitance(corner: simulate.Corner) -> float:
    """The drawn unit of cmfb_caps at the corner's capacitor corner."""
    return _unit(ota.CMFB_SENSE_F, {None: "nom", "low": "low", "high": "high"}[corner.cap])


@lru_cache(maxsize=None)
def _unit(unit_f: float, cap: str) -> float:
    a = arrays.unit_side(unit_f)
    return kit.mim_model(cap).capacitance(a, a)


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
                                            *_bias(k, corner.vdd, v)) for k in ("nfet", "pfet")])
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
