"""Settling measure and waveform reading."""

from __future__ import annotations

import math

import pytest

from fumarole import benches, simulate


def _exponential(step: float, tau: float = 1e-6, start: float = 1e-6, end: float = 20e-6, dt: float = 1e-9):
    times = [i * dt for i in range(int(end / dt) + 1)]
    values = [0.0 if t < start else step * (1 - math.exp(-(t - start) / tau)) for t in times]
    return times, values


@pytest.mark.parametrize("step", [0.046, -0.046, 1.0])
def test_exponential_settles_in_ln1000_tau(step):
    times, values = _exponential(step)
    assert benches.settling_time(times, values, 1e-6, 1e-3) == pytest.approx(math.log(1000) * 1e-6, rel=1e-3)


def test_just_inside_and_just_past_the_band():
    # a tail of 0.99 and 1.01 times the band, left after 3 us
    times = [i * 1e-8 for i in range(1001)]
    for factor, settled in ((0.99, True), (1.01, False)):
        values = [0.0] + [1.0 + (factor * 1e-3 if t < 3e-6 else 0.0) for t in times[1:]]
        t = benches.settling_time(times, values, 0.0, 1e-3)
        assert (t < 1e-7) is settled


def test_ringing_takes_the_last_crossing():
    times = [i * 1e-9 for i in range(10001)]
    values = [0.0] + [1 - math.exp(-t / 1e-6) * math.cos(2 * math.pi * 1e6 * t) for t in times[1:]]
    t = benches.settling_time(times, values, 0.0, 1e-3)
    late = [tt for tt, v in zip(times, values) if abs(v - values[-1]) > 1e-3 * abs(values[-1])]
    assert t == pytest.approx(late[-1], abs=2e-9)


def test_unsettled_at_the_end_fails():
    times = [i * 1e-8 for i in range(101)]
    values = [t * 1e6 for t in times]
    with pytest.raises(simulate.SimulationError, match="not settled"):
        benches.settling_time(times, values, 0.0, 1e-3)


@pytest.mark.parametrize("times, values, start, message", [
    ([0, 1e-6, 2e-6], [0, 0, 0], 0.0, "no step"),
    ([0, 1e-6], [0, 1], 0.0, "too short"),
    ([0, 1e-6, 2e-6], [0, 1], 0.0, "too short"),
    ([0, 1e-6, 2e-6], [0, 1, 1], 5e-6, "outside"),
])
def test_bad_waveforms_fail(times, values, start, message):
    with pytest.raises(simulate.SimulationError, match=message):
        benches.settling_time(times, values, start, 1e-3)


def test_wrdata_missing_and_garbled_fail(tmp_path):
    with pytest.raises(simulate.SimulationError, match="not written"):
        benches.read_wrdata(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" 0.0 1.0\n 1e-9 nan?\n")
    with pytest.raises(simulate.SimulationError, match="unparsed"):
        benches.read_wrdata(path)


def test_figures_missing_or_not_finite_fail():
    with pytest.raises(simulate.SimulationError, match="not printed"):
        simulate.figures("a = 1\n", ["b"])
    with pytest.raises(simulate.SimulationError, match="not finite"):
        simulate.figures("a = nan\n", ["a"])
    assert simulate.figures("a = 1.5e-3\nb = -2\n", ["a", "b"]) == {"a": 1.5e-3, "b": -2.0}


def test_bench_deck_refuses_a_deck_without_options(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nr1 a 0 1\n.end\n")
    with pytest.raises(simulate.SimulationError, match="options"):
        benches.bench_deck(bench, simulate.corner("tt"), [], options="reltol=1e-6")


@pytest.mark.parametrize("line", ["Error: no such vector x", "save: too many args.",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-6"])
def test_simulator_complaints_are_errors(line):
    assert simulate._first_error(f"Circuit: x\n{line}\n") == line.strip()


def test_a_deck_that_does_not_parse_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run("* broken\nr1 a 0\n.control\nop\nprint v(nowhere)\n.endc\n.end\n", tmp_path)
