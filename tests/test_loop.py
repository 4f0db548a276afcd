"""fumarole.loop: the CDS integrator's bandwidth relation,
f3db = fclk (Cs1 + Cs2) / (2 pi A CFB) (Design of a Low Power Capacitive Sensor
for a Micromachined Accelerometer (thesis), section 5.1, equation 5.2)."""

from __future__ import annotations

import math

import numpy as np
import pytest

from fumarole import kit, loop, models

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


# ---- gain spread (signoff/integrator.limits.toml, row gain_spread) ----------

UNIT_SIDE = 6.92            # the 100 fF unit of cfb_array
FEEDBACK_UNITS = 95.5       # CFB = 9.55 pF
DRAWS = 200000


def test_gain_spread_of_the_design_review():
    """The CDS integrator's gain spread under the kit's two MiM terms.

    0.066 % a unit is the combined set's term (0.47 % um, the set signoff
    samples), not the only term: the ngspice set's 2.8 % um gives 0.40 % a
    unit, and the emulator is designed to the larger.
    """
    combined = models.unit_sigma(UNIT_SIDE, UNIT_SIDE, "combined")
    older = models.unit_sigma(UNIT_SIDE, UNIT_SIDE, "ngspice")
    larger = max(combined, older)
    print(f"unit sigma: {100 * combined:.4f} % combined set, {100 * older:.4f} % ngspice set")
    assert combined == pytest.approx(0.066e-2, rel=0.01)
    assert larger == older == pytest.approx(0.40e-2, rel=0.02)

    # check unit_mismatch against the model's coefficient and sides
    term = models.mim_mismatch("combined")
    side = UNIT_SIDE + kit.mim_model("nom").dw_um
    from_coefficient = loop.unit_mismatch(term.coefficient_pct_um / 100, side, side)
    assert from_coefficient == pytest.approx(combined, rel=1e-12)

    # size one unit a sense capacitor: misses the row
    single = loop.gain_spread(larger, 2, FEEDBACK_UNITS)
    print(f"one unit a capacitor: half sigma {single.half_sigma_pct:.3f} %, "
          f"worse half 3 sigma {single.worse_3sigma_pct:.3f} %")
    assert single.half_sigma_pct == pytest.approx(100 * older * math.sqrt(0.5 + 1 / FEEDBACK_UNITS))
    assert single.half_sigma_pct == pytest.approx(0.29, rel=0.02)
    assert single.worse_3sigma_pct == pytest.approx(1.10, rel=0.02)
    assert single.worse_3sigma_pct > 1.0

    # size two strings of two units: meets the row
    capacitor = loop.series_parallel_sigma(larger, 2, 2)
    redrawn = loop.gain_spread(larger, 2, FEEDBACK_UNITS, in_series=2)
    print(f"two strings of two units: Cs sigma {100 * capacitor:.3f} %, "
          f"worse half 3 sigma {redrawn.worse_3sigma_pct:.3f} %")
    assert capacitor == pytest.approx(0.20e-2, rel=0.02)
    assert redrawn.worse_3sigma_pct == pytest.approx(0.57, rel=0.02)
    assert redrawn.worse_3sigma_pct < 1.0

    # scale to the combined set's term, which signoff samples
    sampled = loop.gain_spread(combined, 2, FEEDBACK_UNITS, in_series=2)
    print(f"combined set, two strings of two units: worse half 3 sigma {sampled.worse_3sigma_pct:.3f} %")
    scaled = redrawn.worse_3sigma_pct * combined / older
    assert sampled.worse_3sigma_pct == pytest.approx(scaled, rel=1e-12)

    # drop a CFB unit: its half moves by 1/94.5, past the row with its 3 sigma
    faulted = redrawn.faulted
    print(f"CFB short of one unit: mean {faulted.mean_pct:.3f} %, "
          f"3 sigma {faulted.three_sigma_pct:.3f} %")
    assert faulted.mean_pct == pytest.approx(100 / (FEEDBACK_UNITS - 1), rel=1e-12)
    assert faulted.mean_pct + faulted.three_sigma_pct > 1.0


def _halves(rng, unit_sigma: float, in_series: int, strings: int, feedback_units: float,
            count: int) -> np.ndarray:
    """Gain errors of `count` halves drawn unit by unit: Cs1 and Cs2 of
    `strings` strings of `in_series` units, CFB a sum of feedback_units units."""
    units = 1.0 + unit_sigma * rng.standard_normal((count, 2, strings, in_series))
    sense = (1.0 / (1.0 / units).sum(axis=3)).sum(axis=(1, 2))
    # draw CFB whole, a sum of normal units being normal
    feedback = feedback_units + unit_sigma * math.sqrt(feedback_units) * rng.standard_normal(count)
    nominal = 2.0 * strings / in_series / feedback_units
    return sense / feedback / nominal - 1.0


