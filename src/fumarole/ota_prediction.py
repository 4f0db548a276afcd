"""Two-stage Miller OTA predictions."""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from . import devices, loop, simulate, transient
from .ota_cell import (Description, SizingError, Transistor, cap_corner, mim_value, res_corner,
                       resistor_value)

QUANTITIES = ("input_pair_gm", "unity_gain_frequency", "settling_time_0p1pct", "input_noise_10k")
THERMAL_VOLTAGE_PER_K = 8.617333e-5

# Keep a device's drain-source voltage at least 5 kT/q above the rails of its
# region; weak-inversion saturation needs about 4 kT/q.
SATURATION_UT = 5.0

# Start the common-mode recovery 0.3 V off vcm and judge it after ten periods.
RECOVER_START_V = 0.3
RECOVER_PERIODS = 10


# ---- the loop around the OTA -------------------------------------------------

@dataclass(frozen=True)
class Need:
    design: str
    cell: str
    network: str                 # "cds" (the integrator) or "sc" (plain SC integrator)
    fclk_hz: float
    step_v: float                # differential output step of one phase
    settle_s: float
    accuracy: float
    gain_db_min: float
    noise_max: float             # V/sqrt(Hz) at 10 kHz, differential, input-referred
    current_max_a: float         # the OTA's share, ibias counted
    swing_vpp: float             # differential
    cfb_f: float                 # feedback (integrating) capacitor
    cs_f: float                  # sense pair sum, or sampling capacitor
    cp_f: float                  # beam, or summing-node parasitic
    ch_f: float | None           # CDS hold capacitor
    cl_f: float                  # load on each output
    extra_load_f: float          # common-mode sense capacitors on each output
    cmfb_switched_f: float       # the CMFB's switched capacitor on each output
    vcm: float                   # output common mode
    vicm: float                  # input common mode while the stages are sized
    ibias_a: float
    pair_l: float
    sources: dict = field(default_factory=dict)


def feedback(n: Need, cin_f: float) -> float:
    if n.network == "cds":
        return loop.feedback_factor(n.cfb_f, n.cp_f, n.cs_f, n.ch_f, cin_f)
    return n.cfb_f / (n.cfb_f + n.cs_f + n.cp_f + cin_f)


def load(n: Need, cin_f: float) -> float:
    if n.network == "cds":
        return loop.load_capacitance(n.cl_f, n.cfb_f, n.cp_f, n.cs_f, n.ch_f, cin_f, n.extra_load_f)
    rest = n.cs_f + n.cp_f + cin_f
    return n.cl_f + n.extra_load_f + n.cfb_f * rest / (n.cfb_f + rest)


# ---- operating point from the tables ---------------------------------------

@dataclass(frozen=True)
class Operating:
    corner: str
    vdd: float
    currents: dict               # branch currents, A
    voltages: dict               # node voltages, V
    points: dict                 # name -> devices.Point
    gm1: float
    gds1: float
    gm3: float
    gds3: float
    gm6: float
    gds6: float
    gds7: float
    cin_f: float
    c1_f: float
    noise: float                 # differential input-referred, V/sqrt(Hz) at 10 kHz
    gain_db: float
    window: tuple[float, float]  # input common-mode window
    swing_vpp: float
    vicm: float
    vcmfb: float                 # what the first stage needs to balance
    vcmfb_ref: float             # what the replica makes
    gm_control: float            # vcmfb's device
    gm_diode: float              # the load diode
    c_vbn_f: float               # the load diode's node
    c_vcmfb_f: float             # vcmfb's gate


class Tables:
    """The device tables of one corner, loaded once."""

    def __init__(self, corner: str, folder: str | Path):
        self.n = devices.load("nfet", corner, folder)
        self.p = devices.load("pfet", corner, folder)


def _density(t: Transistor, current: float) -> float:
    return current / (t.fingers * t.w)


def _diode(table, t: Transistor, current: float, vsb: float = 0.0, start: float = 0.5):
    """Gate-source voltage of a diode at a current."""
    vgs = start
    for _ in range(40):
        point = table.at_current_density(t.l, _density(t, current), vgs, vsb)
        if abs(point.vgs - vgs) < 1e-6:
            break
        vgs = point.vgs
    return point


def _mirror(table, t: Transistor, vgs: float, vds: float, vsb: float = 0.0):
    return table.at(t.l, vgs, vds, vsb)


def _current(point, t: Transistor) -> float:
    return point.id * t.fingers * t.w


