"""Two-stage Miller OTA sizing."""

from __future__ import annotations

import heapq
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

# Bounds of the search over the choices above, where the plain sizing misses
# a limit.  Each step moves one choice; the count bounds the search.
MAX_CANDIDATES = 24
PAIR_LENGTHS = (0.5, 1.0, 2.0, 4.0)
LEAST_THERMAL_SHARE = 0.1
LEAST_SETTLE_SHARE, MOST_SETTLE_SHARE = 0.4, 0.8
LEAST_SLEW_SHARE, MOST_SLEW_SHARE = 0.2, 0.8
UNIT_STEPS_DOWN = 4          # the unit current down to a quarter of its first value
MAX_CM_RANK = 7
MOST_VICM = 0.6
MOST_STAGE2_FINGERS = 256
LEAST_STAGE2_INVERSION, MOST_STAGE2_INVERSION = 0.35, 0.9
LEAST_P2_RATIO = 2.0         # about 63 degrees of phase margin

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
    or an OTA of the ota2 form from its specification file."""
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
    path, label = spec_file(design, root)
    return sc_need(path, label, root)


def spec_file(design: str | Path, root: Path = ROOT) -> tuple[Path, str]:
    """The specification file of an OTA of the ota2 form, and its name:
    ota2 for specs/ota2.toml, else the file's stem."""
    if str(design) == "ota2":
        return root / "specs/ota2.toml", "ota2"
    path = Path(design)
    if path.suffix != ".toml":
        raise SizingError(f"unknown design {str(design)!r} (integrator, ota2 or an OTA "
                          f"specification *.toml)")
    if not path.is_absolute():
        path = root / path
    label = path.stem
    if not label.replace("_", "").isalnum() or not label[0].isalpha():
        raise SizingError(f"{path}: the file's stem {label!r} is no cell name (letters, digits, _)")
    return path, label


def sc_need(path: Path, label: str, root: Path = ROOT) -> Need:
    """What a plain SC integrator of the ota2 form asks of its OTA."""
    data = _toml(path)
    try:
        source = str(path.relative_to(root))
    except ValueError:
        source = str(path)
    try:
        network, limits = data["network"], data["limits"]
        return Need(
            design=label, cell=label, network="sc", fclk_hz=float(data["clock"]["fclk_hz"]),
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
            ibias_a=0.125e-6, pair_l=1.0, sources={"spec": source})
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: missing or garbled key: {error}") from None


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


@dataclass(frozen=True)
class Choices:
    """What the search moves.  Choices.first gives the plain sizing, which the
    search keeps whenever it meets every limit."""
    ibias_a: float
    pair_l: float
    vicm: float
    settle_share: float = SETTLE_SHARE
    slew_share: float = SLEW_SHARE
    thermal_share: float = THERMAL_SHARE
    stage2_fingers_max: int = MAX_STAGE2_FINGERS
    stage2_inversion: float = STAGE2_INVERSION
    p2_ratio: float = P2_RATIO
    cm_rank: int = 0             # which of the common-mode paths that keep the margin

    @classmethod
    def first(cls, n: Need) -> "Choices":
        return cls(n.ibias_a, n.pair_l, n.vicm)


@dataclass(frozen=True)
class Miss:
    """A limit that a candidate misses at one corner."""
    limit: str
    corner: str
    text: str                    # the figure against its bound
    excess: float                # how far past the bound, relative


class Refused(SizingError):
    """No candidate meets every limit.  The text names the binding limit, its
    corner, the best figure reached and what ran out."""

    def __init__(self, text: str, miss: Miss):
        super().__init__(text)
        self.limit, self.corner = miss.limit, miss.corner


class Missed(SizingError):
    """A candidate that stops short of a whole sizing, with the limit that
    stopped it, and the draft so far with its other misses where there is one."""

    def __init__(self, miss: Miss, sizing: "Sizing | None" = None, others: tuple = ()):
        super().__init__(f"{miss.corner}: {miss.limit}: {miss.text}")
        self.miss, self.sizing, self.others = miss, sizing, list(others)


