"""Two-stage Miller OTA sizing."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import devices, loop, simulate, spec
from .ota_cell import (FEED_L, Bias, Description, SizingError, draft, from_json, mim_side,
                       mim_value, res_corner, resistor_length, resistor_value)
from .ota_prediction import (RECOVER_PERIODS, RECOVER_START_V, Need, Operating, Prediction, Tables,
                             cm_sign, feedback, kick, load, operating, phase_margin_of, predict,
                             vicm_inside)

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = ("integrator", "ota2")

KT_300 = loop.BOLTZMANN * 300.0

# Size for settling in 60 % of the limit at every corner; the switches'
# on-resistance and the common-mode loop's kick take the rest.
SETTLE_SHARE = 0.6
# Keep the second pole 2.5 times above the loop's crossover (about 68 degrees).
P2_RATIO = 2.5
# Let a slewing OTA spend up to half its settling time slewing: slew rate
# costs current in both stages, crossover only in the first.
SLEW_SHARE = 0.5
NOISE_MARGIN = 0.8           # predicted noise at most this share of the limit
THERMAL_SHARE = 0.35         # of the noise power left to the pair's white noise
# Estimate the pair's white noise with a slope factor of 1.3 and the loads
# adding half the pair's noise power; the tables check the result per corner.
SLOPE_FACTOR = 1.3
LOAD_NOISE_SHARE = 1.5
# Bias the pair and the second stage where gm/ID is about two thirds of its
# weak-inversion peak at the typical corner: deeper in weak inversion the
# width grows without bound for little more gm, and at -40 C the peak is
# near 37 /V against 27 /V at 27 C.
PAIR_INVERSION = 0.65
STAGE2_INVERSION = 0.8
PAIR_FINGER_STEP = 16        # the pair's finger count is a multiple of this
MAX_PAIR_FINGERS = 256
MAX_STAGE2_FINGERS = 64
MAX_ITERATIONS = 20
VICM_MARGIN = 0.05           # vicm at least this far inside the pair's window
# The common-mode loop's own rows in signoff/integrator.toml; keep the
# predicted phase margin 10 degrees above its row.
CM_PM_MIN = 45.0
CM_RECOVER_MAX_V = 10e-3
CM_PM_TARGET = CM_PM_MIN + 10.0
MAX_CM_DIODE = 4
# Feed vcmfb's device in one of these widths (um).
FEED_WIDTHS = (2.0, 1.5, 1.0, 0.5)
# Take the pair's linear range as 0.1 V differential until it is sized: the
# tail current over gm1, 2 / (gm/ID), near gm/ID = 20.
LINEAR_RANGE_V = 0.1

# Choices of the integrator's network and bias that no specification sets.
HOLD_CAP_F = 2e-12           # CH, several times the pair's input capacitance
CMFB_SENSE_F = 0.2e-12       # the common-mode sense capacitors on each output
CMFB_SWITCHED_F = 0.2e-12    # the switched capacitors of the CMFB, one a side
OUTPUT_CM_V = 0.65           # vcm, mid-supply at 1.3 V
INPUT_CM_V = 0.40            # first vicm, until vicm_resistor places it


# ---- what the loop asks ----------------------------------------------------

def _toml(path: Path) -> dict:
    try:
        return spec.load_toml(path)
    except spec.SpecError as error:
        raise SizingError(str(error)) from None


def _limit_rows(path: Path) -> dict:
    rows = _toml(path).get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(r, dict) and "name" in r for r in rows):
        raise SizingError(f"{path}: garbled [[spec]] rows")
    return {row["name"]: row for row in rows}


def _row(rows: dict, name: str, bound: str, path: Path) -> float:
    if name not in rows or bound not in rows[name]:
        raise SizingError(f"{path}: row {name} has no {bound}")
    return float(rows[name][bound])


def need(design: str, root: Path = ROOT) -> Need:
    """The integrator's OTA from specs/integrator.toml and the binding rows,
    or the second OTA from specs/ota2.toml."""
    if design == "integrator":
        limits = root / "signoff/integrator.limits.toml"
        s = spec.read_integrator(root / "specs/integrator.toml")
        rows = _limit_rows(limits)
        cfb = loop.feedback_cap(s.fclk_hz, s.cs_sum_f, s.attenuation, s.f3db_hz)
        # the largest packet, Vs (Cs1 + Cs2) a half, on both outputs
        step = 2.0 * s.drive_v * s.cs_sum_f / cfb
        return Need(
            design="integrator", cell="ota", network="cds", fclk_hz=s.fclk_hz,
            step_v=step, settle_s=_row(rows, "settling", "max", limits) * 1e-6, accuracy=1e-3,
            gain_db_min=_row(rows, "ota_dc_gain", "min", limits),
            noise_max=_row(rows, "ota_noise", "max", limits) * 1e-9,
            # The OTA's share counts its replica and vicm; the switched-capacitor
            # CMFB draws only its switching charge, and the rest is margin.
            current_max_a=0.8 * _row(rows, "supply_current", "max", limits) * 1e-6,
            swing_vpp=_row(rows, "full_scale", "min", limits),
            cfb_f=cfb, cs_f=s.cs_sum_f, cp_f=s.beam_parasitic_f, ch_f=HOLD_CAP_F,
            cl_f=s.output_cap_f, extra_load_f=CMFB_SENSE_F, cmfb_switched_f=CMFB_SWITCHED_F,
            vcm=OUTPUT_CM_V, vicm=INPUT_CM_V,
            # a long pair for its 1/f noise, the unit current that the mirrors share
            ibias_a=0.25e-6, pair_l=2.0,
            sources={"spec": "specs/integrator.toml", "limits": "signoff/integrator.limits.toml"})
    if design == "ota2":
        path = root / "specs/ota2.toml"
        data = _toml(path)
        try:
            network, limits = data["network"], data["limits"]
            return Need(
                design="ota2", cell="ota2", network="sc", fclk_hz=float(data["clock"]["fclk_hz"]),
                step_v=float(network["largest_output_step_v"]),
                settle_s=float(limits["settle_time_s_max"]),
                accuracy=float(limits["settle_pct"]) / 100.0,
                gain_db_min=float(limits["dc_gain_db_min"]),
                noise_max=float(limits["noise_10k_v_per_rthz_max"]),
                # the whole limit is the OTA's: keep a tenth of it as margin
                current_max_a=0.9 * float(limits["supply_current_a_max"]),
                swing_vpp=float(limits["output_swing_vpp_min"]),
                cfb_f=float(network["integrating_cap_f"]), cs_f=float(network["sampling_cap_f"]),
                cp_f=float(network["input_node_parasitic_f"]), ch_f=None,
                cl_f=float(network["output_cap_f"]), extra_load_f=CMFB_SENSE_F / 2,
                cmfb_switched_f=CMFB_SWITCHED_F / 2,
                vcm=OUTPUT_CM_V, vicm=INPUT_CM_V,
                # a shorter pair: its noise limit is 2.5 times looser
                ibias_a=0.125e-6, pair_l=1.0, sources={"spec": "specs/ota2.toml"})
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: missing or garbled key: {error}") from None
    raise SizingError(f"unknown design {design!r} (integrator or ota2)")


# ---- sizing ----------------------------------------------------------------

def _draft(n: Need, tail_units: int, pair_fingers: int, stage2_units: int, stage2_fingers: int,
           cc_side: float, rz_l: float, cm_diode: int = 1, feed_w: float = devices.FINGER_W,
           vicm_l: float | None = None) -> Description:
    """The topology at these sizes, biased as the loop asks."""
    bias = Bias(n.cell, n.design, n.ibias_a, n.pair_l, n.vcm, n.vicm)
    return draft(bias, tail_units, pair_fingers, stage2_units, stage2_fingers, cc_side, rz_l,
                 cm_diode, feed_w, vicm_l)


@dataclass
class Sizing:
    need: Need
    description: Description
    folder: Path
    requirements: list = field(default_factory=list)
    _tables: dict = field(default_factory=dict)
    _operating: dict = field(default_factory=dict)

    def tables(self, corner: str) -> Tables:
        if corner not in self._tables:
            self._tables[corner] = Tables(corner, self.folder)
        return self._tables[corner]

    def operating(self, d: Description, corner: simulate.Corner) -> Operating:
        # keep each draft's operating point: the search returns to drafts
        key = (d, corner.name)
        if key not in self._operating:
            self._operating[key] = operating(d, corner, self.tables(corner.name))
        return self._operating[key]

    def predict(self, corner: simulate.Corner) -> dict[str, float]:
        return self.prediction(corner).quantities()

    def prediction(self, corner: simulate.Corner) -> Prediction:
        return predict(self.description, self.need, corner, self.tables(corner.name),
                       self.operating(self.description, corner))


def _gm_per_current(table, l: float, vds: float, vsb: float = 0.0, share: float = 0.85):
    """Point above the weak-inversion peak where gm/ID falls to `share` of it.

    Below the peak gm/ID falls again as leakage takes over, so the solution
    is searched on the strong side only.
    """
    grid = [0.02 * i for i in range(5, 60)]
    points = [table.at(l, v, vds, vsb) for v in grid]
    top = max(range(len(points)), key=lambda i: points[i].gm_id)
    target = share * points[top].gm_id
    for low, high in zip(points[top:], points[top + 1:]):
        if high.gm_id <= target <= low.gm_id:
            a, b = low.vgs, high.vgs
            for _ in range(40):
                middle = 0.5 * (a + b)
                if table.at(l, middle, vds, vsb).gm_id > target:
                    a = middle
                else:
                    b = middle
            return table.at(l, 0.5 * (a + b), vds, vsb)
    raise SizingError(f"{table.device} at {table.corner}: gm/ID never falls to {target:.1f} above its peak")


def size(design: str, folder: str | Path = "build/devices", root: Path = ROOT) -> Sizing:
    """Size one OTA for its loop at every corner."""
    n = need(design, root)
    folder = Path(folder)
    if not folder.is_absolute():
        folder = root / folder
    corners = simulate.corners(root / "signoff/integrator.limits.toml")
    sizing = Sizing(n, _draft(n, 2, PAIR_FINGER_STEP, 1, 1, 10.0, 1.0), folder)
    typical = next(c for c in corners if c.process == "tt")
    t_typ = sizing.tables(typical.name)
    unit = n.ibias_a

    cin = 0.0
    pair_fingers = PAIR_FINGER_STEP
    speed = 1.0
    least_stage2 = 1
    log: list = []
    for _ in range(MAX_ITERATIONS):
        log = []
        beta = feedback(n, cin)
        c2 = load(n, cin)

        # crossover and slew rate that settle in SETTLE_SHARE of the limit
        start, at_input = kick(n, cin, n.cl_f + n.extra_load_f)
        fc, sr = loop.settling_requirements(SETTLE_SHARE * n.settle_s, n.step_v, beta, LINEAR_RANGE_V,
                                            P2_RATIO, n.accuracy, SLEW_SHARE, start_error=start,
                                            input_step_v=at_input)
        fc *= speed
        ugf = fc / beta
        log.append(("beta", "feedback factor of the phase-2 network (loop.feedback_factor)", beta))
        log.append(("kick", "output error at the phase's start over the step, the packet shared on the summing node", start))
        log.append(("crossover_hz", "slew plus two-pole settling in "
                    f"{SETTLE_SHARE:g} x {n.settle_s * 1e6:g} us (loop.settling_requirements), "
                    f"times {speed:.3f} for the corners' spread", fc))
        log.append(("ugf_hz", "crossover / beta", ugf))
        log.append(("slew_v_per_s", "slew rate of the same split", sr))

        # pair current from its white noise share: 2 (2 n kT / gm1) (1 + gm3/gm1)
        pair_point = _gm_per_current(t_typ.p, n.pair_l, 0.3, 0.4, PAIR_INVERSION)
        gm_id = pair_point.gm_id
        en_white = math.sqrt(THERMAL_SHARE) * NOISE_MARGIN * n.noise_max
        gm1_noise = 2 * 2 * SLOPE_FACTOR * KT_300 * LOAD_NOISE_SHARE / en_white ** 2
        log.append(("gm1_noise_s", "2 (2 n kT / gm1)(1 + gm3/gm1) within "
                    f"{THERMAL_SHARE:g} of ({NOISE_MARGIN:g} x noise limit)^2", gm1_noise))
        # slew rate I_tail / Cc = 4 pi UGF / (gm/ID) at the chosen density
        if 4 * math.pi * ugf / gm_id < sr:
            gm_id = 4 * math.pi * ugf / sr
        tail = max(2 * gm1_noise / gm_id, 2 * unit)
        tail_units = 2 * math.ceil(tail / (2 * unit) - 1e-9)
        log.append(("tail_a", f"2 gm1 / (gm/ID = {gm_id:.1f}), in whole units of ibias", tail_units * unit))

        # pair fingers from the chosen density, a multiple of PAIR_FINGER_STEP
        fingers = tail_units * unit / 2 / (pair_point.id * devices.FINGER_W)
        pair_fingers = max(pair_fingers, PAIR_FINGER_STEP * math.ceil(fingers / PAIR_FINGER_STEP - 1e-9))

        # Miller capacitor for the UGF at the slowest corner
        draft = _draft(n, tail_units, pair_fingers, 1, 1, 10.0, 1.0)
        gm1_slow = min(operating_gm1(draft, c, sizing) for c in corners)
        cc = gm1_slow / (2 * math.pi * ugf)
        cc_side = mim_side(cc)
        log.append(("cc_f", "least gm1 over the corners / (2 pi UGF), on a square MiM", mim_value(cc_side)))

        # second stage from the second pole, and the output slew
        stage2_point = _gm_per_current(t_typ.n, 1.0, n.vcm, 0.0, STAGE2_INVERSION)
        gm6 = 2 * math.pi * P2_RATIO * fc * c2
        i6 = max(gm6 / stage2_point.gm_id, sr * c2, unit)
        stage2_units = math.ceil(i6 / unit - 1e-9)
        stage2_fingers = max(least_stage2, round(stage2_units * unit / (stage2_point.id * devices.FINGER_W)))
        log.append(("gm6_s", f"2 pi {P2_RATIO:g} fc C_load", gm6))
        log.append(("stage2_a", "gm6 / (gm/ID), the output slew, in whole units", stage2_units * unit))

        # widen the second stage until vicm sits inside the pair's window:
        # its gate-source voltage is the pair's drain
        while True:
            draft = _draft(n, tail_units, pair_fingers, stage2_units, stage2_fingers, cc_side, 1.0)
            low = max(sizing.operating(draft, c).window[0] for c in corners)
            if low <= n.vicm - VICM_MARGIN:
                break
            if stage2_fingers >= MAX_STAGE2_FINGERS:
                raise SizingError(f"vicm {n.vicm} V is not {VICM_MARGIN} V above the window's "
                                  f"lower edge ({low:.3f} V) with {stage2_fingers} second-stage fingers")
            stage2_fingers += 1
        log.append(("stage2_fingers", f"least count that puts vicm {VICM_MARGIN:g} V above the window", stage2_fingers))
        least_stage2 = stage2_fingers

        # centre gm6 Rz on 1 over the corners, in the geometric sense, so that
        # the Miller zero sits as far out in the right half plane at one end
        # as in the left at the other; a left-half-plane zero near the UGF
        # leaves a slow doublet in the settling
        spread = [sizing.operating(draft, c).gm6
                  * resistor_value(10.0, res_corner(c)) / resistor_value(10.0) for c in corners]
        rz = 1.0 / math.sqrt(max(spread) * min(spread))
        rz_l = round(resistor_length(rz), 2)
        log.append(("rz_ohm", "1 / gm6 centred over the corners' gm6 and res_xhigh_po spread", resistor_value(rz_l)))

        draft = _draft(n, tail_units, pair_fingers, stage2_units, stage2_fingers, cc_side, rz_l)
        sizing.description = replace(draft, cload_f=round(c2, 14))

        # check every corner: widen the pair for noise, speed up for settling
        predictions = [predict(sizing.description, n, c, sizing.tables(c.name)) for c in corners]
        new_cin = max(pr.op.cin_f for pr in predictions)
        noisy = max(pr.op.noise for pr in predictions) > NOISE_MARGIN * n.noise_max
        slowest = max(pr.settling.total_s for pr in predictions) / (SETTLE_SHARE * n.settle_s)
        if noisy and pair_fingers + PAIR_FINGER_STEP <= MAX_PAIR_FINGERS:
            pair_fingers += PAIR_FINGER_STEP
        elif slowest > 1.0:
            speed *= min(slowest, 1.5) * 1.02
        elif abs(new_cin - cin) < 0.02 * max(cin, 1e-15):
            break
        cin = new_cin
    else:
        raise SizingError(f"{n.cell}: no sizing settles after {MAX_ITERATIONS} iterations")
    sizes = dict(tail_units=tail_units, pair_fingers=pair_fingers, stage2_units=stage2_units,
                 stage2_fingers=stage2_fingers, cc_side=cc_side, rz_l=rz_l)

    load_cap = sizing.description.cload_f

    def draft_with(path: tuple[int, float], vicm_l: float | None = None) -> Description:
        return replace(_draft(n, **sizes, cm_diode=path[0], feed_w=path[1], vicm_l=vicm_l),
                       cload_f=load_cap)

    # Common-mode path: the fewest diode units, then the widest feed, that
    # keep the loop's margin.  A narrower feed lowers the loop's gain.
    margin = -math.inf
    for path in [(units, width) for units in range(1, MAX_CM_DIODE + 1) for width in FEED_WIDTHS]:
        sizing.description = draft_with(path)
        if cm_sign(sizing.description) != -1:
            raise SizingError(f"{n.cell}: a rising vcmfb raises the outputs; the common-mode loop would latch")
        try:
            margin = min(sizing.prediction(c).cm.pm_deg for c in corners)
        except SizingError:
            continue
        if margin >= CM_PM_TARGET:
            break
    else:
        raise SizingError(f"{n.cell}: no common-mode path keeps {CM_PM_TARGET:g} degrees "
                          f"(last {margin:.1f})")
    log.append(("cm_diode_units", "fewest diode units, with the widest feed, that keep the common-mode "
                f"loop's margin at {CM_PM_TARGET:g} degrees at every corner", path[0]))
    log.append(("cm_feed_w_um", f"width of the {FEED_L:g} um feed of vcmfb's device", path[1]))

    # centre vicm in the pair's window over the corners
    vicm_l = place_vicm(n, sizing, lambda length: draft_with(path, length), corners)
    sizing.description = draft_with(path, vicm_l)
    typical_op = sizing.operating(sizing.description, typical)
    sizing.description = replace(sizing.description, vicm=round(typical_op.vicm, 4))
    log.append(("vicm_ohm", "one unit into res_xhigh_po, centred in the pair's window with "
                f"{VICM_MARGIN:g} V margin over the corners", resistor_value(vicm_l)))
    sizing.requirements = log

    # refuse a sizing that misses a limit, its current share or the window anywhere
    for c in corners:
        pr = sizing.prediction(c)
        op = pr.op
        for name, value, bad in (
                ("gain", f"{op.gain_db:.1f} dB", op.gain_db < n.gain_db_min),
                ("noise", f"{op.noise * 1e9:.1f} nV/sqrt(Hz)", op.noise > n.noise_max),
                ("settling", f"{pr.settling.total_s * 1e6:.2f} us", pr.settling.total_s > n.settle_s),
                ("swing", f"{op.swing_vpp:.2f} Vpp", op.swing_vpp < n.swing_vpp),
                ("common-mode recovery", f"{pr.cm.recover_v * 1e3:.2f} mV", pr.cm.recover_v > CM_RECOVER_MAX_V)):
            if bad:
                raise SizingError(f"{c.name}: predicted {name} {value} misses its limit")
        if op.currents["total"] > n.current_max_a:
            raise SizingError(f"{c.name}: OTA current {op.currents['total'] * 1e6:.2f} uA is over "
                              f"its share {n.current_max_a * 1e6:.2f} uA")
        if not vicm_inside(op, VICM_MARGIN):
            raise SizingError(f"{c.name}: vicm {op.vicm:.3f} V is not {VICM_MARGIN} V inside the "
                              f"window {op.window[0]:.3f} to {op.window[1]:.3f} V")
    return sizing


def place_vicm(n: Need, sizing: Sizing, draft_with, corners: list[simulate.Corner]) -> float:
    """Length of vicm_resistor that leaves vicm the most room in the pair's
    window at its worst corner.

    vicm is a unit current times the resistor, so at each corner it scales
    with the nominal resistance; the windows move little with vicm, and two
    rounds settle them.
    """
    length = round(resistor_length(n.vicm / n.ibias_a), 2)
    for _ in range(3):
        ops = [sizing.operating(draft_with(length), c) for c in corners]
        nominal = resistor_value(length)
        bounds = [(op.vicm / nominal, op.window[0] + VICM_MARGIN, op.window[1] - VICM_MARGIN)
                  for op in ops]

        def room(r: float) -> float:
            return min(min(k * r - low, high - k * r) for k, low, high in bounds)

        # narrow the bracket by thirds; the least room is concave in r
        low = min(lo / k for k, lo, _ in bounds)
        high = max(hi / k for k, _, hi in bounds)
        for _ in range(100):
            a, b = low + (high - low) / 3, high - (high - low) / 3
            if room(a) < room(b):
                low = a
            else:
                high = b
        best = round(resistor_length(0.5 * (low + high)), 2)
        if abs(best - length) < 0.01:
            break
        length = best
    return length


def sized(design: str, folder: str | Path = "build/sizing", tables: str | Path = "build/devices",
          root: Path = ROOT) -> Sizing:
    """The sizing that `fumarole size` wrote, read back with its need."""
    n = need(design, root)
    folder = Path(folder)
    if not folder.is_absolute():
        folder = root / folder
    tables = Path(tables)
    if not tables.is_absolute():
        tables = root / tables
    d = from_json(folder / f"{n.cell}.json")
    if d.design != design:
        raise SizingError(f"{folder / (n.cell + '.json')}: sized for {d.design}, not {design}")
    return Sizing(n, d, tables)


def operating_gm1(d: Description, c: simulate.Corner, sizing: Sizing) -> float:
    return sizing.operating(d, c).gm1


def predictions(d: Description, corners: list[simulate.Corner], folder: str | Path = "build/devices",
                root: Path = ROOT) -> list[Prediction]:
    """Predict a given description at each corner, without sizing it again."""
    n = need(d.design, root)
    folder = Path(folder)
    if not folder.is_absolute():
        folder = root / folder
    return [predict(d, n, c, Tables(c.name, folder)) for c in corners]


# ---- report ----------------------------------------------------------------

def report(sizing: Sizing, corners: list[simulate.Corner]) -> str:
    d, n = sizing.description, sizing.need
    lines = [f"Sizing of {d.cell} ({n.design}) from {', '.join(n.sources.values())}", ""]

    # requirements with their equations
    lines.append("Requirement                 Value          Source")
    units = {"beta": ("", 1), "crossover_hz": ("kHz", 1e-3), "ugf_hz": ("kHz", 1e-3),
             "slew_v_per_s": ("V/us", 1e-6), "gm1_noise_s": ("uS", 1e6), "tail_a": ("uA", 1e6),
             "cc_f": ("pF", 1e12), "gm6_s": ("uS", 1e6), "stage2_a": ("uA", 1e6), "rz_ohm": ("kohm", 1e-3),
             "vicm_ohm": ("Mohm", 1e-6), "cm_feed_w_um": ("um", 1)}
    for name, source, value in sizing.requirements:
        unit, scale = units.get(name, ("", 1))
        lines.append(f"{name:<27} {value * scale:9.4g} {unit:<4} {source}")
    lines.append("")

    # devices
    lines.append("Device        kind  fingers  W um  L um  nets (d g s b)")
    for t in d.transistors:
        lines.append(f"{t.name:<13} {t.kind:<5} {t.fingers:7d} {t.w:5.2f} {t.l:5.2f}  "
                     f"{t.drain} {t.gate} {t.source} {t.body}")
    for c in d.capacitors:
        lines.append(f"{c.name:<13} MiM   side {c.side:.2f} um, {mim_value(c.side) * 1e12:.3f} pF typical")
    for r in d.resistors:
        lines.append(f"{r.name:<13} res_xhigh_po_0p35  L {r.l:.2f} um, {resistor_value(r.l) / 1e3:.1f} kohm typical")
    lines.append("")

    # predictions at each corner
    header = ("corner   gm1 uS  UGF MHz  PM deg  gain dB  settle us  slew us  noise nV  "
              "I uA   vicm window V   swing Vpp  beta")
    lines.append(header)
    for c in corners:
        pr = sizing.prediction(c)
        op = pr.op
        lines.append(
            f"{c.name:<8} {op.gm1 * 1e6:6.2f} {pr.ugf_hz / 1e6:8.3f} {phase_margin_of(d, pr):7.1f} "
            f"{op.gain_db:8.1f} {pr.settling.total_s * 1e6:10.3f} {pr.settling.slew_s * 1e6:8.3f} "
            f"{op.noise * 1e9:9.1f} {pr.current_a * 1e6:6.2f}   {op.window[0]:.3f} to {op.window[1]:.3f} "
            f"{op.swing_vpp:9.2f}  {pr.beta:.3f}")
    lines.append("")

    # print the references and the common-mode loop at each corner
    lines.append("corner   vicm V  window V          vcmfb V  vcmfb_ref V  offset mV  "
                 "loop dB  UGF kHz  PM deg  recover mV  replica uA")
    for c in corners:
        pr = sizing.prediction(c)
        op, cm = pr.op, pr.cm
        lines.append(
            f"{c.name:<8} {op.vicm:6.3f}  {op.window[0]:6.3f} to {op.window[1]:5.3f}  {op.vcmfb:7.4f}  "
            f"{op.vcmfb_ref:11.4f}  {cm.offset_v * 1e3:9.2f}  {20 * math.log10(abs(cm.dc_gain)):7.1f}  "
            f"{cm.ugf_hz / 1e3:7.0f}  {cm.pm_deg:6.1f}  {cm.recover_v * 1e3:10.2f}  "
            f"{op.currents['replica'] * 1e6:10.3f}")
    lines.append("")
    lines.append(f"The common-mode loop is broken at vcmfb in phase 1; recovery is the distance from vcm "
                 f"{RECOVER_PERIODS} periods after a start {RECOVER_START_V:g} V off, each refresh "
                 f"leaving {sizing.prediction(corners[0]).cm.per_period:.3f} of the sense error at "
                 f"{corners[0].name}.")
    lines.append(f"Limits: gain >= {n.gain_db_min:g} dB, settling <= {n.settle_s * 1e6:g} us to "
                 f"{n.accuracy * 100:g} %, noise <= {n.noise_max * 1e9:g} nV/sqrt(Hz), "
                 f"OTA current <= {n.current_max_a * 1e6:.2f} uA, swing >= {n.swing_vpp:g} Vpp, "
                 f"common-mode margin >= {CM_PM_MIN:g} degrees, recovery <= {CM_RECOVER_MAX_V * 1e3:g} mV; "
                 f"vcm {d.vcm:g} V")
    return "\n".join(lines) + "\n"