def operating(d: Description, c: simulate.Corner, tables: Tables) -> Operating:
    """Bias, small-signal values and noise at one corner, from the tables."""
    p, n = tables.p, tables.n
    vdd, ibias = c.vdd, d.ibias_a
    ut = THERMAL_VOLTAGE_PER_K * (c.temp + 273.15)
    T = d.transistor

    # reference branches
    ref_n = _diode(n, T("bias_n"), ibias)
    mirror_n = _mirror(n, T("bias_mirror"), ref_n.vgs, 0.6)
    i_ref = _current(mirror_n, T("bias_mirror"))
    ref_p = _diode(p, T("bias_p"), i_ref)
    vsg_ref = ref_p.vgs
    unit = i_ref / (T("bias_p").fingers * T("bias_p").w)

    def source_current(t: Transistor, vsd: float) -> float:
        return _current(_mirror(p, t, vsg_ref, max(vsd, 0.05)), t)

    # solve vicm, one mirrored unit into the resistor
    r_vicm = resistor_value(d.resistor("vicm_resistor").l, res_corner(c))
    vicm = 0.4
    for _ in range(60):
        i_vicm = source_current(T("vicm_source"), vdd - vicm)
        if abs(i_vicm * r_vicm - vicm) < 1e-7:
            break
        vicm = i_vicm * r_vicm
    else:
        raise SizingError(f"{c.name}: vicm does not settle")

    # second stage first: its gate voltage is the first stage's output
    v_out = d.vcm
    i7 = source_current(T("source_p"), vdd - v_out)
    m6 = n.at_current_density(T("stage2_p").l, _density(T("stage2_p"), i7), v_out)
    v_d1 = m6.vgs

    # tail and pair, solved together through the tail node
    def pair_at(tail: Transistor, pair: Transistor, v_tail: float, v_drain: float, share: float):
        i_tail = source_current(tail, vdd - v_tail)
        return i_tail, p.at_current_density(pair.l, _density(pair, share * i_tail),
                                            max(v_tail - v_drain, 0.05), max(vdd - v_tail, 0.0))

    def solve_tail(tail: Transistor, pair: Transistor, v_drain: float, share: float, v_tail: float):
        # step the tail node by secants
        previous = None
        for _ in range(30):
            i_tail, point = pair_at(tail, pair, v_tail, v_drain, share)
            error = vicm + point.vgs - v_tail
            if abs(error) < 1e-7:
                break
            if previous and previous[1] != error:
                step = -error * (v_tail - previous[0]) / (error - previous[1])
            else:
                step = error
            previous = (v_tail, error)
            v_tail += step
        return v_tail, i_tail, point

    v_tail, i_tail, m1 = solve_tail(T("tail"), T("pair_p"), v_d1, 0.5, vicm + 0.6)
    m3 = n.at_current_density(T("load_p").l, _density(T("load_p"), i_tail / 2), v_d1)
    m7 = _mirror(p, T("source_p"), vsg_ref, vdd - v_out)

    # balance the common-mode path: the diode mirrors the loads, vcmfb's
    # device takes the rest of the sources' current
    vbn = m3.vgs
    diode = _mirror(n, T("cm_diode"), vbn, vbn)
    i_cm = source_current(T("cm_source"), vdd - vbn) + source_current(T("cm_feed"), vdd - vbn)
    i_control = i_cm - _current(diode, T("cm_diode"))
    if i_control <= 0:
        raise SizingError(f"{c.name}: the load diode takes all of cm_source's current; "
                          f"vcmfb has nothing to steal")
    control = n.at_current_density(T("cm_control").l, _density(T("cm_control"), i_control), vbn)

    # settle the replica's pair on its load diode
    replica_drain, r_tail = vbn, v_tail
    for _ in range(30):
        r_tail, r_i, r_pair = solve_tail(T("replica_tail"), T("replica_pair"), replica_drain, 1.0, r_tail)
        new = _diode(n, T("replica_load"), r_i, start=replica_drain).vgs
        if abs(new - replica_drain) < 1e-6:
            break
        replica_drain = new
    vcmfb_ref = control.vgs
    for _ in range(40):
        i_mirror = _current(_mirror(n, T("replica_mirror"), replica_drain, vcmfb_ref), T("replica_mirror"))
        i_replica_source = (source_current(T("replica_source"), vdd - vcmfb_ref)
                            + source_current(T("replica_feed"), vdd - vcmfb_ref))
        i_replica_control = i_replica_source - i_mirror
        if i_replica_control <= 0:
            raise SizingError(f"{c.name}: the replica's mirror takes all of its source's current")
        new = _diode(n, T("replica_control"), i_replica_control, start=vcmfb_ref).vgs
        if abs(new - vcmfb_ref) < 1e-6:
            break
        vcmfb_ref = new

    # scale per-um points to each device
    def total(point, t):
        return point.for_width(t.w * t.fingers)

    s1, s3, s6, s7 = (total(m1, T("pair_p")), total(m3, T("load_p")),
                      total(m6, T("stage2_p")), total(m7, T("source_p")))
    gain = (s1["gm"] / (s1["gds"] + s3["gds"])) * (s6["gm"] / (s6["gds"] + s7["gds"]))
    sc, sd = total(control, T("cm_control")), total(diode, T("cm_diode"))

    # differential input noise: both halves of pair and loads
    noise = math.sqrt(2.0 * (s1["noise_psd"] + s3["noise_psd"] * (s3["gm"] / s1["gm"]) ** 2))

    # input window: the tail and the pair each keep SATURATION_UT kT/q
    margin = SATURATION_UT * ut
    window = (v_d1 + margin - m1.vgs, vdd - margin - m1.vgs)
    vdsat6 = margin
    swing = 2.0 * 2.0 * min(v_out - vdsat6, vdd - margin - v_out)

    currents = {"ibias": ibias, "reference": i_ref, "tail": i_tail, "stage2": 2 * i7,
                "cm_branch": i_cm, "replica": r_i + i_replica_source, "vicm": i_vicm}
    currents["total"] = sum(currents.values())
    return Operating(
        corner=c.name, vdd=vdd, currents=currents,
        voltages={"tail": v_tail, "d1": v_d1, "out": v_out, "vsg_ref": vsg_ref, "unit_density": unit,
                  "vbn": vbn, "replica_drain": replica_drain},
        points={"pair": m1, "load": m3, "stage2": m6, "source": m7, "control": control, "diode": diode},
        gm1=s1["gm"], gds1=s1["gds"], gm3=s3["gm"], gds3=s3["gds"], gm6=s6["gm"],
        gds6=s6["gds"], gds7=s7["gds"], cin_f=s1["cgg"] + s1["cgd"],
        c1_f=s6["cgg"] + s1["cgd"] + s3["cgd"], noise=noise, gain_db=20 * math.log10(gain),
        window=window, swing_vpp=swing, vicm=vicm, vcmfb=control.vgs, vcmfb_ref=vcmfb_ref,
        gm_control=sc["gm"], gm_diode=sd["gm"],
        c_vbn_f=2 * s3["cgg"] + sd["cgg"] + sc["cgd"], c_vcmfb_f=sc["cgg"])