def _worse(first: np.ndarray, second: np.ndarray) -> np.ndarray:
    return np.where(np.abs(first) >= np.abs(second), first, second)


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

    # draw two halves of series-parallel sense capacitors unit by unit
    generator = np.random.default_rng(7)
    for in_series in (1, 2, 3):
        print(f"drawing {DRAWS} pairs of halves, {in_series} units in series a sense string")
        first = _halves(generator, 0.4e-2, in_series, in_series, FEEDBACK_UNITS, DRAWS)
        second = _halves(generator, 0.4e-2, in_series, in_series, FEEDBACK_UNITS, DRAWS)
        spread = loop.gain_spread(0.4e-2, 2, FEEDBACK_UNITS, in_series=in_series)
        half, worse = 100 * np.std(first), 100 * np.std(_worse(first, second))
        print(f"half sigma {half:.4f} % drawn, {spread.half_sigma_pct:.4f} % computed; "
              f"worse half {worse:.4f} % drawn, {spread.worse_sigma_pct:.4f} % computed")
        assert half == pytest.approx(spread.half_sigma_pct, rel=0.01)
        assert worse == pytest.approx(spread.worse_sigma_pct, rel=0.01)


def test_dropped_unit_against_a_draw():
    # draw one half a CFB unit short, the other whole
    generator = np.random.default_rng(11)
    spread = loop.gain_spread(0.4e-2, 2, FEEDBACK_UNITS, in_series=2)
    faulted = _halves(generator, 0.4e-2, 2, 2, FEEDBACK_UNITS - 1, DRAWS)
    faulted = (1 + faulted) * FEEDBACK_UNITS / (FEEDBACK_UNITS - 1) - 1
    whole = _halves(generator, 0.4e-2, 2, 2, FEEDBACK_UNITS, DRAWS)
    worse = 100 * _worse(faulted, whole)
    print(f"worse half with a dropped unit: mean {np.mean(worse):.4f} %, 3 sigma "
          f"{3 * np.std(worse):.4f} % drawn; faulted half {spread.faulted.mean_pct:.4f} %, "
          f"{spread.faulted.three_sigma_pct:.4f} % computed")
    # compare with the faulted half, the worse one with the fault five sigma out
    assert np.mean(worse) == pytest.approx(spread.faulted.mean_pct, rel=0.01)
    assert 3 * np.std(worse) == pytest.approx(spread.faulted.three_sigma_pct, rel=0.02)
    assert np.mean(worse) + 3 * np.std(worse) > 1.0


def test_series_parallel_sigma_against_a_draw():
    # draw unequal counts in both orders: only their product counts
    generator = np.random.default_rng(5)
    for in_series, strings in ((3, 2), (2, 3), (1, 4), (4, 1)):
        units = 1.0 + 1e-3 * generator.standard_normal((DRAWS, strings, in_series))
        value = (1.0 / (1.0 / units).sum(axis=2)).sum(axis=1)
        drawn = np.std(value) / np.mean(value)
        computed = loop.series_parallel_sigma(1e-3, in_series, strings)
        print(f"strings {strings}, in series {in_series}: {100 * drawn:.5f} % drawn, "
              f"{100 * computed:.5f} % computed")
        assert computed == pytest.approx(1e-3 / math.sqrt(in_series * strings), rel=1e-12)
        assert drawn == pytest.approx(computed, rel=0.01)


@pytest.mark.parametrize("argument", ["in_series", "strings"])
@pytest.mark.parametrize("value", [0, -1, 1.5, 2.0, True, None, "2"])
def test_series_parallel_counts_not_whole_fail(argument, value):
    with pytest.raises(ValueError, match=argument):
        loop.series_parallel_sigma(1e-3, **({"in_series": 2, "strings": 2} | {argument: value}))


def test_series_parallel_of_one_unit_is_the_unit():
    assert loop.series_parallel_sigma(1e-3, 1, 1) == 1e-3


def test_string_loss_of_a_middle_node_parasitic():
    # compare the charge C Vm into the virtual ground with C V / 2,
    # where Vm = C V / (2 C + Cp)
    for cp, unit in ((1e-15, 100e-15), (100e-15, 1e-15), (5e-15, 50e-15)):
        middle = unit / (2 * unit + cp)
        assert loop.string_loss(cp, unit) == pytest.approx(1 - unit * middle / (unit / 2), rel=1e-12)
    assert loop.string_loss(1e-15, 100e-15) == pytest.approx(1 / 201, rel=1e-12)
    assert loop.string_loss(100e-15, 1e-15) == pytest.approx(100 / 102, rel=1e-12)
    # check the first order for a small parasitic
    assert loop.string_loss(0.1e-15, 100e-15) == pytest.approx(0.1 / 200, rel=1e-3)
    assert loop.string_loss(0.0, 100e-15) == 0.0