def size(design: str, folder: str | Path = "build/devices", root: Path = ROOT) -> Sizing:
    """Size one OTA for its loop at every corner, or refuse it with the
    limit that binds.

    The plain sizing comes first.  Where it misses a limit, the search moves
    the choices that act on that limit and tries again, starting from the
    candidate that missed least, for at most MAX_CANDIDATES candidates.
    """
    n = need(design, root)
    folder = Path(folder)
    if not folder.is_absolute():
        folder = root / folder
    corners = simulate.corners(root / "signoff/integrator.limits.toml")
    start = Choices.first(n)
    queue = [(0.0, 0, start)]
    seen = {start}
    tried: list[Attempt] = []
    while queue and len(tried) < MAX_CANDIDATES:
        _, _, choices = heapq.heappop(queue)
        attempt = _attempt(n, choices, corners, folder)
        tried.append(attempt)
        if not attempt.misses:
            return attempt.sizing
        for moved in _moves(n, choices, attempt):
            if moved not in seen:
                seen.add(moved)
                heapq.heappush(queue, (attempt.severity, len(seen), moved))
    text, binding = refusal(n, tried, bool(queue))
    raise Refused(text, binding)


@dataclass
class Attempt:
    choices: Choices
    sizing: Sizing | None
    misses: list                 # worst first
    stopped: bool = False        # the procedure stopped at misses[0]

    @property
    def severity(self) -> float:
        return sum(m.excess for m in self.misses)

    @property
    def within_current(self) -> bool:
        return not any(m.limit == "supply current" for m in self.misses)


def _attempt(n: Need, choices: Choices, corners: list[simulate.Corner], folder: Path) -> Attempt:
    """One candidate: the plain sizing procedure under these choices."""
    try:
        sizing = _size_with(n, choices, corners, folder)
    except Missed as stopped:
        others = sorted(stopped.others, key=lambda m: -m.excess)
        return Attempt(choices, stopped.sizing, [stopped.miss] + others, stopped=True)
    except devices.DeviceError as error:
        # a choice that takes a device off its table's grid is out of reach
        return Attempt(choices, None, [Miss("device tables", "all", str(error), 1.0)])
    found = misses(sizing, corners)
    return Attempt(choices, sizing, sorted(found, key=lambda m: -m.excess))