def vicm_inside(op: Operating, margin: float) -> bool:
    """vicm at least margin inside the pair's window."""
    return op.window[0] + margin <= op.vicm <= op.window[1] - margin


# ---- predictions -----------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    corner: str
    op: Operating
    beta: float
    cload_f: float
    cc_f: float
    ugf_hz: float
    crossover_hz: float
    p2_hz: float
    slew_rate: float
    linear_range_v: float
    network: transient.Network
    current_a: float
    cm: "CommonModeLoop"

    # Solve the settling only where it is read, since the sizing predicts
    # many drafts for their common-mode loop alone.
    @cached_property
    def settling(self) -> loop.Settling:
        return transient.settling(self.network)

    def first_cut(self, n: Need) -> loop.Settling:
        """Slew, then two poles from the kicked start (loop.settling_time),
        the form that sizes the crossover."""
        start, at_input = kick(n, self.op.cin_f, n.cl_f + n.extra_load_f + self.op.c1_f)
        return loop.settling_time(n.step_v, self.beta, self.crossover_hz, self.p2_hz, self.slew_rate,
                                  self.linear_range_v, n.accuracy, start, at_input)

    def quantities(self) -> dict[str, float]:
        return {"input_pair_gm": self.op.gm1, "unity_gain_frequency": self.ugf_hz,
                "settling_time_0p1pct": self.settling.total_s,
                "input_noise_10k": self.op.noise}


def unity_gain(gm1: float, cc_f: float, p2_hz: float) -> float:
    """Frequency where gm1 / (w Cc) / |1 + j f / p2| falls to 1."""
    f0 = gm1 / (2 * math.pi * cc_f)
    low, high = f0 / 10, f0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if f0 / middle / math.hypot(1.0, middle / p2_hz) > 1:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def kick(n: Need, cin_f: float, cout_f: float) -> tuple[float, float]:
    """Output error at the start of the phase, as a multiple of the step, and
    the differential step at the OTA input.

    The packet lands on the summing node before the OTA can answer, so it
    shares itself among every capacitor there, the output's load through
    CFB among them, and kicks the output the wrong way.
    """
    q = n.step_v / 2 * n.cfb_f
    if n.network == "cds":
        series_in = n.ch_f * cin_f / (n.ch_f + cin_f)
        node = n.cs_f + n.cp_f + series_in + n.cfb_f * cout_f / (n.cfb_f + cout_f)
        jump = q / node
        at_input = jump * n.ch_f / (n.ch_f + cin_f)
    else:
        node = n.cs_f + n.cp_f + cin_f + n.cfb_f * cout_f / (n.cfb_f + cout_f)
        jump = q / node
        at_input = jump
    wrong_way = jump * n.cfb_f / (n.cfb_f + cout_f)
    return 1.0 + wrong_way / (n.step_v / 2), 2.0 * at_input


