"""CDS integrator switches."""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import (cmfb, cmfb_cell, cmfb_prediction, descriptions, devices, models, ota, ota_cell,
               ota_prediction, simulate, spec, transient)

ROOT = Path(__file__).resolve().parents[2]
CELL = "cds_integrator"
GENERATOR = "fumarole size (src/fumarole/switches.py)"
ROLES = ("sample", "hold", "integrate", "drive", "reset")
MIN_W = 0.42                 # nfet_01v8_lvt and pfet_01v8_lvt
MIN_L = {"nfet": 0.15, "pfet": 0.35}

# Settle the sample and drive switches to 0.1 % within this share of the
# phase, as the SC CMFB's switches do.
SETTLE_SHARE = cmfb.SETTLE_SHARE
SETTLE_ACCURACY = cmfb.SETTLE_ACCURACY
# Keep the pole of a gate inside the OTA's loop this far above the loop's
# crossover.
POLE_RATIO = 10.0
# One emulator plate carries 100 fF to the beam node; count 150 fF for the
# plate's wiring and the drive switches' junctions beside it.
PLATE_F = 150e-15

# voltages the switches pass
VICM_SPREAD_V = 0.05         # beam node, OTA input and CFB's free plate about vicm
DRIVE_MARGIN_V = 0.1         # drive references from this to vdd less this
VOLTAGE_STEP_V = cmfb_prediction.VOLTAGE_STEP_V
PASSES = {"sample": "vicm", "hold": "vicm", "integrate": "vicm", "drive": "drive",
          "reset": "output"}

# The gates that open while their node is sealed into the charge that
# integrates, and that node in half p.
SEALING = {"sample": "beam_p", "hold": "cfb_p_top", "integrate": "cfb_p_top"}
SIZED = ("sample", "hold", "integrate", "drive")

W_STEP = 0.01
MAX_W = 8.0
# Read Cox at the tables' highest VGS, deep in strong inversion.
STRONG_VGS = 1.5
CAP_CORNERS = {None: "nom", "low": "low", "high": "high"}


class SizingError(RuntimeError):
    pass


# ---- the description -------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    """One transmission gate's nfet and pfet, W and L in um."""
    w_nfet: float
    w_pfet: float
    l_nfet: float
    l_pfet: float


@dataclass(frozen=True)
class Description:
    cell: str
    roles: dict[str, Gate]
    notes: tuple[str, ...] = ()
    generator: str = GENERATOR


