"""Loop equations."""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np

# Bounds on the inputs of the bandwidth relation: outside them the relation is
# no longer the discrete-time loop of the thesis (f3db must stay well under
# the Nyquist rate fclk/2; the attenuation is a real divider, A >= 1).
MAX_F3DB_OVER_FCLK = 0.05      # first-order approximation of the sampled loop
MIN_ATTENUATION = 1.0
# relative slack on the bound of a computed f3db, so that
# bandwidth(feedback_cap(...)) at the bound is not refused for a last-bit
# rounding difference; a given f3db is held to the bound exactly
BOUND_SLACK = 1e-12


def _positive(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    if value <= 0:
        raise ValueError(f"{name} = {value!r} must be positive")
    return float(value)


def _check_bounds(fclk_hz: float, attenuation: float, f3db_hz: float, slack: float = 0.0) -> None:
    if attenuation < MIN_ATTENUATION:
        raise ValueError(f"attenuation A = {attenuation} is below {MIN_ATTENUATION}")
    if f3db_hz > MAX_F3DB_OVER_FCLK * fclk_hz * (1 + slack):
        raise ValueError(
            f"f3db = {f3db_hz} Hz is above {MAX_F3DB_OVER_FCLK} fclk = "
            f"{MAX_F3DB_OVER_FCLK * fclk_hz} Hz, where the loop is no longer first order")


def feedback_cap(fclk_hz: float, cs_sum_f: float, attenuation: float, f3db_hz: float) -> float:
    """CFB from f3db = fclk (Cs1 + Cs2) / (2 pi A CFB) (the thesis, section 5.1)."""
    fclk_hz = _positive("fclk_hz", fclk_hz)
    cs_sum_f = _positive("cs_sum_f", cs_sum_f)
    attenuation = _positive("attenuation", attenuation)
    f3db_hz = _positive("f3db_hz", f3db_hz)
    _check_bounds(fclk_hz, attenuation, f3db_hz)
    return fclk_hz * cs_sum_f / (2.0 * math.pi * attenuation * f3db_hz)


def bandwidth(fclk_hz: float, cs_sum_f: float, attenuation: float, cfb_f: float) -> float:
    """f3db from CFB, the inverse of feedback_cap (the thesis, section 5.1)."""
    fclk_hz = _positive("fclk_hz", fclk_hz)
    cs_sum_f = _positive("cs_sum_f", cs_sum_f)
    attenuation = _positive("attenuation", attenuation)
    cfb_f = _positive("cfb_f", cfb_f)
    f3db_hz = fclk_hz * cs_sum_f / (2.0 * math.pi * attenuation * cfb_f)
    _check_bounds(fclk_hz, attenuation, f3db_hz, BOUND_SLACK)
    return f3db_hz


# ---- settling of the integrating phase ------------------------------------

BOLTZMANN = 1.380649e-23
ROOM_K = 300.0


def _not_negative(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    if value < 0:
        raise ValueError(f"{name} = {value!r} must not be negative")
    return float(value)


def tau_rule(period_s: float, tau_s: float) -> bool:
    """True when the closed-loop time constant is at most a tenth of the
    clock period (the thesis, section 5.3.1); necessary, never sufficient."""
    return _positive("tau_s", tau_s) <= _positive("period_s", period_s) / 10.0


def tau_rule_crossover(fclk_hz: float, beta: float) -> float:
    """OTA crossover that the T/10 rule asks, 10 fclk / (2 pi beta)
    (the thesis, section 5.3.1: 185 kHz for beta = 0.86)."""
    fclk_hz = _positive("fclk_hz", fclk_hz)
    beta = _positive("beta", beta)
    if beta > 1:
        raise ValueError(f"beta = {beta} is above 1")
    return 10.0 * fclk_hz / (2.0 * math.pi * beta)


def feedback_factor(cfb_f: float, beam_f: float, cs_sum_f: float = 0.0,
                    ch_f: float | None = None, cin_f: float = 0.0) -> float:
    """Feedback factor of the phase-2 network, output to OTA input.

    CFB runs from the output to the beam node X, which holds the beam's
    parasitic and the sense pair to AC ground; CH joins X to the OTA input,
    which holds the input capacitance.  Without CH (ch_f None) the input sits
    on X, the thesis' form C_F / (C_L + C_F) of section 5.3.1.
    """
    cfb_f = _positive("cfb_f", cfb_f)
    cx = _not_negative("beam_f", beam_f) + _not_negative("cs_sum_f", cs_sum_f)
    cin_f = _not_negative("cin_f", cin_f)
    if ch_f is None:
        return cfb_f / (cfb_f + cx + cin_f)
    ch_f = _positive("ch_f", ch_f)
    series = ch_f * cin_f / (ch_f + cin_f)
    return cfb_f / (cfb_f + cx + series) * ch_f / (ch_f + cin_f)


def load_capacitance(cl_f: float, cfb_f: float, beam_f: float, cs_sum_f: float = 0.0,
                     ch_f: float | None = None, cin_f: float = 0.0, extra_f: float = 0.0) -> float:
    """Capacitance that one output drives in phase 2: its load, CFB in
    series with what hangs on X, and any extra (sense capacitors, wiring)."""
    cl_f = _not_negative("cl_f", cl_f)
    cfb_f = _positive("cfb_f", cfb_f)
    cin_f = _not_negative("cin_f", cin_f)
    rest = _not_negative("beam_f", beam_f) + _not_negative("cs_sum_f", cs_sum_f)
    if ch_f is None:
        rest += cin_f
    else:
        ch_f = _positive("ch_f", ch_f)
        rest += ch_f * cin_f / (ch_f + cin_f)
    return cl_f + _not_negative("extra_f", extra_f) + cfb_f * rest / (cfb_f + rest)


def step_error(t_s, crossover_hz: float, p2_hz: float, p3_hz: float | None = None):
    """Error left at t (a number or an array) of a unit step in a loop with
    gain wc / (s (1 + s / p2)), or wc / (s (1 + s / p2) (1 + s / p3)), from rest."""
    t = np.asarray(t_s, dtype=float)
    if np.any(t < 0) or not np.all(np.isfinite(t)):
        raise ValueError(f"t_s = {t_s!r} must be finite and not negative")
    error = _step_response(crossover_hz, p2_hz, p3_hz)(t)
    return float(error) if error.ndim == 0 else error


def _step_response(crossover_hz: float, p2_hz: float, p3_hz: float | None = None):
    """The step error as a function of time, its poles solved once."""
    wc = 2.0 * math.pi * _positive("crossover_hz", crossover_hz)
    p2 = 2.0 * math.pi * _positive("p2_hz", p2_hz)
    if p3_hz is not None:
        return _three_pole_response(wc, p2, 2.0 * math.pi * _positive("p3_hz", p3_hz))

    # roots of s^2 + p2 s + p2 wc
    wn = math.sqrt(p2 * wc)
    zeta = p2 / (2.0 * wn)
    if abs(zeta - 1.0) < 1e-9:
        return lambda t: (1.0 + wn * t) * np.exp(-wn * t)
    if zeta < 1.0:
        wd = wn * math.sqrt(1.0 - zeta * zeta)
        return lambda t: np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))
    root = wn * math.sqrt(zeta * zeta - 1.0)
    fast, slow = zeta * wn + root, zeta * wn - root
    return lambda t: (fast * np.exp(-slow * t) - slow * np.exp(-fast * t)) / (fast - slow)


