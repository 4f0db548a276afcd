"""fumarole.loop: the CDS integrator's bandwidth relation,
f3db = fclk (Cs1 + Cs2) / (2 pi A CFB) (Design of a Low Power Capacitive Sensor
for a Micromachined Accelerometer (thesis), section 5.1, equation 5.2)."""

from __future__ import annotations

import math

import pytest

from fumarole import loop

# the thesis' design point, section 5.1
FCLK = 100e3
CS_SUM = 200e-15
A = 10 / 3
F3DB = 100.0
CFB_THESIS = 9.55e-12

FEEDBACK_CAP_ARGS = ["fclk_hz", "cs_sum_f", "attenuation", "f3db_hz"]
BANDWIDTH_ARGS = ["fclk_hz", "cs_sum_f", "attenuation", "cfb_f"]
FEEDBACK_CAP_POINT = dict(fclk_hz=FCLK, cs_sum_f=CS_SUM, attenuation=A, f3db_hz=F3DB)
BANDWIDTH_POINT = dict(fclk_hz=FCLK, cs_sum_f=CS_SUM, attenuation=A, cfb_f=CFB_THESIS)


def test_feedback_cap_of_the_thesis():
    assert loop.feedback_cap(FCLK, CS_SUM, A, F3DB) == pytest.approx(CFB_THESIS, rel=1e-3)


def test_bandwidth_of_the_thesis():
    assert loop.bandwidth(FCLK, CS_SUM, A, CFB_THESIS) == pytest.approx(F3DB, rel=1e-3)


@pytest.mark.parametrize("fclk, cs_sum, attenuation, f3db", [
    (FCLK, CS_SUM, A, F3DB),
    (FCLK, CS_SUM, 1.0, F3DB),
    (1e6, 50e-15, 50 / 3, 7.0),
    (2e4, 1e-12, 2.5, 800.0),
])
def test_round_trip(fclk, cs_sum, attenuation, f3db):
    # exact up to rounding of the last bits
    cfb = loop.feedback_cap(fclk, cs_sum, attenuation, f3db)
    assert loop.bandwidth(fclk, cs_sum, attenuation, cfb) == pytest.approx(f3db, rel=1e-12)


def test_feedback_cap_scales_as_the_relation_says():
    base = loop.feedback_cap(FCLK, CS_SUM, A, F3DB)
    assert loop.feedback_cap(2 * FCLK, CS_SUM, A, F3DB) == pytest.approx(2 * base, rel=1e-12)
    assert loop.feedback_cap(FCLK, 2 * CS_SUM, A, F3DB) == pytest.approx(2 * base, rel=1e-12)
    assert loop.feedback_cap(FCLK, CS_SUM, 2 * A, F3DB) == pytest.approx(base / 2, rel=1e-12)
    assert loop.feedback_cap(FCLK, CS_SUM, A, 2 * F3DB) == pytest.approx(base / 2, rel=1e-12)


# ---- inputs that are not positive finite numbers -------------------------------

@pytest.mark.parametrize("value", [0, 0.0, -0.0, -1e-30, -1.0, -100e3])
@pytest.mark.parametrize("argument", FEEDBACK_CAP_ARGS)
def test_feedback_cap_of_a_value_not_positive_fails(argument, value):
    with pytest.raises(ValueError, match=argument):
        loop.feedback_cap(**(FEEDBACK_CAP_POINT | {argument: value}))


@pytest.mark.parametrize("value", [0, 0.0, -0.0, -1e-30, -1.0, -100e3])
@pytest.mark.parametrize("argument", BANDWIDTH_ARGS)
def test_bandwidth_of_a_value_not_positive_fails(argument, value):
    with pytest.raises(ValueError, match=argument):
        loop.bandwidth(**(BANDWIDTH_POINT | {argument: value}))


NOT_NUMBERS = ["100", None, True, False, float("nan"), float("inf"), -float("inf"), 1j, [1.0]]