def _moves(n: Need, c: Choices, attempt: Attempt) -> list[Choices]:
    """The candidates one step away that act on each missed limit, the
    worst limit's first."""
    missed = attempt.misses
    moves = []

    def move(**changes):
        moved = replace(c, **changes)
        if moved not in moves:
            moves.append(moved)

    for limit in dict.fromkeys(m.limit for m in missed):
        longer = [length for length in PAIR_LENGTHS if length > c.pair_l]
        if limit in ("noise", "gain") and longer:
            move(pair_l=longer[0])
        if limit == "noise" and c.thermal_share > LEAST_THERMAL_SHARE:
            move(thermal_share=round(max(LEAST_THERMAL_SHARE, c.thermal_share * 0.7), 4))
        if limit in ("settling", "iterations") and c.stage2_inversion > LEAST_STAGE2_INVERSION:
            move(stage2_inversion=round(c.stage2_inversion - 0.15, 3))
        if limit == "settling":
            if c.settle_share > LEAST_SETTLE_SHARE:
                move(settle_share=round(c.settle_share - 0.1, 3))
            if c.slew_share > LEAST_SLEW_SHARE:
                move(slew_share=round(c.slew_share - 0.15, 3))
        if limit == "supply current":
            if c.ibias_a > n.ibias_a / UNIT_STEPS_DOWN * 1.001:
                move(ibias_a=c.ibias_a / 2)
            if _noise_sets_current(attempt):
                # only a larger white-noise share shrinks a tail set by the noise
                if c.thermal_share < THERMAL_SHARE:
                    move(thermal_share=round(min(THERMAL_SHARE, c.thermal_share / 0.7), 4))
                continue

            # The integrator's switches are sized in the share its OTA leaves.
            # A longer slew asks a faster crossover and a shorter one a faster
            # output, so the slew share moves both ways.
            if n.network == "sc" and c.settle_share < MOST_SETTLE_SHARE:
                move(settle_share=round(c.settle_share + 0.1, 3))
            if c.slew_share < MOST_SLEW_SHARE:
                move(slew_share=round(c.slew_share + 0.15, 3))
            if c.slew_share > LEAST_SLEW_SHARE:
                move(slew_share=round(c.slew_share - 0.15, 3))
            if c.stage2_inversion < MOST_STAGE2_INVERSION:
                move(stage2_inversion=round(c.stage2_inversion + 0.05, 3))
            if c.p2_ratio > LEAST_P2_RATIO:
                move(p2_ratio=round(c.p2_ratio - 0.25, 3))
        recovered = any(m.limit == limit and m.corner != "all" for m in missed)
        if limit == "common-mode recovery" and recovered and c.cm_rank < MAX_CM_RANK:
            move(cm_rank=c.cm_rank + 1)
        if limit == "vicm window":
            if c.vicm < MOST_VICM:
                move(vicm=round(c.vicm + 0.05, 3))
            if c.stage2_fingers_max < MOST_STAGE2_FINGERS:
                move(stage2_fingers_max=2 * c.stage2_fingers_max)
            if c.stage2_inversion < MOST_STAGE2_INVERSION:
                move(stage2_inversion=round(c.stage2_inversion + 0.05, 3))
    return moves


def _noise_sets_current(attempt: Attempt) -> bool:
    """Whether the pair's tail, which its noise sets, takes more current
    than the second stage, which the settling sets."""
    if attempt.sizing is None:
        return False
    over = _current_miss(attempt)
    currents = attempt.sizing.prediction(
        next(c for c in simulate.corners() if c.name == over.corner)).op.currents
    return currents["tail"] >= currents["stage2"]


def misses(sizing: Sizing, corners: list[simulate.Corner]) -> list[Miss]:
    """Every limit that the sizing's predictions miss, at each corner."""
    n = sizing.need
    found = []
    for c in corners:
        pr = sizing.prediction(c)
        op = pr.op
        for limit, value, bound, high, text in (
                ("gain", op.gain_db, n.gain_db_min, False, f"{op.gain_db:.1f} dB against at least {n.gain_db_min:g} dB"),
                ("noise", op.noise, n.noise_max, True,
                 f"{op.noise * 1e9:.1f} nV/sqrt(Hz) against at most {n.noise_max * 1e9:g}"),
                ("settling", pr.settling.total_s, n.settle_s, True,
                 f"{pr.settling.total_s * 1e6:.2f} us against at most {n.settle_s * 1e6:g} us"),
                ("swing", op.swing_vpp, n.swing_vpp, False,
                 f"{op.swing_vpp:.2f} Vpp against at least {n.swing_vpp:g} Vpp"),
                ("common-mode recovery", pr.cm.recover_v, CM_RECOVER_MAX_V, True,
                 f"{pr.cm.recover_v * 1e3:.2f} mV against at most {CM_RECOVER_MAX_V * 1e3:g} mV"),
                ("supply current", pr.current_a, n.current_max_a, True,
                 f"{pr.current_a * 1e6:.2f} uA against its share of {n.current_max_a * 1e6:.2f} uA")):
            excess = (value - bound) / abs(bound) if high else (bound - value) / abs(bound)
            if excess > 0:
                found.append(Miss(limit, c.name, text, excess))
        if not vicm_inside(op, VICM_MARGIN):
            room = min(op.vicm - op.window[0], op.window[1] - op.vicm)
            found.append(Miss("vicm window", c.name,
                              f"vicm {op.vicm:.3f} V is not {VICM_MARGIN} V inside the window "
                              f"{op.window[0]:.3f} to {op.window[1]:.3f} V",
                              (VICM_MARGIN - room) / VICM_MARGIN))
    return found


