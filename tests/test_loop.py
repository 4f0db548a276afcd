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