@pytest.mark.parametrize("cp, unit, argument", [
    (-1e-30, 100e-15, "cp_f"), (math.nan, 100e-15, "cp_f"), (1e-15, 0.0, "unit_f"),
    (1e-15, -100e-15, "unit_f"), (1e-15, None, "unit_f"),
])
def test_string_loss_of_a_bad_input_fails(cp, unit, argument):
    with pytest.raises(ValueError, match=argument):
        loop.string_loss(cp, unit)


def test_dropped_unit_error_edges():
    assert loop.dropped_unit_error(FEEDBACK_UNITS) == pytest.approx(1 / 94.5, rel=1e-12)
    assert loop.dropped_unit_error(2) == 1.0
    assert loop.dropped_unit_error(math.nextafter(1.0, math.inf)) > 0
    for value in (1.0, 0.5, 0.0, -2.0):
        with pytest.raises(ValueError, match="feedback_units"):
            loop.dropped_unit_error(value)
    with pytest.raises(ValueError, match="feedback_units"):
        loop.gain_spread(1e-3, 2, 1.0)


def test_gain_spread_carries_the_mean_error():
    loss = loop.string_loss(2e-15, 100e-15)
    spread = loop.gain_spread(0.4e-2, 2, FEEDBACK_UNITS, in_series=2, mean_error=-loss)
    plain = loop.gain_spread(0.4e-2, 2, FEEDBACK_UNITS, in_series=2)
    print(f"string loss {100 * loss:.3f} %: mean {spread.mean_pct:.3f} %, "
          f"faulted half mean {spread.faulted.mean_pct:.3f} %")
    assert spread.mean_pct == pytest.approx(-100 * loss, rel=1e-12)
    assert plain.mean_pct == 0.0
    assert spread.worse_3sigma_pct == plain.worse_3sigma_pct
    assert spread.faulted.mean_pct == pytest.approx(
        100 * ((1 - loss) * FEEDBACK_UNITS / (FEEDBACK_UNITS - 1) - 1), rel=1e-12)
    assert spread.faulted.sigma_pct == plain.faulted.sigma_pct


@pytest.mark.parametrize("mean_error", [1.0, -1.0, 2.0, math.nan, math.inf, True, "0.1"])
def test_gain_spread_of_a_mean_error_out_of_range_fails(mean_error):
    with pytest.raises(ValueError, match="mean_error"):
        loop.gain_spread(1e-3, 2, FEEDBACK_UNITS, mean_error=mean_error)


def test_gain_spread_of_a_mean_error_just_inside_passes():
    for mean_error in (math.nextafter(1.0, 0.0), math.nextafter(-1.0, 0.0)):
        assert loop.gain_spread(1e-3, 2, FEEDBACK_UNITS, mean_error=mean_error).mean_pct \
            == pytest.approx(100 * mean_error)


@pytest.mark.parametrize("value", [0, 1.0, 2.0, True, None])
def test_gain_spread_of_in_series_not_whole_fails(value):
    with pytest.raises(ValueError, match="in_series"):
        loop.gain_spread(1e-3, 2, FEEDBACK_UNITS, in_series=value)


def test_three_pole_step_with_a_far_pole_is_the_two_pole_one():
    times = np.linspace(0.0, 3e-6, 7)
    three = loop.step_error(times, 1e6, 2.5e6, 1e12)
    two = loop.step_error(times, 1e6, 2.5e6)
    print(f"largest difference {np.max(np.abs(three - two)):.2e}")
    assert np.allclose(three, two, atol=1e-6)
    assert loop.linear_settling_time(1e6, 2.5e6, 1e-3, 1.0, p3_hz=1e12) == pytest.approx(
        loop.linear_settling_time(1e6, 2.5e6, 1e-3, 1.0), rel=1e-3)


def test_third_pole_near_the_crossover_slows_the_step():
    two = loop.linear_settling_time(1e6, 2.5e6, 1e-3, 1.0)
    three = loop.linear_settling_time(1e6, 2.5e6, 1e-3, 1.0, p3_hz=5e6)
    print(f"0.1 % settling: two poles {two * 1e6:.3f} us, a third at 5 MHz {three * 1e6:.3f} us")
    assert three > two


def test_third_pole_that_is_no_frequency_fails():
    with pytest.raises(ValueError, match="p3_hz"):
        loop.step_error(1e-6, 1e6, 2.5e6, 0.0)