def refusal(n: Need, tried: list[Attempt], more: bool) -> tuple[str, Miss]:
    """Why no candidate sizes: the binding limit at its corner, the best figure
    reached, and what ran out."""
    # prefer a whole sizing within the current share, then the least severe
    whole = [a for a in tried if a.sizing is not None and not a.stopped]
    within = [a for a in whole if a.within_current]
    # keep stopped drafts over the share, which still show what the current serves
    over = [a for a in whole if not a.within_current] or \
        [a for a in tried if a.sizing is not None and not a.within_current]
    if within or not over:
        best = min(within or tried, key=lambda a: a.severity)
        miss = best.misses[0]
        ran_out = _ran_out(n, best, miss)
    else:
        # name the limit that sets the current of the sizings over the share
        best = min(over, key=lambda a: _current_miss(a).excess)
        miss, ran_out = _over_current(n, best, _current_miss(best))
    searched = (f"{len(tried)} candidates tried" + (f", the search stopped at {MAX_CANDIDATES}" if more else ""))
    return (f"{n.cell}: {miss.limit} binds at {miss.corner}: best {miss.text}; {ran_out} "
            f"({searched})"), miss


def _current_miss(attempt: Attempt) -> Miss:
    return next(m for m in attempt.misses if m.limit == "supply current")


def _over_current(n: Need, best: Attempt, over: Miss) -> tuple[Miss, str]:
    """The limit that asks more current than the share, and what the share
    would give.

    The pair's tail is set by its noise and the second stage by the
    settling; the larger of the two names the limit.  gm1 and the crossover
    scale with the current they are given.  Where the scaled figure would
    still meet its limit, the current itself binds and the search ran out.
    """
    corners = {c.name: c for c in simulate.corners()}
    sizing = best.sizing
    pr = sizing.prediction(corners[over.corner])
    currents = pr.op.currents
    moving = currents["tail"] + currents["stage2"]
    ratio = max(0.0, 1.0 - (pr.current_a - n.current_max_a) / moving)
    asked = f"{pr.current_a * 1e6:.2f} uA against a share of {n.current_max_a * 1e6:.2f} uA"
    share = f"supply current: {n.current_max_a * 1e6:.2f} uA"
    searched = (f"the search's choices: unit current down to {best.choices.ibias_a * 1e9:.1f} nA, "
                f"settling share {best.choices.settle_share:g}, slew share {best.choices.slew_share:g}")
    if _noise_sets_current(best):
        noisy = max((sizing.prediction(c) for c in corners.values()), key=lambda p: p.op.noise)
        needed = noisy.op.gm1 * (noisy.op.noise / n.noise_max) ** 2
        if noisy.op.gm1 * ratio >= needed:
            return over, searched
        miss = Miss("noise", noisy.corner, f"{noisy.op.noise * 1e9:.1f} nV/sqrt(Hz) against at most "
                    f"{n.noise_max * 1e9:g} on {asked}", over.excess)
        return miss, (f"{share} gives gm1 at most {noisy.op.gm1 * ratio * 1e6:.1f} uS at "
                      f"{noisy.corner}; noise needs {needed * 1e6:.1f} uS")
    slow = max((sizing.prediction(c) for c in corners.values()), key=lambda p: p.settling.total_s)
    needed = slow.crossover_hz * slow.settling.total_s / n.settle_s
    if slow.crossover_hz * ratio >= needed:
        return over, searched
    miss = Miss("settling", slow.corner, f"{slow.settling.total_s * 1e6:.2f} us against at most "
                f"{n.settle_s * 1e6:g} us on {asked}", over.excess)
    return miss, (f"{share} gives a crossover of at most {slow.crossover_hz * ratio / 1e3:.0f} kHz "
                  f"at {slow.corner}; settling needs {needed / 1e3:.0f} kHz")