@pytest.mark.parametrize("value", NOT_NUMBERS, ids=repr)
@pytest.mark.parametrize("argument", FEEDBACK_CAP_ARGS)
def test_feedback_cap_of_a_non_number_fails(argument, value):
    with pytest.raises(ValueError, match=argument):
        loop.feedback_cap(**(FEEDBACK_CAP_POINT | {argument: value}))


@pytest.mark.parametrize("value", NOT_NUMBERS, ids=repr)
@pytest.mark.parametrize("argument", BANDWIDTH_ARGS)
def test_bandwidth_of_a_non_number_fails(argument, value):
    with pytest.raises(ValueError, match=argument):
        loop.bandwidth(**(BANDWIDTH_POINT | {argument: value}))


def test_integers_are_numbers():
    assert loop.feedback_cap(100_000, CS_SUM, 4, 100) == pytest.approx(
        loop.feedback_cap(100e3, CS_SUM, 4.0, 100.0), rel=1e-15)


# ---- bounds ------------------------------------------------------------------

JUST_UNDER_ONE = math.nextafter(1.0, 0.0)


@pytest.mark.parametrize("attenuation", [JUST_UNDER_ONE, 1 - 1e-9, 0.5])
def test_feedback_cap_of_attenuation_under_one_fails(attenuation):
    with pytest.raises(ValueError, match="attenuation"):
        loop.feedback_cap(FCLK, CS_SUM, attenuation, F3DB)


@pytest.mark.parametrize("attenuation", [JUST_UNDER_ONE, 1 - 1e-9, 0.5])
def test_bandwidth_of_attenuation_under_one_fails(attenuation):
    with pytest.raises(ValueError, match="attenuation"):
        loop.bandwidth(FCLK, CS_SUM, attenuation, CFB_THESIS)


def test_attenuation_of_one_passes():
    assert loop.MIN_ATTENUATION == 1.0
    cfb = loop.feedback_cap(FCLK, CS_SUM, 1.0, F3DB)
    assert cfb == pytest.approx(FCLK * CS_SUM / (2 * math.pi * F3DB), rel=1e-12)
    assert loop.bandwidth(FCLK, CS_SUM, 1.0, cfb) == pytest.approx(F3DB, rel=1e-12)


@pytest.mark.parametrize("fclk", [FCLK, 1e4, 1e6, 3.3e5])
def test_feedback_cap_at_the_f3db_bound_passes(fclk):
    assert loop.MAX_F3DB_OVER_FCLK == 0.05
    f3db = 0.05 * fclk
    assert loop.feedback_cap(fclk, CS_SUM, A, f3db) > 0
    assert loop.feedback_cap(fclk, CS_SUM, A, fclk / 20) > 0


@pytest.mark.parametrize("fclk", [FCLK, 1e4, 1e6, 3.3e5])
def test_feedback_cap_just_above_the_f3db_bound_fails(fclk):
    for f3db in (math.nextafter(0.05 * fclk, math.inf), 0.05 * fclk * (1 + 1e-9)):
        with pytest.raises(ValueError, match="f3db"):
            loop.feedback_cap(fclk, CS_SUM, A, f3db)


@pytest.mark.parametrize("fclk, cs_sum, attenuation", [
    (FCLK, CS_SUM, A),
    (FCLK, CS_SUM, 1.0),
    (1e4, CS_SUM, A),       # rounding puts the computed f3db one ulp above 0.05 fclk
    (1e6, CS_SUM, A),       # rounding puts the computed f3db one ulp above 0.05 fclk
    (1e3, 1e-15, 1.0),      # rounding puts the computed f3db one ulp above 0.05 fclk
])
def test_bandwidth_at_the_f3db_bound_passes(fclk, cs_sum, attenuation):
    # the CFB feedback_cap gives for f3db = 0.05 fclk is a valid input of bandwidth
    cfb = loop.feedback_cap(fclk, cs_sum, attenuation, 0.05 * fclk)
    assert loop.bandwidth(fclk, cs_sum, attenuation, cfb) == pytest.approx(0.05 * fclk, rel=1e-12)