def zero_hz(d: Description, op: Operating, cc_f: float, c: simulate.Corner) -> float:
    """Zero of the Miller branch, 1 / (2 pi Cc (1/gm6 - Rz)): positive in the
    right half plane."""
    rz = resistor_value(d.resistor("null_p").l, res_corner(c))
    difference = 1.0 / op.gm6 - rz
    if abs(difference) < 1e-9:
        return math.inf
    return 1.0 / (2 * math.pi * cc_f * difference)


def predict(d: Description, n: Need, c: simulate.Corner, tables: Tables,
            op: Operating | None = None) -> Prediction:
    op = op or operating(d, c, tables)
    cc = mim_value(d.capacitor("miller_p").side, cap_corner(c))
    beta = feedback(n, op.cin_f)
    c2 = load(n, op.cin_f)

    # second pole of the Miller pair; the zero's phase folded into it
    p2 = op.gm6 * cc / (2 * math.pi * (op.c1_f * c2 + cc * (op.c1_f + c2)))
    zero = zero_hz(d, op, cc, c)
    p2 = 1.0 / max(1.0 / p2 + 1.0 / zero, 0.1 / p2)
    ugf = unity_gain(op.gm1, cc, p2)
    crossover = beta * op.gm1 / (2 * math.pi * cc)
    slew = min(op.currents["tail"] / cc, (op.currents["stage2"] / 2) / c2)
    linear = op.currents["tail"] / op.gm1
    network = settling_network(d, n, op, cc, c)
    cm = common_mode_loop(d, n, op, cc, c2, p2)
    return Prediction(c.name, op, beta, c2, cc, ugf, crossover, p2, slew, linear, network,
                      op.currents["total"], cm)


def settling_network(d: Description, n: Need, op: Operating, cc_f: float,
                     c: simulate.Corner) -> transient.Network:
    """The OTA's large-signal terms in its phase-2 network, solved over the
    agreement bench's phase of three settling limits."""
    return transient.Network(
        n.network, n.cfb_f, n.cs_f, n.cp_f, n.ch_f if n.network == "cds" else None,
        n.cl_f + n.extra_load_f, op.cin_f, op.c1_f, cc_f,
        resistor_value(d.resistor("null_p").l, res_corner(c)), op.currents["tail"], op.gm1,
        op.currents["stage2"] / 2, op.gm6, op.gds1 + op.gds3, op.gds6 + op.gds7, c.temp,
        n.step_v, n.accuracy, 3 * n.settle_s)


def phase_margin_of(d: Description, pr: Prediction) -> float:
    """90 degrees less the second pole's and the nulling R-C pole's lag at the UGF."""
    rz = resistor_value(d.resistor("null_p").l)
    p3 = 1.0 / (2 * math.pi * rz * pr.op.c1_f)
    return 90.0 - math.degrees(math.atan(pr.ugf_hz / pr.p2_hz)) - math.degrees(math.atan(pr.ugf_hz / p3))


# ---- common-mode loop ------------------------------------------------------

FIXED_NETS = {"vdda", "vssa", "ibias", "inp", "inn", "vicm", "vcmfb_ref"}


def cm_sign(d: Description) -> int:
    """Sign of the outputs' answer to a rising vcmfb, traced through the
    description: -1 when they fall, as the loop needs.

    A rising gate pulls its drain down (an nfet sinks more, a pfet sources
    less); a moving source moves its drain the same way.  A node reached
    with both signs, or no output reached, is refused.
    """
    signs = {"vcmfb": 1}

    def mark(net: str, sign: int, device: str) -> bool:
        if net in FIXED_NETS:
            return False
        if net in signs:
            if signs[net] != sign:
                raise SizingError(f"{d.cell}: vcmfb reaches {net} with both signs (at {device})")
            return False
        signs[net] = sign
        return True

    changed = True
    while changed:
        changed = False
        for t in d.transistors:
            if t.gate in signs and t.drain != t.gate:
                changed |= mark(t.drain, -signs[t.gate], t.name)
            if t.source in signs and t.gate not in signs:
                changed |= mark(t.drain, signs[t.source], t.name)
    if "outp" not in signs or "outn" not in signs:
        raise SizingError(f"{d.cell}: vcmfb reaches no output through the devices")
    if signs["outp"] != signs["outn"]:
        raise SizingError(f"{d.cell}: vcmfb moves the two outputs apart")
    return signs["outp"]


