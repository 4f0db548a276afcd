"""Settling study."""

from __future__ import annotations

import math

import numpy as np
import pytest

from fumarole import benches, settling_study, simulate, transient


def test_last_outside_of_an_exponential():
    # e^(-t / tau) leaves 0.1 % at tau ln(1000)
    tau = 1e-7
    t = np.linspace(0.0, 2e-6, 200001)
    found = settling_study.last_outside(t, np.exp(-t / tau), 1e-3)
    print(f"last outside 0.1 %: {found * 1e9:.3f} ns against {tau * math.log(1000) * 1e9:.3f} ns")
    assert found == pytest.approx(tau * math.log(1000), abs=2e-11)


def test_last_outside_takes_either_sign():
    t = np.linspace(0.0, 1.0, 11)
    errors = np.zeros(11)
    errors[3], errors[6] = 0.5, -0.5
    assert settling_study.last_outside(t, errors, 0.1) == pytest.approx(0.6)
    assert settling_study.last_outside(t, -errors, 0.1) == pytest.approx(0.6)


@pytest.mark.parametrize("times, errors, phrase", [
    ([0.0, 1.0, 2.0], [1.0, 0.5], "ragged"),
    ([0.0], [1.0], "too short"),
    ([0.0, 1.0, 2.0], [1.0, 0.5, 0.2], "still outside"),
])
def test_a_short_ragged_or_unsettled_waveform_fails(times, errors, phrase):
    with pytest.raises(ValueError, match=phrase):
        settling_study.last_outside(times, errors, 0.1)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_the_first_cuts_waveform_ends_where_its_figure_does(second_ota, corner):
    # the waveform of first_cut_error against loop.settling_time's own figure
    c = next(c for c in simulate.corners() if c.name == corner)
    pr = second_ota.prediction(c)
    first_cut = pr.first_cut(second_ota.need)
    grid = np.linspace(0.0, 3 * first_cut.total_s, 60001)
    found = settling_study.last_outside(grid, settling_study.first_cut_error(pr, second_ota.need, grid),
                                        second_ota.need.accuracy)
    print(f"{corner}: waveform {found * 1e6:.4f} us, first cut {first_cut.total_s * 1e6:.4f} us")
    assert found == pytest.approx(first_cut.total_s, rel=2e-3)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_the_models_waveform_ends_where_the_prediction_does(second_ota, corner):
    c = next(c for c in simulate.corners() if c.name == corner)
    pr = second_ota.prediction(c)
    grid = np.linspace(0.0, pr.network.end_s, 150001)
    error, _, _ = transient.waveform(pr.network, grid)
    found = settling_study.last_outside(grid, error, second_ota.need.accuracy)
    print(f"{corner}: waveform {found * 1e6:.4f} us, prediction {pr.settling.total_s * 1e6:.4f} us")
    assert found == pytest.approx(pr.settling.total_s, abs=1e-10)


def test_main_refuses_an_unknown_corner_or_a_missing_sizing(tmp_path, capsys):
    assert settling_study.main(["ota2", "nokit_hot", "--sized", "designs"]) == 2
    assert "unknown corner nokit_hot" in capsys.readouterr().err
    assert settling_study.main(["ota2", "tt", "--sized", str(tmp_path)]) == 2
    print(capsys.readouterr().err)


def test_the_common_mode_gain_reaches_the_deck(second_ota, tmp_path):
    c = simulate.corners()[0]
    deck = benches.agreement_deck(second_ota.description, second_ota.need, c, tmp_path / "ota2.spice")
    assert "alterparam cmgain = 0.3\n" in deck
    deck = benches.agreement_deck(second_ota.description, second_ota.need, c, tmp_path / "ota2.spice",
                                  cm_gain=3.0)
    assert "alterparam cmgain = 3\n" in deck and "cmgain = 0.3" not in deck


def test_main_refuses_a_common_mode_gain_of_zero(capsys):
    with pytest.raises(SystemExit):
        settling_study.main(["ota2", "tt", "--cm-gain", "0"])
    assert "must be positive" in capsys.readouterr().err