def _ran_out(n: Need, best: Attempt, miss: Miss) -> str:
    """The choice that ran out before the missed limit was met."""
    c = best.choices
    return {
        "gain": f"pair length: at most {c.pair_l:g} um (of {', '.join(f'{x:g}' for x in PAIR_LENGTHS)})",
        "noise": f"pair length {c.pair_l:g} um and white-noise share {c.thermal_share:.2f} at their ends",
        "settling": f"settling share {c.settle_share:g} and slew share {c.slew_share:g} at their ends",
        "swing": f"supply: vcm {n.vcm:g} V leaves at most that swing",
        "common-mode recovery": f"common-mode paths: none of the first {c.cm_rank + 1} that keep "
                                f"{CM_PM_TARGET:g} degrees recovers",
        "common-mode margin": f"common-mode paths: {MAX_CM_DIODE} diode units and feeds of "
                              f"{', '.join(f'{w:g}' for w in FEED_WIDTHS)} um",
        "vicm window": f"second stage: {c.stage2_fingers_max} fingers and vicm up to {c.vicm:g} V",
        "supply current": f"unit current down to {c.ibias_a * 1e9:.1f} nA and settling share "
                          f"{c.settle_share:g}",
        "iterations": "the iteration count",
        "device tables": "the device tables' grid",
    }[miss.limit]


def sizing_settling(pr: Prediction, n: Need) -> float:
    """The settling time that a draft must bring within its share: the
    longer of the large-signal model's and the first cut's."""
    return max(pr.settling.total_s, pr.first_cut(n).total_s)


