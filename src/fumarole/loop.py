"""Loop equations."""

from __future__ import annotations

import math
import numbers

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