@pytest.mark.parametrize("fclk, cs_sum, attenuation", [
    (FCLK, CS_SUM, A), (FCLK, CS_SUM, 1.0), (1e4, CS_SUM, A), (1e6, CS_SUM, A),
])
def test_bandwidth_just_above_the_f3db_bound_fails(fclk, cs_sum, attenuation):
    cfb = loop.feedback_cap(fclk, cs_sum, attenuation, 0.05 * fclk)
    with pytest.raises(ValueError, match="f3db"):
        loop.bandwidth(fclk, cs_sum, attenuation, cfb * (1 - 1e-9))


# ---- settling, noise and spread (thesis, sections 4.4.2, 5.3.1 and 7.1) ----

def test_feedback_factor_of_the_thesis():
    # section 5.3.1: 9.55 pF over 9.55 + 1.5 pF, "an attenuation of 0.86"
    assert loop.feedback_factor(9.55e-12, 1.5e-12) == pytest.approx(0.86, abs=0.005)


def test_tau_rule_crossover_of_the_thesis():
    # section 5.3.1: "at least 10 / (2 pi 0.86) = 1.85 times the clock, 185 kHz"
    beta = loop.feedback_factor(9.55e-12, 1.5e-12)
    assert loop.tau_rule_crossover(100e3, beta) == pytest.approx(185e3, rel=0.01)


def test_feedback_factor_with_hold_capacitor_and_input():
    # CH in series with the input capacitance hangs on X, then divides again
    cfb, beam, cs, ch, cin = 9.55e-12, 1.5e-12, 0.2e-12, 2e-12, 0.5e-12
    series = ch * cin / (ch + cin)
    expected = cfb / (cfb + beam + cs + series) * ch / (ch + cin)
    assert loop.feedback_factor(cfb, beam, cs, ch, cin) == pytest.approx(expected, rel=1e-12)
    assert loop.feedback_factor(cfb, beam, cs, ch, cin) < loop.feedback_factor(cfb, beam, cs)


def test_tau_rule_edges():
    assert loop.tau_rule(10e-6, 1e-6)
    assert not loop.tau_rule(10e-6, 1.0001e-6)


def test_single_pole_settles_in_ln1000_tau():
    # design review DR-8: tau = 1 us settles to 0.1 % in 6.9 us
    tau = 1e-6
    fc = 1 / (2 * math.pi * tau)
    t = loop.linear_settling_time(fc, 1e6 * fc, 1e-3)
    assert t == pytest.approx(math.log(1000) * tau, rel=1e-3)


def test_two_pole_settling_rings_when_the_pole_is_close():
    # p2 = fc gives zeta = 0.5: overshoot, slower than the single pole
    fc = 1e6
    assert loop.linear_settling_time(fc, fc) > loop.linear_settling_time(fc, 1e3 * fc)


def test_slewing_adds_the_slew_time():
    # 1 V at 1 V/us past a 0.1 V range at beta 0.5: 0.8 us of slewing
    s = loop.settling_time(1.0, 0.5, 1e6, 1e9, 1e6, 0.1)
    assert s.slew_s == pytest.approx(0.8e-6, rel=1e-9)
    assert s.linear_s == pytest.approx(math.log(1000 * 0.2) / (2 * math.pi * 1e6), rel=1e-3)


def test_no_slewing_inside_the_linear_range():
    s = loop.settling_time(0.1, 0.5, 1e6, 1e9, 1e3, 0.1)
    assert s.slew_s == 0.0


