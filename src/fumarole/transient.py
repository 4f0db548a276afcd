"""Large-signal settling of the OTA."""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.integrate import solve_ivp
from scipy.special import expit

from . import loop, measure
from .loop import _not_negative, _positive

ELEMENTARY_CHARGE = 1.602176634e-19
# points of the scan for the last exit from the band
SCAN_POINTS = 20001
# Solve to these tolerances, the absolute one in steps.  Ten times tighter
# moves no agreement network's 0.1 % time by more than 0.03 ns.
RELATIVE_TOLERANCE = 1e-4
ABSOLUTE_TOLERANCE = 1e-6
# subthreshold slope factor of the second stage's exponential end
SLOPE_FACTOR = 1.3


@dataclass(frozen=True)
class Network:
    """One half of the phase-2 network, the other mirrored, and the OTA's
    large-signal terms.  Capacitances are per half; tail_a is the pair's
    tail, stage2_a the second stage's current in one half."""
    network: str                 # "cds" (CH between X and the input) or "sc"
    cfb_f: float
    cs_f: float
    cp_f: float
    ch_f: float | None
    load_f: float                # on each output, the OTA's own load and any extra
    cin_f: float
    c1_f: float
    cc_f: float
    rz_ohm: float
    tail_a: float
    gm1: float
    stage2_a: float
    gm6: float
    first_s: float               # the first stage's output conductance, gds1 + gds3
    output_s: float              # the output's conductance, gds6 + gds7
    temp_c: float
    step_v: float                # differential output step
    accuracy: float
    end_s: float
    gate_ohm: float | None = None    # a switch between CFB's plate and X (cds only)

    def __post_init__(self):
        for name in ("cfb_f", "cs_f", "load_f", "c1_f", "cc_f", "rz_ohm", "tail_a", "gm1",
                     "stage2_a", "gm6", "step_v", "accuracy", "end_s"):
            _positive(name, getattr(self, name))
        for name in ("cp_f", "cin_f", "first_s", "output_s"):
            _not_negative(name, getattr(self, name))
        if self.network not in ("cds", "sc"):
            raise ValueError(f"network {self.network!r} is neither cds nor sc")
        if self.network == "cds":
            _positive("ch_f", self.ch_f)
        if self.gate_ohm is not None:
            if self.network != "cds":
                raise ValueError("a gate between CFB and X needs the cds network")
            _positive("gate_ohm", self.gate_ohm)
        if not math.isfinite(self.temp_c) or self.temp_c <= -273.15:
            raise ValueError(f"temp_c = {self.temp_c!r} is not a temperature")


def _ekv_start(gm_over_id: float, thermal_v: float) -> float:
    """Normalised gate drive u0 where ln(1 + e^u)^2 has the given gm/ID;
    the deep subthreshold end where gm/ID reaches 1 / (n UT)."""
    target = gm_over_id * thermal_v
    if target >= 1.0:
        return -30.0
    low, high = -30.0, 60.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if 1.0 / (1.0 + math.exp(-middle)) / math.log1p(math.exp(middle)) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass
class _System:
    inverse: np.ndarray
    start: np.ndarray
    nodes: dict


def _system(net: Network) -> _System:
    """Capacitance matrix of both halves and the state right after the step."""
    names = (["x"] if net.network == "cds" else []) + (["fb"] if net.gate_ohm else []) \
        + ["in", "v1", "m", "out"]
    nodes = {f"{name}_{half}": i + len(names) * j
             for j, half in enumerate("ab") for i, name in enumerate(names)}
    size = len(nodes)
    c = np.zeros((size, size))
    injected = np.zeros(size)

    def capacitor(a: str, b: str, value: float) -> None:
        for p, q in ((a, b), (b, a)):
            if p in nodes:
                c[nodes[p], nodes[p]] += value
                if q in nodes:
                    c[nodes[p], nodes[q]] -= value

    # place both halves
    for half, sign in (("a", 1.0), ("b", -1.0)):
        summing = f"x_{half}" if net.network == "cds" else f"in_{half}"
        plate = f"fb_{half}" if net.gate_ohm else summing
        capacitor(f"out_{half}", plate, net.cfb_f)
        capacitor(summing, "ground", net.cp_f + net.cs_f)
        if net.network == "cds":
            capacitor(summing, f"in_{half}", net.ch_f)
        capacitor(f"in_{half}", "ground", net.cin_f)
        capacitor(f"v1_{half}", "ground", net.c1_f)
        capacitor(f"m_{half}", f"out_{half}", net.cc_f)
        capacitor(f"out_{half}", "ground", net.load_f)
        injected[nodes[summing]] = -sign * net.step_v / 2 * net.cfb_f

    # share the packet
    inverse = np.linalg.inv(c)
    return _System(inverse, inverse @ injected, nodes)