@dataclass(frozen=True)
class CommonModeLoop:
    """The common-mode loop broken at vcmfb, in phase 1 (sense and switched
    capacitors both on vcmfb, the larger loop gain)."""
    sign: int                    # -1: a rising vcmfb lowers the outputs
    sense_share: float           # vcmfb's share of the outputs' swing
    gm_path: float               # from vcmfb to each first-stage output, S
    dc_gain: float               # loop gain at DC, negative for positive feedback
    ugf_hz: float
    p_vbn_hz: float
    pm_deg: float                # negative for positive feedback
    offset_v: float              # output common mode less vcm, from the replica
    per_period: float            # share of a sense error left after one refresh
    recover_v: float             # predicted distance from vcm after RECOVER_PERIODS


def common_mode_loop(d: Description, n: Need, op: Operating, cc: float, c2: float,
                     p2: float) -> CommonModeLoop:
    """Loop gain of vcmfb -> first-stage loads -> outputs -> sense
    capacitors -> vcmfb from the operating point."""
    sign = cm_sign(d)

    # follow vcmfb through the inverting mirror
    gm_path = op.gm_control * op.gm3 / op.gm_diode

    # In common mode the pair is cascoded by the tail, so the first stage's
    # output sees the load alone.
    a2 = op.gm6 / (op.gds6 + op.gds7)
    dc_gain = -sign * gm_path / op.gds3 * a2

    # divide at vcmfb in phase 1, both capacitors on it
    feedback_cap = 2 * (n.extra_load_f + n.cmfb_switched_f)
    share = feedback_cap / (feedback_cap + op.c_vcmfb_f)

    # cross over as a Miller integrator, with the second pole, the load
    # diode's pole and the nulling resistor's pole beyond
    p_vbn = op.gm_diode / (2 * math.pi * op.c_vbn_f)
    p3 = 1.0 / (2 * math.pi * resistor_value(d.resistor("null_p").l) * op.c1_f)
    f0 = share * gm_path / (2 * math.pi * cc)

    def magnitude(f: float) -> float:
        return f0 / f / math.hypot(1.0, f / p2) / math.hypot(1.0, f / p_vbn)

    low, high = f0 / 1e3, f0
    for _ in range(80):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    lag = 90.0 + sum(math.degrees(math.atan(ugf / p)) for p in (p2, p_vbn, p3))
    pm = 180.0 - lag if sign < 0 else -lag

    # share the sense error at each refresh
    held = 2 * n.extra_load_f + op.c_vcmfb_f
    per_period = held / (held + 2 * n.cmfb_switched_f)
    offset = op.vcmfb - op.vcmfb_ref
    recover = abs(offset) + RECOVER_START_V * per_period ** RECOVER_PERIODS if sign < 0 else math.inf
    return CommonModeLoop(sign, share, gm_path, dc_gain, ugf, p_vbn, pm, offset, per_period, recover)


def prediction_table(d: Description, found: list[Prediction]) -> str:
    lines = ["| corner | gain dB | noise nV/sqrt(Hz) | UGF MHz | settling us | current uA | "
             "common-mode loop dB | common-mode margin deg | recovery mV |",
             "|---|---|---|---|---|---|---|---|---|"]
    for pr in found:
        cm = pr.cm
        loop_db = math.copysign(20 * math.log10(abs(cm.dc_gain)), cm.dc_gain)
        recover = f"{cm.recover_v * 1e3:.2f}" if math.isfinite(cm.recover_v) else "does not return"
        lines.append(f"| {pr.corner} | {pr.op.gain_db:.1f} | {pr.op.noise * 1e9:.1f} | "
                     f"{pr.ugf_hz / 1e6:.3f} | {pr.settling.total_s * 1e6:.2f} | {pr.current_a * 1e6:.2f} | "
                     f"{loop_db:.1f} | {cm.pm_deg:.1f} | {recover} |")
    sign = "lowers" if cm_sign(d) < 0 else "raises"
    lines.append("")
    lines.append(f"A rising vcmfb {sign} the outputs; a negative loop gain is positive feedback.")
    return "\n".join(lines) + "\n"