def _size(value, least: float, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= least:
        raise SizingError(f"{what} = {value!r} um is under {least} um or no number")
    return float(value)


def validate(d: Description) -> None:
    """Refuse a description that the kit or the topology can't take."""
    if d.cell != CELL:
        raise SizingError(f"{d.cell}: the cell is not {CELL}")
    if set(d.roles) != set(ROLES):
        raise SizingError(f"{d.cell}: roles {sorted(d.roles)} are not {sorted(ROLES)}")
    for role, gate in d.roles.items():
        _size(gate.w_nfet, MIN_W, f"{role}: nfet W")
        _size(gate.w_pfet, MIN_W, f"{role}: pfet W")
        _size(gate.l_nfet, MIN_L["nfet"], f"{role}: nfet L")
        _size(gate.l_pfet, MIN_L["pfet"], f"{role}: pfet L")


def to_json(d: Description) -> str:
    validate(d)
    data = {
        "cell": d.cell,
        "generator": d.generator,
        "notes": list(d.notes),
        "devices": {"nfet": devices.DEVICES["nfet"], "pfet": devices.DEVICES["pfet"]},
        "roles": {role: {"w_nfet": g.w_nfet, "w_pfet": g.w_pfet, "l_nfet": g.l_nfet,
                         "l_pfet": g.l_pfet} for role, g in sorted(d.roles.items())},
    }
    return json.dumps(data, indent=2) + "\n"


def from_json(path: str | Path) -> Description:
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: can't read the description: {error}") from None
    try:
        d = Description(
            cell=str(data["cell"]),
            roles={str(role): Gate(**gate) for role, gate in data["roles"].items()},
            notes=tuple(str(n) for n in data["notes"]), generator=str(data["generator"]))
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled description: {error}") from None
    validate(d)
    return d


def gate(w: float) -> Gate:
    """A gate of width w for both devices, L the tables' shortest of each."""
    return Gate(w, w, devices.LENGTHS["nfet"][0], devices.LENGTHS["pfet"][0])


def draft(widths: dict[str, float], notes: tuple[str, ...] = ()) -> Description:
    return Description(CELL, {role: gate(widths[role]) for role in ROLES}, notes)


# ---- the topology ----------------------------------------------------------

def design(root: Path = ROOT):
    """designs/integrator.py as a module."""
    try:
        return descriptions.load(root / "designs/integrator.py")
    except FileNotFoundError as error:
        raise SizingError(str(error)) from None


def topology(module) -> tuple:
    """The design's SWITCHES, checked against the engine's roles."""
    switches = getattr(module, "SWITCHES", None)
    check_topology(switches, module.__file__)
    return switches


def check_topology(switches, where: str | Path = "SWITCHES") -> None:
    """Refuse switches whose roles, or whose sealed nodes, differ from the engine's."""
    if not isinstance(switches, tuple) or not all(isinstance(s, tuple) and len(s) == 5 for s in switches):
        raise SizingError(f"{where}: no SWITCHES of (name, capacitor side, other side, clock, role)")
    roles = {s[4] for s in switches}
    if roles != set(ROLES):
        raise SizingError(f"{where}: roles {sorted(roles)} are not {sorted(ROLES)}")
    for role, node in SEALING.items():
        sides = {s[1] for s in switches if s[4] == role and s[0].endswith("_p")}
        if sides != {node}:
            raise SizingError(f"{where}: {role} of half p seals {sorted(sides)}, not {node}")


# ---- switches from the tables ----------------------------------------------

def span(low: float, high: float) -> np.ndarray:
    count = max(1, round((high - low) / VOLTAGE_STEP_V))
    return np.linspace(low, high, count + 1)


def passes(role: str) -> str:
    """The kind of node a role's gate passes: vicm, drive or output."""
    if role not in PASSES:
        raise SizingError(f"unknown role {role!r}")
    return PASSES[role]


def passed_voltages(role: str, vdd: float, vicm: float) -> np.ndarray:
    """The voltages a role's gate passes."""
    node = passes(role)
    if node == "vicm":
        return span(vicm - VICM_SPREAD_V, vicm + VICM_SPREAD_V)
    if node == "drive":
        return span(DRIVE_MARGIN_V, vdd - DRIVE_MARGIN_V)
    return cmfb_prediction.output_voltages(vdd)


def least_conductance(total: np.ndarray, voltages: np.ndarray, what: str) -> tuple[float, float]:
    """Worst on-resistance over the voltages, and where; the first of equals."""
    if len(total) == 0 or len(total) != len(voltages):
        raise SizingError(f"{what}: {len(total)} conductances for {len(voltages)} voltages")
    index = int(np.argmin(total))
    if not total[index] > 0:
        raise SizingError(f"{what} passes nothing at {voltages[index]:.3f} V")
    return 1.0 / float(total[index]), float(voltages[index])


def on_resistance(g: Gate, tables: dict[str, devices.Table], vdd: float, v: float) -> float:
    """One gate's on-resistance passing v."""
    total = (g.w_nfet * cmfb_prediction.conductance(tables["nfet"], g.l_nfet, vdd, v)
             + g.w_pfet * cmfb_prediction.conductance(tables["pfet"], g.l_pfet, vdd, v))
    return least_conductance(np.array([total]), np.array([v]), "gate")[0]


def oxide(table: devices.Table, l: float) -> float:
    """Cox in F/um2 from the tables."""
    # Take cgg per um over L deep in strong inversion rather than the kit's
    # toxe: it is the simulator's own gate capacitance per drawn area, with
    # poly depletion, inversion depth and the effective length, and the
    # overlap it also holds only widens the spread, on the safe side.
    return table.at(l, STRONG_VGS, cmfb_prediction.PROBE_VDS[0], 0.0).cgg / l


@dataclass(frozen=True)
class Figure:
    """One role's requirement at one corner."""
    role: str
    corner: str
    ohm: float                   # worst on-resistance over the voltages passed
    at_v: float
    capacitance_f: float
    value: float                 # ln(1000) R C in s, or the pole in Hz
    limit: float
    kind: str                    # "settle": at most the limit; "pole": at least

    @property
    def excess(self) -> float:
        """The figure over its limit: 1 at the limit, more when missed."""
        if self.kind == "pole":
            return self.limit / self.value
        return self.value / self.limit

    @property
    def meets(self) -> bool:
        return self.excess <= 1.0

    def text(self) -> str:
        if self.kind == "pole":
            return f"pole {self.value / 1e6:6.2f} MHz, at least {self.limit / 1e6:5.2f} MHz"
        return f"ln(1000) tau {self.value * 1e9:5.1f} ns, at most {self.limit * 1e9:5.1f} ns"


def worst(rows: list, key: str):
    """The row with the largest value of key; the first of equals."""
    try:
        return cmfb.worst(rows, key)
    except cmfb_cell.SizingError as error:
        raise SizingError(str(error)) from None


@dataclass(frozen=True)
class Loading:
    """What the switches meet at one corner."""
    corner: simulate.Corner
    prediction: ota_prediction.Prediction
    sense_f: float               # Cs1 + Cs2 at the corner's MiM
    hold_f: float                # CH at the corner's MiM
    beam_f: float                # C_X: beam, sense pair, CH in series with the OTA's input
    input_f: float               # CH and the OTA's input
    crossover_hz: float          # the phase-2 loop's, with integrate in it
    hold_crossover_hz: float     # the phase-1 loop's, with hold in it
    input_weight: float          # times a charge on the OTA input counts

    @property
    def vicm(self) -> float:
        return self.prediction.op.vicm


def shares(load: Loading, network: bool = False) -> dict[str, float]:
    """Share of each sealing gate's channel charge that integrates.

    Half of it, on its sealed node; or, by the network, from charge
    conservation with an ideal OTA.  There the beam node's charge leaves
    with the next sample, so sample counts nothing (it opens while hold
    keeps the loop closed) and integrate only its half on CFB's free plate.
    Hold leaves its other half on the OTA input; the loop returns the input
    in phase 2, so that charge moves the beam node by q / CH and counts
    2 + (beam + sense) / CH in all.
    """
    if not network:
        return {role: 0.5 for role in SEALING}
    return {"sample": 0.0, "hold": 0.5 * (1.0 + load.input_weight), "integrate": 0.5}


@dataclass(frozen=True)
class Injection:
    """Net charge that the sealing gates of one half leave as they open."""
    corner: str
    at_v: float
    charges: dict                # role -> C, positive when holes outnumber electrons
    half_c: float


@dataclass(frozen=True)
class Offset:
    """Differential residue of the injected charge at one corner."""
    corner: str
    at_v: float
    cox: dict                    # kind -> F/um2
    avt: dict                    # kind -> V um
    counted: tuple[str, ...]     # role and kind of each device that holds a channel
    half_sigma_c: float
    nominal_af: float
    three_sigma_af: float


def _ratio(unit_f: float, cap: str) -> float:
    """A MiM unit's capacitance at a capacitor corner over its typical one."""
    unit = cmfb_prediction.unit_capacitance
    return unit(unit_f, cap) / unit(unit_f, "nom")


@dataclass
class Sizing:
    description: Description
    integrator: spec.IntegratorSpec
    amplifier: ota.Sizing
    switches: tuple
    hold_unit_f: float
    phase_s: float
    requirements: list = field(default_factory=list)
    _loading: dict = field(default_factory=dict)
    _per_um: dict = field(default_factory=dict)

    @property
    def settle_limit_s(self) -> float:
        return SETTLE_SHARE * self.phase_s

    def tables(self, corner: str) -> dict[str, devices.Table]:
        t = self.amplifier.tables(corner)
        return {"nfet": t.n, "pfet": t.p}

    def loading(self, corner: simulate.Corner) -> Loading:
        if corner.name not in self._loading:
            pr = self.amplifier.prediction(corner)
            n, cin = self.amplifier.need, pr.op.cin_f
            cap = CAP_CORNERS[corner.cap]

            # scale the sense pair and CH by their units' MiM corner
            sense = self.integrator.cs_sum_f * _ratio(self.integrator.cs_nominal_f, cap)
            hold = ota.HOLD_CAP_F * _ratio(self.hold_unit_f, cap)
            grounded = self.integrator.beam_parasitic_f + sense
            beam = grounded + hold * cin / (hold + cin)

            # Scale the crossover to the phase-1 loop for hold: with X held
            # at vicm, CH hangs from the OTA input to ground, and the
            # feedback factor CFB / (CFB + CH + Cin) is above phase 2's.
            beta_hold = n.cfb_f / (n.cfb_f + n.ch_f + cin)
            self._loading[corner.name] = Loading(
                corner, pr, sense, hold, beam, hold + cin, pr.crossover_hz,
                pr.crossover_hz * beta_hold / pr.beta, 2.0 + grounded / hold)
        return self._loading[corner.name]

    def voltages(self, corner: simulate.Corner, role: str) -> np.ndarray:
        return passed_voltages(role, corner.vdd, self.loading(corner).vicm)

    def per_um(self, corner: simulate.Corner, role: str, kind: str, l: float) -> np.ndarray:
        """Conductance per um of one device of a role's gate over its voltages."""
        key = (corner.name, passes(role), kind, l, "conductance")
        if key not in self._per_um:
            table = self.tables(corner.name)[kind]
            self._per_um[key] = np.array([cmfb_prediction.conductance(table, l, corner.vdd, v)
                                          for v in self.voltages(corner, role)])
        return self._per_um[key]

    def resistance(self, corner: simulate.Corner, role: str, g: Gate) -> tuple[float, float]:
        """Worst on-resistance of a role's gate over its voltages, and where."""
        total = (g.w_nfet * self.per_um(corner, role, "nfet", g.l_nfet)
                 + g.w_pfet * self.per_um(corner, role, "pfet", g.l_pfet))
        return least_conductance(total, self.voltages(corner, role), f"{corner.name}: {role}")

    def figure(self, corner: simulate.Corner, role: str, g: Gate | None = None) -> Figure:
        g = g or self.description.roles[role]
        load = self.loading(corner)
        ohm, at_v = self.resistance(corner, role, g)
        if role in ("sample", "drive"):
            c = load.beam_f if role == "sample" else PLATE_F
            return Figure(role, corner.name, ohm, at_v, c,
                          math.log(1.0 / SETTLE_ACCURACY) * ohm * c, self.settle_limit_s, "settle")
        if role in ("integrate", "hold"):
            c, crossover = ((load.beam_f, load.crossover_hz) if role == "integrate"
                            else (load.input_f, load.hold_crossover_hz))
            return Figure(role, corner.name, ohm, at_v, c, 1.0 / (2 * math.pi * ohm * c),
                          POLE_RATIO * crossover, "pole")
        raise SizingError(f"{role} has no requirement to meet")

    def charge_per_um(self, corner: simulate.Corner, role: str, kind: str, l: float) -> np.ndarray:
        """Channel charge per um of one device of a role's gate over its voltages."""
        key = (corner.name, passes(role), kind, l, "charge")
        if key not in self._per_um:
            table = self.tables(corner.name)[kind]
            self._per_um[key] = np.array([
                cmfb_prediction.channel_charge(table, l, *cmfb_prediction.on_bias(kind, corner.vdd, v))
                for v in self.voltages(corner, role)])
        return self._per_um[key]

    def injection(self, corner: simulate.Corner, d: Description | None = None,
                  network: bool = False) -> Injection:
        """Charge that integrates from the sealing gates of one half, where
        their sum is largest.

        The nfet's electrons and the pfet's holes count in opposite signs.
        All three nodes sit near vicm as their gates open, so the sum is
        taken at one voltage.
        """
        d = d or self.description
        share = shares(self.loading(corner), network)
        nets = {}
        for role in SEALING:
            g = d.roles[role]
            nets[role] = share[role] * (g.w_pfet * self.charge_per_um(corner, role, "pfet", g.l_pfet)
                                        - g.w_nfet * self.charge_per_um(corner, role, "nfet", g.l_nfet))
        total = sum(nets.values())
        index = int(np.argmax(np.abs(total)))
        voltages = self.voltages(corner, next(iter(SEALING)))
        return Injection(corner.name, float(voltages[index]),
                         {role: float(q[index]) for role, q in nets.items()}, float(total[index]))

    def offset(self, corner: simulate.Corner, d: Description | None = None,
               network: bool = False) -> Offset:
        """Differential residue of the sealing gates' charge as a
        sense-capacitor imbalance at the drive step.

        A threshold shift dVt moves a device's channel charge by
        Cox W L dVt, with sigma(dVt) = A_vt / sqrt(W L), and its share of
        that integrates; the two halves' difference adds sqrt(2).
        """
        d = d or self.description
        tables = self.tables(corner.name)
        load = self.loading(corner)
        share = shares(load, network)
        cox = {kind: oxide(tables[kind], devices.LENGTHS[kind][0]) for kind in devices.DEVICES}
        avt = {kind: models.mos_mismatch(devices.DEVICES[kind]).vth0_v_um for kind in devices.DEVICES}

        # Count only a device that holds a channel at vicm: below its
        # threshold a shift moves next to no charge.
        variance, counted = 0.0, []
        for role in SEALING:
            g = d.roles[role]
            for kind in devices.DEVICES:
                w, l = getattr(g, f"w_{kind}"), getattr(g, f"l_{kind}")
                bias = cmfb_prediction.on_bias(kind, corner.vdd, load.vicm)
                if cmfb_prediction.channel_charge(tables[kind], l, *bias) <= 0:
                    continue
                counted.append(f"{role} {kind}")
                variance += (share[role] * oxide(tables[kind], l) * avt[kind] * math.sqrt(w * l)) ** 2
        half = math.sqrt(variance)

        # Refer the halves' difference as the offset bench does: an imbalance
        # dC, opposite in the two halves, moves 2 drive dC between them.
        # Equal gates at equal voltages leave no nominal difference.
        return Offset(corner.name, load.vicm, cox, avt, tuple(counted), half, 0.0,
                      3.0 * math.sqrt(2.0) * half / (2.0 * self.integrator.drive_v) * 1e18)


def widths() -> list[float]:
    return [round(MIN_W + k * W_STEP, 2) for k in range(round((MAX_W - MIN_W) / W_STEP) + 1)]


def least_width(sizing: Sizing, role: str, corners: list[simulate.Corner]) -> float:
    """The least W on the grid whose gate meets the role's requirement at every corner."""
    grid = widths()

    def missed(w: float) -> Figure:
        return worst([sizing.figure(c, role, gate(w)) for c in corners], "excess")

    # refuse a requirement that the widest gate misses
    over = missed(grid[-1])
    if not over.meets:
        raise SizingError(f"{over.corner}: {role}: no gate up to W = {MAX_W:g} um meets its "
                          f"requirement: {over.text()} (R_on {over.ohm / 1e3:.3g} kohm at "
                          f"{over.at_v:.3f} V)")

    # bisect; a wider gate only conducts more
    return grid[cmfb.least(grid, lambda w: missed(w).meets)]


def size(folder: str | Path = "build/devices", root: Path = ROOT) -> Sizing:
    """The least gates that meet each role's requirement at every corner."""
    folder = Path(folder)
    if not folder.is_absolute():
        folder = root / folder
    # take the OTA that the netlist takes, designs/ota.json
    try:
        integrator = spec.read_integrator(root / "specs/integrator.toml")
        amplifier = ota.sized("integrator", folder=root / "designs", tables=folder, root=root)
    except (spec.SpecError, ota_cell.SizingError) as error:
        raise SizingError(str(error)) from None
    module = design(root)
    switches = topology(module)
    hold_unit_f = getattr(module, "HOLD_UNIT_F", None)
    if isinstance(hold_unit_f, bool) or not isinstance(hold_unit_f, float) or not hold_unit_f > 0:
        raise SizingError(f"{module.__file__}: HOLD_UNIT_F = {hold_unit_f!r} is no capacitance")
    corners = simulate.corners(root / "signoff/integrator.limits.toml")
    phase = 0.5 / integrator.fclk_hz
    sizing = Sizing(draft({role: MIN_W for role in ROLES}), integrator, amplifier, switches,
                    hold_unit_f, phase)

    # size each role on its own; reset stays at the least width
    found = {role: least_width(sizing, role, corners) for role in SIZED}
    found["reset"] = MIN_W

    # keep the sizes and the requirements they meet
    notes = (
        f"one W for both devices of a gate; L the tables' shortest: nfet "
        f"{devices.LENGTHS['nfet'][0]:g} um, pfet {devices.LENGTHS['pfet'][0]:g} um",
        f"sample at W = {found['sample']:g} um: the least that settles the beam node to "
        f"{SETTLE_ACCURACY * 100:g} % in {SETTLE_SHARE * 100:g} % of the phase at every corner",
        f"hold at W = {found['hold']:g} um and integrate at W = {found['integrate']:g} um: the "
        f"least whose pole stays {POLE_RATIO:g} times above its loop's crossover at every corner",
        f"drive at W = {found['drive']:g} um: the least that settles a {PLATE_F * 1e15:g} fF "
        f"plate to {SETTLE_ACCURACY * 100:g} % in {SETTLE_SHARE * 100:g} % of the phase",
        f"reset at the least W = {MIN_W:g} um: it acts only in the first two periods and "
        "starts the integrator, so it needs no accuracy; its gates sit on the outputs and "
        "CFB's free plates, where the narrowest adds the least junction capacitance and leakage",
    )
    sizing.description = draft(found, notes)
    sizing.requirements = [
        ("phase_us", "half of 1 / fclk (specs/integrator.toml)", phase * 1e6, "us"),
        ("settle_limit_ns", f"{SETTLE_SHARE:g} of the phase, for ln(1000) R_on C",
         sizing.settle_limit_s * 1e9, "ns"),
        ("pole_ratio", "pole of a gate in the loop over the loop's crossover", POLE_RATIO, ""),
        ("plate_ff", "one emulator plate, 100 fF with wiring and junctions", PLATE_F * 1e15, "fF"),
        ("hold_cap_pf", "CH (ota.HOLD_CAP_F), typical", ota.HOLD_CAP_F * 1e12, "pF"),
        ("beam_pf", "beam parasitic and Cs1 + Cs2 (specs/integrator.toml), typical",
         (integrator.beam_parasitic_f + integrator.cs_sum_f) * 1e12, "pF"),
        ("vicm_spread_mv", "beam node, OTA input and CFB's free plate about vicm",
         VICM_SPREAD_V * 1e3, "mV"),
        ("drive_margin_v", "drive references from this to vdd less this", DRIVE_MARGIN_V, "V"),
    ]
    sizing.requirements += [(f"{role}_w_um", f"least W of {role} on a {W_STEP:g} um grid", found[role], "um")
                            for role in SIZED]
    return sizing


# ---- settling --------------------------------------------------------------

def switch_pole_hz(sizing: Sizing, corner: simulate.Corner) -> float:
    """Pole of the integrate gate's worst on-resistance with the beam node."""
    return sizing.figure(corner, "integrate").value


def predicted_settling(sizing: Sizing, corner: simulate.Corner) -> float:
    """The integ bench's t_settle_us, in s: the OTA's large-signal settling
    in its network with the integrate gate's worst on-resistance between
    CFB's plate and X."""
    network = sizing.loading(corner).prediction.network
    gate = sizing.figure(corner, "integrate").ohm

    # The CMFB's switched capacitors meet the outputs only in phase 1, while
    # the output is held, so phase 2 has no common-mode kick to add.
    return transient.settling(replace(network, gate_ohm=gate)).total_s


# ---- report ----------------------------------------------------------------

def report(sizing: Sizing, corners: list[simulate.Corner]) -> str:
    d = sizing.description
    lines = [f"Sizing of {d.cell}'s switches from specs/integrator.toml, "
             f"signoff/integrator.limits.toml, designs/ota.json and the device tables", ""]

    # list the requirements
    lines += cmfb.requirement_lines(sizing.requirements)

    # list the gates of each role
    lines.append("Role       W nfet  W pfet  L nfet  L pfet  gates")
    for role in ROLES:
        g = d.roles[role]
        names = " ".join(s[0] for s in sizing.switches if s[4] == role)
        lines.append(f"{role:<10} {g.w_nfet:6.2f}  {g.w_pfet:6.2f}  {g.l_nfet:6.2f}  {g.l_pfet:6.2f}  {names}")
    lines.append("")

    # tabulate each corner's worst gates
    lines.append("corner   role       R kohm   at V   C pF  figure                                   meets")
    for c in corners:
        for role in ROLES:
            if role in SIZED:
                f = sizing.figure(c, role)
                lines.append(f"{c.name:<8} {role:<10} {f.ohm / 1e3:6.2f}  {f.at_v:5.3f}  "
                             f"{f.capacitance_f * 1e12:5.3f}  {f.text():<40} {'yes' if f.meets else 'NO'}")
            else:
                ohm, at_v = sizing.resistance(c, role, d.roles[role])
                lines.append(f"{c.name:<8} {role:<10} {ohm / 1e3:6.2f}  {at_v:5.3f}      -  "
                             f"{'no requirement':<40} -")
    lines.append("")

    # tabulate the charge each half's sealing gates leave
    lines.append("Injected charge per half and cycle, aC: half of each device's channel charge on "
                 "its sealed node; last, weighted by the network")
    lines.append("corner   vicm V   at V  sample    hold  integrate     half  network")
    for c in corners:
        q, w = sizing.injection(c), sizing.injection(c, network=True)
        lines.append(f"{c.name:<8} {sizing.loading(c).vicm:6.3f}  {q.at_v:5.3f}  "
                     f"{q.charges['sample'] * 1e18:6.0f}  {q.charges['hold'] * 1e18:6.0f}  "
                     f"{q.charges['integrate'] * 1e18:9.0f}  {q.half_c * 1e18:7.0f}  {w.half_c * 1e18:7.0f}")
    lines.append("")

    # give the predicted offset at the typical corner
    typical = next(c for c in corners if c.process == "tt")
    o, w = sizing.offset(typical), sizing.offset(typical, network=True)
    load = sizing.loading(typical)
    lines.append(f"Offset at {o.corner}, vicm {o.at_v:.3f} V: Cox nfet {o.cox['nfet'] * 1e15:.2f}, "
                 f"pfet {o.cox['pfet'] * 1e15:.2f} fF/um2 (cgg / L); A_vt nfet "
                 f"{o.avt['nfet'] * 1e3:.3f}, pfet {o.avt['pfet'] * 1e3:.3f} mV um (tt_mm)")
    lines.append(f"  holding a channel: {', '.join(o.counted)}")
    lines.append(f"  half on the sealed node: one half's sigma {o.half_sigma_c * 1e18:.1f} aC; nominal "
                 f"{o.nominal_af:.1f} aF (equal halves), 3 sigma {o.three_sigma_af:.1f} aF")
    lines.append(f"  weighted by the network (sample 0, hold 0.5 + 0.5 x {load.input_weight:.2f}, "
                 f"integrate 0.5): sigma {w.half_sigma_c * 1e18:.1f} aC; nominal {w.nominal_af:.1f} aF, "
                 f"3 sigma {w.three_sigma_af:.1f} aF")
    lines.append(f"  against +-10 aF (residual_offset, 3 sigma at {o.corner}), at "
                 f"{sizing.integrator.drive_v:g} V drive")
    lines.append("")

    # give the settling each corner's OTA and integrate gate predict
    lines.append("corner   OTA us  switch pole MHz  OTA + ln(1000) tau us  predicted us")
    for c in corners:
        own = sizing.loading(c).prediction.settling.total_s
        pole = switch_pole_hz(sizing, c)
        added = own + math.log(1.0 / SETTLE_ACCURACY) / (2 * math.pi * pole)
        lines.append(f"{c.name:<8} {own * 1e6:6.3f}  {pole / 1e6:15.2f}  {added * 1e6:21.3f}  "
                     f"{predicted_settling(sizing, c) * 1e6:12.3f}")
    lines.append("")
    lines.append(f"Limits: ln(1000) tau <= {sizing.settle_limit_s * 1e9:g} ns for sample (C_X) and "
                 f"drive ({PLATE_F * 1e15:g} fF); pole >= {POLE_RATIO:g} x crossover for integrate "
                 f"(C_X, phase 2) and hold (CH + Cin, phase 1); vicm +- {VICM_SPREAD_V * 1e3:g} mV, "
                 f"drive {DRIVE_MARGIN_V:g} V to vdd - {DRIVE_MARGIN_V:g} V, reset "
                 f"{cmfb_prediction.OUTPUT_MARGIN_V:g} V to vdd - "
                 f"{cmfb_prediction.OUTPUT_MARGIN_V:g} V")
    return "\n".join(lines) + "\n"