def _solve(net: Network):
    """Solve both halves from the step to end_s; the dense solution and the
    node indices."""
    system = _system(net)
    nodes = system.nodes
    inp, inn = nodes["in_a"], nodes["in_b"]
    first = np.array([nodes["v1_a"], nodes["v1_b"]])
    miller = np.array([nodes["m_a"], nodes["m_b"]])
    outputs = np.array([nodes["out_a"], nodes["out_b"]])
    gates = [(nodes[f"fb_{h}"], nodes[f"x_{h}"]) for h in "ab"] if net.gate_ohm else []
    size = len(nodes)

    # fit the second stage's law
    thermal = SLOPE_FACTOR * loop.BOLTZMANN * (net.temp_c + 273.15) / ELEMENTARY_CHARGE
    u0 = _ekv_start(net.gm6 / net.stage2_a, thermal)
    level0 = math.log1p(math.exp(u0))
    half_tail = net.tail_a / 2

    def currents(v):
        i = np.zeros(size)
        pair = half_tail * math.tanh(net.gm1 * (v[inp] - v[inn]) / net.tail_a)
        i[first[0]] += pair
        i[first[1]] -= pair
        u = u0 + v[first] / (2 * thermal)
        i[outputs] += net.stage2_a * (1.0 - (np.logaddexp(0.0, u) / level0) ** 2)
        i[first] -= net.first_s * v[first]
        i[outputs] -= net.output_s * v[outputs]
        through = (v[first] - v[miller]) / net.rz_ohm
        i[first] -= through
        i[miller] += through
        for plate, summing in gates:
            flow = (v[plate] - v[summing]) / net.gate_ohm
            i[plate] -= flow
            i[summing] += flow
        return i

    def slope(t, v):
        return system.inverse @ currents(v)

    def jacobian(t, v):
        j = np.zeros((size, size))
        slope_pair = net.gm1 / 2 * (1.0 - math.tanh(net.gm1 * (v[inp] - v[inn]) / net.tail_a) ** 2)
        j[first[0], inp] += slope_pair
        j[first[0], inn] -= slope_pair
        j[first[1], inp] -= slope_pair
        j[first[1], inn] += slope_pair
        u = u0 + v[first] / (2 * thermal)
        level = np.logaddexp(0.0, u)
        gm = net.stage2_a * level * expit(u) / (level0 ** 2 * thermal)
        j[outputs, first] -= gm
        j[first, first] -= net.first_s
        j[outputs, outputs] -= net.output_s
        g = 1.0 / net.rz_ohm
        j[first, first] -= g
        j[first, miller] += g
        j[miller, first] += g
        j[miller, miller] -= g
        for plate, summing in gates:
            g = 1.0 / net.gate_ohm
            j[plate, plate] -= g
            j[plate, summing] += g
            j[summing, plate] += g
            j[summing, summing] -= g
        return system.inverse @ j

    solution = solve_ivp(slope, (0.0, net.end_s), system.start, method="Radau", jac=jacobian,
                         rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_TOLERANCE * net.step_v,
                         dense_output=True)
    if not solution.success:
        raise ValueError(f"large-signal settling: the solver stopped: {solution.message}")
    return solution, nodes, system


def _read(solution, nodes: dict, times: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The differential output and the differential input at times."""
    v = solution.sol(times)
    return v[nodes["out_a"]] - v[nodes["out_b"]], v[nodes["in_a"]] - v[nodes["in_b"]]


def waveform(net: Network, times) -> tuple[np.ndarray, np.ndarray, float]:
    """Error of the differential output from its value at end_s, over that
    value; the pair's drive gm1 vid / I_tail (beyond 1 it is past its linear
    range) at times; and the output at end_s over the step."""
    times = np.asarray(times, dtype=float)
    if np.any(times < 0) or np.any(times > net.end_s) or not np.all(np.isfinite(times)):
        raise ValueError(f"large-signal settling: times outside 0 to {net.end_s:g} s")
    solution, nodes, _ = _solve(net)
    difference, vid = _read(solution, nodes, times)
    final = _read(solution, nodes, np.array([net.end_s]))[0][0]
    return difference / final - 1.0, net.gm1 * vid / net.tail_a, final / net.step_v


# Cache the solved networks, since the paths of one search share them.
@lru_cache(maxsize=4096)
def settling(net: Network) -> loop.Settling:
    """Time after which the output stays within accuracy of its final
    value, the last instant the pair is past its linear range, and the
    input's kick."""
    solution, nodes, system = _solve(net)

    # scan the output
    times = np.linspace(0.0, net.end_s, SCAN_POINTS)
    difference, vid = _read(solution, nodes, times)
    errors = difference / difference[-1] - 1.0
    outside = np.nonzero(np.abs(errors) > net.accuracy)[0]
    if outside.size and outside[-1] >= SCAN_POINTS - SCAN_POINTS // 20:
        # Give a draft still outside the band in the last twentieth an
        # infinite time, which every limit refuses.
        total = math.inf
    else:
        # Measure as the agreement bench does, from the output before the
        # step to its value at the end of the phase, since the finite gain
        # leaves it short of the step.  The output rests at zero just before
        # the kick.
        before = times[1] * 1e-6
        total = measure.settling_time(np.concatenate(([-before], times)),
                                      np.concatenate(([0.0], difference)),
                                      -before, net.end_s, net.accuracy) - before

    # time the pair's slewing
    beyond = np.nonzero(np.abs(net.gm1 * vid / net.tail_a) > 1.0)[0]
    slew = float(times[beyond[-1]]) if beyond.size else 0.0
    kick = abs(system.start[nodes["in_a"]] - system.start[nodes["in_b"]])
    return loop.Settling(total, min(slew, total), total - min(slew, total), kick)