def _three_pole_response(wc: float, w2: float, w3: float):
    # E(s) / s = (1 + s/w2)(1 + s/w3) / D(s): sum the residues at D's roots
    numerator = np.polymul([1.0 / w2, 1.0], [1.0 / w3, 1.0])
    denominator = np.polyadd(np.polymul(numerator, [1.0, 0.0]), [wc])
    poles = np.roots(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
    if not np.all(np.isfinite(residues)):
        raise ValueError(f"three-pole step: repeated poles at {wc:g}, {w2:g}, {w3:g} rad/s")
    return lambda t: np.real(np.exp(np.multiply.outer(t, poles)) @ residues)


def linear_settling_time(crossover_hz: float, p2_hz: float, accuracy: float = 1e-3,
                         start: float = 1.0, p3_hz: float | None = None) -> float:
    """Time after which the error of a step, starting at `start` times the
    step, stays within accuracy times the step; p3_hz adds a third pole."""
    accuracy = _positive("accuracy", accuracy)
    start = _not_negative("start", start)
    if start <= accuracy:
        return 0.0
    level = accuracy / start
    wc = 2.0 * math.pi * _positive("crossover_hz", crossover_hz)
    p2 = 2.0 * math.pi * _positive("p2_hz", p2_hz)
    slowest = min(wc, p2) if p3_hz is None else min(wc, p2, 2.0 * math.pi * _positive("p3_hz", p3_hz))
    error = _step_response(crossover_hz, p2_hz, p3_hz)

    # scan on the slowest time scale, then find the last crossing
    scale = 1.0 / slowest
    end = scale * (math.log(1.0 / level) + 5.0) * 4.0
    times = np.linspace(0.0, end, 20001)
    outside = np.nonzero(np.abs(error(times)) > level)[0]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(times) - 1:
        raise ValueError("linear settling: still outside the band at the end of the scan")

    # bisect the crossing inside the last step
    low, high = float(times[last]), float(times[last + 1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(error(np.asarray(middle))) > level:
            low = middle
        else:
            high = middle
    return high


@dataclass(frozen=True)
class Settling:
    total_s: float
    slew_s: float
    linear_s: float
    input_step_v: float       # differential error at the OTA input at t = 0


def settling_time(step_v: float, beta: float, crossover_hz: float, p2_hz: float,
                  slew_rate: float, linear_range_v: float, accuracy: float = 1e-3,
                  start_error: float = 1.0, input_step_v: float | None = None) -> Settling:
    """Slew, then two-pole linear settling, of an output step.

    At t = 0 the output is start_error times the step from its final value
    (more than 1 when the step first kicks the output the wrong way), and
    the OTA input sees input_step_v (by default beta times that error).
    Beyond the input pair's linear range the output slews at slew_rate until
    the error at the input falls to that range; the rest settles linearly to
    accuracy times the step.
    """
    step_v = _positive("step_v", step_v)
    beta = _positive("beta", beta)
    slew_rate = _positive("slew_rate", slew_rate)
    linear_range_v = _positive("linear_range_v", linear_range_v)
    start_error = _positive("start_error", start_error)
    error = start_error * step_v
    input_step = beta * error if input_step_v is None else _positive("input_step_v", input_step_v)
    left = linear_range_v / beta
    if input_step <= linear_range_v or left >= error:
        linear = linear_settling_time(crossover_hz, p2_hz, accuracy, start_error)
        return Settling(linear, 0.0, linear, input_step)
    slew = (error - left) / slew_rate
    linear = linear_settling_time(crossover_hz, p2_hz, accuracy, left / step_v)
    return Settling(slew + linear, slew, linear, input_step)


def crossover_for_settling(limit_s: float, step_v: float, beta: float, slew_rate: float,
                           linear_range_v: float, p2_ratio: float, accuracy: float = 1e-3,
                           start_error: float = 1.0, input_step_v: float | None = None) -> float:
    """Least loop crossover (beta times the OTA's UGF) that settles in
    limit_s, with the second pole at p2_ratio times the crossover."""
    limit_s = _positive("limit_s", limit_s)
    p2_ratio = _positive("p2_ratio", p2_ratio)

    def settle(fc: float) -> Settling:
        return settling_time(step_v, beta, fc, p2_ratio * fc, slew_rate, linear_range_v,
                             accuracy, start_error, input_step_v)

    # grow the bracket, then bisect on a log scale
    low, high = 1.0, 1e3
    while settle(high).total_s > limit_s:
        low, high = high, high * 2.0
        if high > 1e12:
            raise ValueError(f"no crossover settles in {limit_s} s: slewing alone takes "
                             f"{settle(1e12).slew_s} s")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if settle(middle).total_s > limit_s:
            low = middle
        else:
            high = middle
    return high


def settling_requirements(limit_s: float, step_v: float, beta: float, linear_range_v: float,
                          p2_ratio: float, accuracy: float = 1e-3, slew_share: float = 0.25,
                          start_error: float = 1.0,
                          input_step_v: float | None = None) -> tuple[float, float]:
    """Crossover and slew rate that settle in limit_s, slewing for at most
    slew_share of it."""
    limit_s = _positive("limit_s", limit_s)
    slew_share = _positive("slew_share", slew_share)
    if slew_share >= 1:
        raise ValueError(f"slew_share = {slew_share} must be under 1")
    step_v = _positive("step_v", step_v)
    beta = _positive("beta", beta)
    error = _positive("start_error", start_error) * step_v
    left = _positive("linear_range_v", linear_range_v) / beta

    # A step that leaves the linear range by less than itself slews briefly;
    # size it as linear and ask a slew rate that spends a tenth of the time.
    if error <= 2.0 * left:
        slew_rate = max(error - left, 0.0) / (0.1 * limit_s) or error / limit_s
        crossover = crossover_for_settling(limit_s, step_v, beta, slew_rate, linear_range_v,
                                           p2_ratio, accuracy, start_error, linear_range_v)
        return crossover, slew_rate
    slew_rate = (error - left) / (slew_share * limit_s)
    crossover = crossover_for_settling(limit_s, step_v, beta, slew_rate, linear_range_v,
                                       p2_ratio, accuracy, start_error, input_step_v)
    return crossover, slew_rate


# ---- noise ---------------------------------------------------------------

def ktc_density(c_f: float, fclk_hz: float, temp_k: float = ROOM_K) -> float:
    """Sampled kT/C noise of a switch spread evenly up to fclk, in V/sqrt(Hz):
    sqrt(kT / (fclk C)) (the thesis, section 7.1: 200 nV for 1 pF at 100 kHz)."""
    c_f = _positive("c_f", c_f)
    fclk_hz = _positive("fclk_hz", fclk_hz)
    temp_k = _positive("temp_k", temp_k)
    return math.sqrt(BOLTZMANN * temp_k / (fclk_hz * c_f))


def aliasing_gain(bandwidth_hz: float, fclk_hz: float) -> float:
    """Power gain of aliasing, (pi/2) f_bw / fclk, with a single-pole noise
    bandwidth (the thesis, section 4.4.2: 10 pi for 2 MHz at 100 kHz)."""
    return math.pi / 2.0 * _positive("bandwidth_hz", bandwidth_hz) / _positive("fclk_hz", fclk_hz)


def cds_ota_density(en_v_rthz: float, bandwidth_hz: float, fclk_hz: float) -> float:
    """OTA input noise as it reaches the beam node after CDS and aliasing:
    doubled by the CDS difference (conservatively over the whole band) and
    raised by the square root of the aliasing gain (the thesis, section 7.1)."""
    en = _not_negative("en_v_rthz", en_v_rthz)
    return 2.0 * en * math.sqrt(aliasing_gain(bandwidth_hz, fclk_hz))


@dataclass(frozen=True)
class NoiseBudget:
    switch_v_rthz: float        # on the beam node, from kT/C of CH
    ota_v_rthz: float           # on the beam node, from the OTA after CDS
    total_v_rthz: float
    ota_share: float            # OTA's part of the total power
    en_equal_v_rthz: float      # OTA input noise that equals the switch's part


def noise_budget(en_v_rthz: float, ch_f: float, bandwidth_hz: float, fclk_hz: float,
                 temp_k: float = ROOM_K) -> NoiseBudget:
    """Switch and OTA noise on the beam node, the two sources the thesis
    (section 7.1) finds dominant; both reach the output by the same gain."""
    switch = ktc_density(ch_f, fclk_hz, temp_k)
    ota = cds_ota_density(en_v_rthz, bandwidth_hz, fclk_hz)
    total = math.hypot(switch, ota)
    share = ota * ota / (total * total) if total > 0 else 0.0
    equal = switch / (2.0 * math.sqrt(aliasing_gain(bandwidth_hz, fclk_hz)))
    return NoiseBudget(switch, ota, total, share, equal)


# ---- gain spread ---------------------------------------------------------

def _whole(name: str, value: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r} is not a whole number")
    if value < 1:
        raise ValueError(f"{name} = {value!r} must be at least 1")
    return int(value)


def unit_mismatch(mismatch_coefficient: float, w_um: float, l_um: float) -> float:
    """Relative sigma of one MiM unit, coefficient / sqrt(w l): the
    coefficient relative per um (fumarole.models.mim_mismatch gives it in
    % um), w and l the sides the model sees."""
    return (_positive("mismatch_coefficient", mismatch_coefficient)
            / math.sqrt(_positive("w_um", w_um) * _positive("l_um", l_um)))


def series_parallel_sigma(unit_sigma: float, in_series: int, strings: int) -> float:
    """Relative sigma of `strings` parallel strings of `in_series` equal,
    independent units each, unit_sigma / sqrt(in_series strings): each unit
    moves a string by 1/in_series of its own error, each string the whole
    by 1/strings of its own."""
    unit_sigma = _positive("unit_sigma", unit_sigma)
    in_series = _whole("in_series", in_series)
    strings = _whole("strings", strings)
    return unit_sigma / math.sqrt(in_series * strings)


def string_loss(cp_f: float, unit_f: float) -> float:
    """Relative loss of a string of two units whose middle node has cp_f to
    anything but the string's own plates: Cp / (2 C + Cp), Cp / (2 C) to
    first order."""
    cp_f = _not_negative("cp_f", cp_f)
    unit_f = _positive("unit_f", unit_f)
    return cp_f / (2.0 * unit_f + cp_f)


def dropped_unit_error(feedback_units: float) -> float:
    """Gain error of the half whose CFB loses one of its units, +1/(N - 1)."""
    feedback_units = _positive("feedback_units", feedback_units)
    if feedback_units <= 1:
        raise ValueError(f"feedback_units = {feedback_units} leaves no CFB when one unit drops")
    return 1.0 / (feedback_units - 1.0)


@dataclass(frozen=True)
class HalfError:
    mean_pct: float
    sigma_pct: float

    @property
    def three_sigma_pct(self) -> float:
        return 3.0 * self.sigma_pct


@dataclass(frozen=True)
class GainSpread:
    half_sigma_pct: float       # one half's gain error, relative sigma
    worse_sigma_pct: float      # the worse of two halves, signed, its sigma
    worse_3sigma_pct: float
    mean_pct: float = 0.0       # systematic error, the same in both halves
    faulted: HalfError | None = None    # the half whose CFB lost one unit


def gain_spread(unit_sigma: float, sense_units: float, feedback_units: float,
                in_series: int = 1, mean_error: float = 0.0) -> GainSpread:
    """Spread of the charge gain (Cs1 + Cs2) / CFB from unit mismatch.

    sense_units is Cs1 + Cs2 in units of value; each sense capacitor of v
    units is v in_series parallel strings of in_series units, so the sum
    holds sense_units in_series strings.  Each half's error has
    sigma^2 = s_sense^2 + s^2 / n_feedback, s_sense the sum's relative sigma.
    The worse half is the one of two independent halves with the larger
    error, kept with its sign; its variance is (1 + 2/pi) times one half's.
    mean_error (a fraction, e.g. -string_loss) moves both halves alike.  The
    faulted half, whose CFB lost one unit, is given alone: its mean and its
    own sigma.
    """
    unit_sigma = _positive("unit_sigma", unit_sigma)
    sense_units = _positive("sense_units", sense_units)
    feedback_units = _positive("feedback_units", feedback_units)
    in_series = _whole("in_series", in_series)
    if isinstance(mean_error, bool) or not isinstance(mean_error, numbers.Real) \
            or not math.isfinite(mean_error) or abs(mean_error) >= 1:
        raise ValueError(f"mean_error = {mean_error!r} is not a fraction between -1 and 1")

    # add the sigmas of the sense sum and CFB
    sense = unit_sigma / (in_series * math.sqrt(sense_units))
    half = math.hypot(sense, unit_sigma / math.sqrt(feedback_units))
    worse = half * math.sqrt(1.0 + 2.0 / math.pi)

    # drop one CFB unit: that half's gain times N / (N - 1)
    dropped = dropped_unit_error(feedback_units)
    faulted_mean = (1.0 + mean_error) * (1.0 + dropped) - 1.0
    faulted_sigma = math.hypot(sense, unit_sigma / math.sqrt(feedback_units - 1.0))
    return GainSpread(100.0 * half, 100.0 * worse, 300.0 * worse, 100.0 * mean_error,
                      HalfError(100.0 * faulted_mean, 100.0 * faulted_sigma))