def _size_with(n: Need, choices: Choices, corners: list[simulate.Corner], folder: Path) -> Sizing:
    """The sizing procedure under one set of choices."""
    n = replace(n, ibias_a=choices.ibias_a, pair_l=choices.pair_l, vicm=choices.vicm)
    sizing = Sizing(n, _draft(n, 2, PAIR_FINGER_STEP, 1, 1, 10.0, 1.0), folder)
    typical = next(c for c in corners if c.process == "tt")
    t_typ = sizing.tables(typical.name)
    unit = n.ibias_a

    cin = 0.0
    pair_fingers = PAIR_FINGER_STEP
    speed = 1.0
    sped_up, last_slowest = False, math.inf
    least_stage2 = 1
    log: list = []
    for _ in range(MAX_ITERATIONS):
        log = []
        beta = feedback(n, cin)
        c2 = load(n, cin)

        # crossover and slew rate that settle in the share of the limit
        start, at_input = kick(n, cin, n.cl_f + n.extra_load_f)
        try:
            fc, sr = loop.settling_requirements(choices.settle_share * n.settle_s, n.step_v, beta,
                                                LINEAR_RANGE_V, choices.p2_ratio, n.accuracy,
                                                choices.slew_share, start_error=start,
                                                input_step_v=at_input)
        except ValueError as error:
            raise Missed(Miss("settling", "all", str(error), 1.0)) from None
        fc *= speed
        ugf = fc / beta
        log.append(("beta", "feedback factor of the phase-2 network (loop.feedback_factor)", beta))
        log.append(("kick", "output error at the phase's start over the step, the packet shared on the summing node", start))
        log.append(("crossover_hz", "slew plus two-pole settling in "
                    f"{choices.settle_share:g} x {n.settle_s * 1e6:g} us (loop.settling_requirements), "
                    f"times {speed:.3f} for the corners' spread", fc))
        log.append(("ugf_hz", "crossover / beta", ugf))
        log.append(("slew_v_per_s", "slew rate of the same split", sr))

        # pair current from its white noise share: 2 (2 n kT / gm1) (1 + gm3/gm1)
        pair_point = _gm_per_current(t_typ.p, n.pair_l, 0.3, 0.4, PAIR_INVERSION)
        gm_id = pair_point.gm_id
        en_white = math.sqrt(choices.thermal_share) * NOISE_MARGIN * n.noise_max
        gm1_noise = 2 * 2 * SLOPE_FACTOR * KT_300 * LOAD_NOISE_SHARE / en_white ** 2
        log.append(("gm1_noise_s", "2 (2 n kT / gm1)(1 + gm3/gm1) within "
                    f"{choices.thermal_share:g} of ({NOISE_MARGIN:g} x noise limit)^2", gm1_noise))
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
        stage2_point = _gm_per_current(t_typ.n, 1.0, n.vcm, 0.0, choices.stage2_inversion)
        gm6 = 2 * math.pi * choices.p2_ratio * fc * c2
        i6 = max(gm6 / stage2_point.gm_id, sr * c2, unit)
        stage2_units = math.ceil(i6 / unit - 1e-9)
        stage2_fingers = max(least_stage2, round(stage2_units * unit / (stage2_point.id * devices.FINGER_W)))
        log.append(("gm6_s", f"2 pi {choices.p2_ratio:g} fc C_load", gm6))
        log.append(("stage2_a", "gm6 / (gm/ID), the output slew, in whole units", stage2_units * unit))

        # Widen the second stage until vicm sits inside the pair's window:
        # its gate-source voltage is the pair's drain.  Try the widest first,
        # so that a window out of reach is found in one step.
        def lower_edge(fingers: int) -> float:
            trial = _draft(n, tail_units, pair_fingers, stage2_units, fingers, cc_side, 1.0)
            return max(sizing.operating(trial, c).window[0] for c in corners)

        widest = max(stage2_fingers, choices.stage2_fingers_max)
        if lower_edge(stage2_fingers) > n.vicm - VICM_MARGIN:
            if lower_edge(widest) > n.vicm - VICM_MARGIN:
                raise Missed(Miss("vicm window", "all",
                                  f"vicm {n.vicm:g} V is not {VICM_MARGIN} V above the window's lower "
                                  f"edge ({lower_edge(widest):.3f} V) with {widest} second-stage fingers",
                                  (lower_edge(widest) - (n.vicm - VICM_MARGIN)) / VICM_MARGIN))
            while lower_edge(stage2_fingers) > n.vicm - VICM_MARGIN:
                stage2_fingers += 1
        draft = _draft(n, tail_units, pair_fingers, stage2_units, stage2_fingers, cc_side, 1.0)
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
        predictions = [sizing.prediction(c) for c in corners]
        new_cin = max(pr.op.cin_f for pr in predictions)
        noisy = max(pr.op.noise for pr in predictions) > NOISE_MARGIN * n.noise_max
        slow = max(predictions, key=lambda pr: sizing_settling(pr, n))
        slowest = sizing_settling(slow, n) / (choices.settle_share * n.settle_s)
        if noisy and pair_fingers + PAIR_FINGER_STEP <= MAX_PAIR_FINGERS:
            pair_fingers += PAIR_FINGER_STEP
        elif slowest > 1.0:
            # A faster crossover asks a wider second stage, whose own
            # capacitance pulls its pole down; past the device's speed each
            # step settles slower.  Go back to the fastest sizing there and
            # let the limit itself judge it.
            if sped_up and slowest > last_slowest:
                tail_units, pair_fingers, stage2_units, stage2_fingers, cc_side, rz_l, \
                    sizing.description, log = fastest
                if last_slowest * choices.settle_share > 1.0:
                    raise Missed(Miss("settling", last_corner,
                                      f"{last_slowest * choices.settle_share * n.settle_s * 1e6:.2f} us "
                                      f"at best against at most {n.settle_s * 1e6:g} us; a faster "
                                      f"crossover pulls the second pole down",
                                      last_slowest * choices.settle_share - 1.0))
                break
            speed *= min(slowest, 1.5) * 1.02
            sped_up, last_slowest, last_corner = True, slowest, slow.corner
            fastest = (tail_units, pair_fingers, stage2_units, stage2_fingers, cc_side, rz_l,
                       sizing.description, log)
            cin = new_cin
            continue
        elif abs(new_cin - cin) < 0.02 * max(cin, 1e-15):
            break
        sped_up = False
        cin = new_cin
    else:
        raise Missed(Miss("iterations", "all", f"no sizing settles after {MAX_ITERATIONS} iterations", 1.0))
    sizes = dict(tail_units=tail_units, pair_fingers=pair_fingers, stage2_units=stage2_units,
                 stage2_fingers=stage2_fingers, cc_side=cc_side, rz_l=rz_l)

    load_cap = sizing.description.cload_f

    def draft_with(path: tuple[int, float], vicm_l: float | None = None) -> Description:
        return replace(_draft(n, **sizes, cm_diode=path[0], feed_w=path[1], vicm_l=vicm_l),
                       cload_f=load_cap)

    # Common-mode path: the fewest diode units, then the widest feed, that
    # keep the loop's margin; the search may take a later one.  A narrower
    # feed lowers the loop's gain.
    margin = -math.inf
    keeping = -1
    for path in [(units, width) for units in range(1, MAX_CM_DIODE + 1) for width in FEED_WIDTHS]:
        sizing.description = draft_with(path)
        if cm_sign(sizing.description) != -1:
            raise SizingError(f"{n.cell}: a rising vcmfb raises the outputs; the common-mode loop would latch")
        try:
            margin = min(sizing.prediction(c).cm.pm_deg for c in corners)
        except SizingError:
            continue
        if margin >= CM_PM_TARGET:
            keeping += 1
            if keeping == choices.cm_rank:
                break
    else:
        if keeping >= 0:
            raise Missed(Miss("common-mode recovery", "all",
                              f"each of the {keeping + 1} paths that keep {CM_PM_TARGET:g} degrees "
                              f"tried", 1.0))

        # Name the draft's other misses with the first path, which draws the
        # least: a pair sized past the current share loads the loop too.
        sizing.description = draft_with((1, FEED_WIDTHS[0]))
        try:
            others = [m for m in misses(sizing, corners)
                      if m.limit not in ("common-mode recovery", "common-mode margin", "vicm window")]
        except SizingError:
            others = []
        raise Missed(Miss("common-mode margin", "all",
                          f"no path keeps {CM_PM_TARGET:g} degrees (last margin {margin:.1f} degrees)",
                          1.0), sizing if others else None, others)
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
    if d.design != n.design:
        raise SizingError(f"{folder / (n.cell + '.json')}: sized for {d.design}, not {n.design}")
    return Sizing(n, d, tables)


def operating_gm1(d: Description, c: simulate.Corner, sizing: Sizing) -> float:
    return sizing.operating(d, c).gm1


def predictions(d: Description, corners: list[simulate.Corner], folder: str | Path = "build/devices",
                root: Path = ROOT, spec: str | None = None) -> list[Prediction]:
    """Predict a given description at each corner, without sizing it again;
    spec names the specification file of one sized from a file."""
    n = need(spec or d.design, root)
    if n.design != d.design:
        raise SizingError(f"{spec}: the specification of {n.design}, not of {d.design}")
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
    header = ("corner   gm1 uS  UGF MHz  PM deg  gain dB  settle us  first cut us  slewing us  noise nV  "
              "I uA   vicm window V   swing Vpp  beta")
    lines.append(header)
    for c in corners:
        pr = sizing.prediction(c)
        op = pr.op
        lines.append(
            f"{c.name:<8} {op.gm1 * 1e6:6.2f} {pr.ugf_hz / 1e6:8.3f} {phase_margin_of(d, pr):7.1f} "
            f"{op.gain_db:8.1f} {pr.settling.total_s * 1e6:10.3f} {pr.first_cut(n).total_s * 1e6:13.3f} "
            f"{pr.settling.slew_s * 1e6:11.3f} "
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