def test_sizing_to_t_over_10_misses_the_row_and_sizing_to_the_row_meets_it():
    # the integrator's phase-2 network with a 0.5 pF OTA input and a 2 pF CH
    beta = loop.feedback_factor(9.55e-12, 1.5e-12, 0.2e-12, 2e-12, 0.5e-12)
    step, limit, vlin, ratio = 0.046, 2.5e-6, 0.1, 2.5
    fc_rule = beta * loop.tau_rule_crossover(100e3, beta)
    slow = loop.settling_time(step, beta, fc_rule, ratio * fc_rule, 1e6, vlin)
    assert slow.total_s > limit
    fc, slew = loop.settling_requirements(limit, step, beta, vlin, ratio)
    fast = loop.settling_time(step, beta, fc, ratio * fc, slew, vlin)
    assert fast.total_s <= limit * (1 + 1e-6)
    assert fc > 2 * fc_rule


def test_crossover_for_settling_is_the_least():
    beta, step, vlin, ratio = 0.6, 0.5, 0.1, 2.5
    fc = loop.crossover_for_settling(2.5e-6, step, beta, 1e6, vlin, ratio)
    assert loop.settling_time(step, beta, fc, ratio * fc, 1e6, vlin).total_s <= 2.5e-6 * (1 + 1e-9)
    assert loop.settling_time(step, beta, 0.98 * fc, ratio * 0.98 * fc, 1e6, vlin).total_s > 2.5e-6


def test_slewing_alone_too_slow_fails():
    with pytest.raises(ValueError, match="slewing alone"):
        loop.crossover_for_settling(1e-6, 1.0, 1.0, 1e5, 0.01, 2.5)


def test_ktc_density_of_the_thesis():
    # section 7.1: 200 nV/sqrt(Hz) on 1 pF switched at 100 kHz
    assert loop.ktc_density(1e-12, 100e3) == pytest.approx(200e-9, rel=0.02)


def test_aliasing_gain_of_the_thesis():
    # sections 4.4.2 and 7.1: 2 MHz bandwidth at a 100 kHz clock, 10 pi
    assert loop.aliasing_gain(2e6, 100e3) == pytest.approx(10 * math.pi, rel=1e-9)


def test_noise_budget_of_the_thesis():
    # section 7.1: the OTA's 17.6 nV and the switch each give 25 uV at the output,
    # so the OTA noise that equals the switch's part is near 17.6 nV
    budget = loop.noise_budget(17.6e-9, 1e-12, 2e6, 100e3)
    assert budget.en_equal_v_rthz == pytest.approx(17.6e-9, rel=0.05)
    assert budget.ota_share == pytest.approx(0.5, abs=0.03)


def test_cds_doubles_and_aliasing_raises():
    assert loop.cds_ota_density(1e-9, 2e6, 100e3) == pytest.approx(2e-9 * math.sqrt(10 * math.pi))


def test_gain_spread_of_the_design_review():
    # DR-1: 4.7e-3 / sqrt(50 um2) = 0.066 % a unit
    sigma = loop.unit_mismatch(4.7e-3, math.sqrt(50), math.sqrt(50))
    assert sigma == pytest.approx(0.066e-2, rel=0.01)
    spread = loop.gain_spread(sigma, 2, 95.5)
    assert spread.half_sigma_pct == pytest.approx(100 * sigma * math.sqrt(0.5 + 1 / 95.5))
    assert spread.worse_3sigma_pct < 1.0


def test_worse_half_variance_against_a_draw():
    # the larger-magnitude of two normal draws, kept signed, has variance 1 + 2/pi
    import random
    rng = random.Random(7)
    draws = []
    for _ in range(200000):
        a, b = rng.gauss(0, 1), rng.gauss(0, 1)
        draws.append(a if abs(a) >= abs(b) else b)
    variance = sum(x * x for x in draws) / len(draws)
    assert variance == pytest.approx(1 + 2 / math.pi, rel=0.01)
    spread = loop.gain_spread(1e-3, 1, 1e12)
    assert spread.worse_sigma_pct == pytest.approx(0.1 * math.sqrt(variance), rel=0.01)
