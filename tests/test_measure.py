"""Waveform measures of the integ bench."""

from __future__ import annotations

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fumarole import measure
from fumarole.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("t_settle_us", "settle_first_us", "settle_second_us", "fs_vpp", "inl_pct", "steps",
           "vocm_err_mv", "vin_cm_min_v", "vin_cm_max_v", "idd_ua")

# the bench's clock and drive
VDD = 1.4
PERIOD = 10e-6
PH2_DELAY = 5.1e-6
PH2_HIGH = 4.7e-6
RESET_PERIODS = 2
RELEASE = 20.5e-6
STEP = 0.046
FIRST_RUN = 20
SECOND_RUN = 42
VCM = 0.7

# synthetic waves: a 40 ns edge puts mid-edge on the 20 ns grid
EDGE = 40e-9
GRID = 20e-9
TAU = 120e-9


def drive(first: int = FIRST_RUN, second: int = SECOND_RUN, step: float = STEP) -> np.ndarray:
    """Targets of the staircase: `first` steps up from 0 V, then `second` down."""
    up = step * np.arange(1, first + 1)
    down = up[-1] - step * np.arange(1, second + 1)
    return np.concatenate((up, down))


def synthetic(targets, taus=None, vocm_offsets=None, vicm=None, rst=None,
              grid: float = GRID) -> measure.Waves:
    """Waves of an ideal integ bench: vd moves with one pole toward each
    target from the middle of each phase-2 rise.

    taus and vocm_offsets map a period after the release to its value;
    vicm and rst map time to a value.
    """
    periods = RESET_PERIODS + len(targets)
    time = np.arange(round(periods * PERIOD / grid) + 1) * grid

    # clock and reset corners
    corners, levels = [0.0], [0.0]
    for k in range(periods):
        start = k * PERIOD + PH2_DELAY
        corners += [start, start + EDGE, start + EDGE + PH2_HIGH, start + 2 * EDGE + PH2_HIGH]
        levels += [0.0, VDD, VDD, 0.0]
    ph2 = np.interp(time, corners, levels)
    reset = rst(time) if rst else np.interp(time, [0, RELEASE, RELEASE + EDGE], [VDD, VDD, 0])

    # one pole from each phase-2 start
    vd = np.zeros_like(time)
    previous = 0.0
    for j, target in enumerate(targets):
        start = (RESET_PERIODS + j) * PERIOD + PH2_DELAY + EDGE / 2
        tau = (taus or {}).get(j, TAU)
        moving = time >= start
        vd[moving] = target + (previous - target) * np.exp(-(time[moving] - start) / tau)
        previous = target

    # common mode off vcm by a given amount at the end of given periods, held
    # over the clock's falling edge
    vocm = np.full_like(time, VCM)
    for j, offset in (vocm_offsets or {}).items():
        end = (RESET_PERIODS + j) * PERIOD + PH2_DELAY + EDGE + PH2_HIGH
        vocm += np.interp(time, [end - 1e-6, end, end + EDGE, end + EDGE + 1e-6], [0, offset, offset, 0])

    vicm_in = vicm(time) if vicm else np.full_like(time, 0.6)
    supply = -100e-6 - 20e-6 * ph2 / VDD
    return measure.Waves(time, vd, vocm, np.full_like(time, VCM), vicm_in, supply, ph2, reset)


def write(waves: measure.Waves, path: Path) -> Path:
    """The waves as wrdata writes them: time and value for each vector."""
    vectors = [getattr(waves, name) for name in measure.VECTORS]
    columns = [column for vector in vectors for column in (waves.time, vector)]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")
    return path


def run_main(capsys, *argv) -> tuple[int, str, str]:
    code = measure.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def single_pole_deck(resistance: float, capacitance: float) -> str:
    """Behavioural stand-in of the integ bench: clocks, reset, drive and an RC."""
    # step the target in 1 ns at the middle of each 10 ns ph2 rise
    mid = PH2_DELAY + 5e-9
    points = ["0 0"]
    previous = 0.0
    for j, target in enumerate(drive()):
        instant = (RESET_PERIODS + j) * PERIOD + mid
        points.append(f"{instant - 0.5e-9:.10g} {previous:.6g} {instant + 0.5e-9:.10g} "
                      f"{target:.6g}")
        previous = target
    stop = (RESET_PERIODS + FIRST_RUN + SECOND_RUN) * PERIOD
    return f"""single-pole stand-in of the integ bench

* Clock, reset and the staircase's targets
vph2 ph2 0 pulse(0 {VDD} {PH2_DELAY:g} 10n 10n {PH2_HIGH:g} {PERIOD:g})
vrst rst 0 pwl(0 {VDD} {RELEASE:g} {VDD} {RELEASE + 10e-9:.10g} 0)
vtarget target 0 pwl({" ".join(points)})

* One pole between the target and vd
rpole target diff {resistance:g}
cpole diff 0 {capacitance:g}

* Outputs 2 mV above vcm; input common mode 0.3 V in reset, 0.62 to 0.78 V after
vcm vcm 0 {VCM}
bp outp 0 v = v(vcm) + 2m + v(diff) / 2
bn outn 0 v = v(vcm) + 2m - v(diff) / 2
vin in 0 pwl(0 0.3 20.2u 0.3 20.21u 0.7 200u 0.62 400u 0.78 {stop:g} 0.7)

* Supply: 100 uA, 20 uA while ph2 is high, 1 mA more during reset
vsup vdda 0 {VDD}
rload vdda 0 14k
bclock vdda 0 i = 20u * v(ph2) / {VDD}
breset vdda 0 i = 1m * v(rst) / {VDD}

* Steps of 25 ns keep the trapezoid rule's error on the 200 ns decay near
* 0.1 %; the run stays under a second.
.control
tran 25n {stop:g} 0 25n
let vd = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let vicm_in = v(in)
wrdata integ.txt vd vocm v(vcm) vicm_in i(vsup) v(ph2) v(rst)
.endc
.end
"""


# ---- single-pole stand-in through ngspice ------------------------------------

# 1 kohm and 200 pF: tau 200 ns
POLE_RESISTANCE, POLE_CAPACITANCE = 1e3, 200e-12


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory) -> dict[str, float]:
    folder = tmp_path_factory.mktemp("stand_in")
    (folder / "integ.sp").write_text(single_pole_deck(POLE_RESISTANCE, POLE_CAPACITANCE))
    done = subprocess.run(["ngspice", "-b", "integ.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.integ(folder / "integ.txt")


def test_single_pole_settles_in_ln1000_tau(stand_in):
    expected = math.log(1000) * POLE_RESISTANCE * POLE_CAPACITANCE * 1e6
    for name in ("settle_first_us", "settle_second_us"):
        print(f"{name}: {stand_in[name]:.5f} us, ln(1000) tau {expected:.5f} us "
              f"({(stand_in[name] / expected - 1) * 100:+.3f} %)")
        assert stand_in[name] == pytest.approx(expected, rel=0.02)
    assert stand_in["t_settle_us"] == max(stand_in["settle_first_us"], stand_in["settle_second_us"])


def test_stand_in_figures_equal_the_deck(stand_in):
    # 42 steps of 46 mV; 100 uA in the load, 20 uA times the ph2 duty of
    # 4.71 us a period, the reset's 1 mA outside the window
    assert stand_in["steps"] == SECOND_RUN
    assert stand_in["fs_vpp"] == pytest.approx(SECOND_RUN * STEP, rel=1e-6)
    assert stand_in["inl_pct"] < 1e-6
    assert stand_in["vocm_err_mv"] == pytest.approx(2.0, rel=1e-4)
    assert stand_in["vin_cm_min_v"] == pytest.approx(0.62, abs=1e-7)
    assert stand_in["vin_cm_max_v"] == pytest.approx(0.78, abs=1e-7)
    assert stand_in["idd_ua"] == pytest.approx(100 + 20 * 4.71 / 10, rel=1e-5)


# ---- full scale and INL from a known bow -------------------------------------

def bowed_drive(height: float) -> np.ndarray:
    """The staircase with a quadratic bow of the given height on the second run."""
    targets = drive()
    j = np.arange(1, SECOND_RUN + 1)
    targets[FIRST_RUN:] += height * 4 * j * (SECOND_RUN - j) / SECOND_RUN ** 2
    return targets


@pytest.mark.parametrize("height", [3e-3, -3e-3])
def test_quadratic_bow_gives_the_hand_inl(tmp_path, height):
    # a coarse grid: only the settled samples count here
    path = write(synthetic(bowed_drive(height), grid=100e-9), tmp_path / "integ.txt")
    figures = measure.integ(path)
    # the bow leaves the ends and is largest at the 21st step
    full_scale = SECOND_RUN * STEP
    assert figures["fs_vpp"] == pytest.approx(full_scale, rel=1e-7)
    assert figures["inl_pct"] == pytest.approx(abs(height) / full_scale * 100, rel=1e-5)
    assert figures["steps"] == SECOND_RUN


@pytest.mark.parametrize("first, second", [(4e-3, -6e-3), (6e-3, -4e-3), (-4e-3, 6e-3)])
def test_inl_takes_the_larger_deviation_of_either_sign(first, second):
    samples = np.linspace(1.0, -1.0, 41)
    samples[10] += first
    samples[30] += second
    full_scale, inl = measure.full_scale_and_inl(samples)
    assert full_scale == pytest.approx(2.0)
    assert inl == pytest.approx(6e-3 / 2.0 * 100)


def test_full_scale_spans_an_overshoot_past_the_ends():
    # an end sample inside the span: fs is max - min, not last - first
    samples = np.array([0.9, 0.5, 0.0, -0.6, -0.5])
    full_scale, inl = measure.full_scale_and_inl(samples)
    assert full_scale == pytest.approx(1.5)
    assert inl == pytest.approx(abs(-0.6 - (0.9 - 1.4 * 3 / 4)) / 1.5 * 100)


# ---- picks of the worst, least and greatest ----------------------------------

@pytest.mark.parametrize("tau_first, tau_second", [(150e-9, 100e-9), (100e-9, 150e-9)])
def test_settling_takes_the_worse_edge(tau_first, tau_second):
    taus = {FIRST_RUN - 1: tau_first, FIRST_RUN + SECOND_RUN - 1: tau_second}
    figures = measure.integ_figures(synthetic(drive(), taus=taus))
    assert figures["settle_first_us"] == pytest.approx(math.log(1000) * tau_first * 1e6, rel=0.01)
    assert figures["settle_second_us"] == pytest.approx(math.log(1000) * tau_second * 1e6, rel=0.01)
    assert figures["t_settle_us"] == pytest.approx(math.log(1000) * 150e-9 * 1e6, rel=0.01)


@pytest.mark.parametrize("offsets", [{5: 3e-3, 40: -5e-3}, {5: 5e-3, 40: -3e-3},
                                     {5: -5e-3, 40: 3e-3}])
def test_vocm_error_takes_the_larger_side(offsets):
    figures = measure.integ_figures(synthetic(drive(), vocm_offsets=offsets))
    assert figures["vocm_err_mv"] == pytest.approx(5.0, rel=1e-9)


def test_vocm_error_only_at_the_settled_instants():
    # a 20 mV bump in the middle of phase 2 is no settled sample
    waves = synthetic(drive())
    middle = (RESET_PERIODS + 7) * PERIOD + PH2_DELAY + PH2_HIGH / 2
    bump = np.interp(waves.time, [middle - 1e-6, middle, middle + 1e-6], [0, 20e-3, 0])
    waves = dataclasses.replace(waves, vocm=waves.vocm + bump)
    assert measure.integ_figures(waves)["vocm_err_mv"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("late", [0.55, 0.85])
def test_input_common_mode_range_after_the_release(late):
    # 0.2 V and 1.2 V before the release are outside the run; 0.55 V and
    # 0.85 V come in either order after it
    early = 0.55 + 0.85 - late

    def vicm(time):
        return np.interp(time, [0, 10e-6, RELEASE - 20e-9, RELEASE, 200e-6, 400e-6],
                         [0.2, 1.2, 0.2, 0.6, early, late])

    figures = measure.integ_figures(synthetic(drive(), vicm=vicm))
    assert figures["vin_cm_min_v"] == pytest.approx(0.55)
    assert figures["vin_cm_max_v"] == pytest.approx(0.85)


# ---- limits of each function -------------------------------------------------

def test_settling_counts_a_sample_just_outside_the_band():
    # a 1 V step at 0 settled at 10 ns; one late sample at 1.001 or 0.999 band
    time = np.arange(0, 101) * 1e-9
    for factor, expected in ((1.001, 80.001e-9), (0.999, 9.99e-9)):
        signal = np.where(time < 10e-9, time / 10e-9, 1.0)
        signal[80] = 1.0 + factor * 1e-3
        settle = measure.settling_time(time, signal, 0.0, 100e-9)
        assert settle == pytest.approx(expected, abs=1e-12)


def test_settling_interpolates_the_crossing():
    # linear ramp from 0 to 1 V over 10 ns: 0.999 V at 9.99 ns
    time = np.array([0.0, 10e-9, 20e-9])
    signal = np.array([0.0, 1.0, 1.0])
    assert measure.settling_time(time, signal, 0.0, 20e-9) == pytest.approx(9.99e-9, rel=1e-9)


def test_settling_of_a_zero_step_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="zero"):
        measure.settling_time(time, np.ones(3), 0.0, 2e-9)


@pytest.mark.parametrize("first, second, fails", [(3, 3, False), (2, 5, True), (5, 2, True)])
def test_runs_of_three_steps_pass_and_of_two_fail(first, second, fails):
    values = np.concatenate(([0.0], drive(first, second)))
    if fails:
        with pytest.raises(MeasureError, match="2 steps"):
            measure.staircase_runs(values)
    else:
        assert measure.staircase_runs(values) == (first, second)


def test_zero_step_fails():
    values = np.array([0.0, 1.0, 2.0, 2.0, 1.0, 0.0, -1.0])
    with pytest.raises(MeasureError, match="step 3 is zero"):
        measure.staircase_runs(values)


@pytest.mark.parametrize("values", [[0.0, 1, 2, 3, 4], [0.0, 1, 2, 3, 2, 1, 0, 1, 2, 3]])
def test_no_turn_or_two_turns_fail(values):
    with pytest.raises(MeasureError, match="turns"):
        measure.staircase_runs(np.array(values))


def test_two_periods_for_idd_pass_and_one_fails():
    assert measure.whole_periods(np.array([1e-5, 2e-5, 3e-5])) == (1e-5, 3e-5)
    with pytest.raises(MeasureError, match="1 whole clock periods"):
        measure.whole_periods(np.array([1e-5, 2e-5]))


def test_average_interpolates_the_ends():
    # a ramp from 0 to 1 over 1 s: its mean over [0.25, 0.75] is 0.5
    time = np.array([0.0, 1.0])
    assert measure.average(time, time, 0.25, 0.75) == pytest.approx(0.5)


def test_crossings_interpolate_each_direction():
    time = np.arange(6.0)
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert list(measure.crossings(time, signal, 0.5, rising=True)) == [0.5, 4.5]
    assert list(measure.crossings(time, signal, 0.5, rising=False)) == [2.5]


def test_reset_held_again_fails():
    def rst(time):
        return np.interp(time, [0, RELEASE, RELEASE + EDGE, 300e-6, 300e-6 + EDGE],
                         [VDD, VDD, 0, 0, VDD])

    with pytest.raises(MeasureError, match="rises again"):
        measure.integ_figures(synthetic(drive(), rst=rst))


# ---- inputs that must fail ---------------------------------------------------

# a short staircase keeps the files small
SHORT = (4, 5)


@pytest.fixture(scope="module")
def good_text(tmp_path_factory) -> str:
    path = write(synthetic(drive(*SHORT)), tmp_path_factory.mktemp("good") / "integ.txt")
    return path.read_text()


def test_good_file_prints_every_figure(tmp_path, good_text, capsys):
    path = tmp_path / "integ.txt"
    path.write_text(good_text)
    code, out, err = run_main(capsys, "integ", str(path))
    assert code == 0, err
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == list(FIGURES)
    assert f"steps = {SHORT[1]}" in out.splitlines()


def test_signoff_dir_names_the_file(tmp_path, good_text):
    (tmp_path / "integ.txt").write_text(good_text)
    done = subprocess.run([sys.executable, "-m", "fumarole.measure", "integ"], cwd=ROOT,
                          capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path),
                                   PYTHONPATH=str(ROOT / "src")))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[5] == f"steps = {SHORT[1]}"


def test_no_file_and_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_main(capsys, "integ")
    assert code != 0 and out == ""
    assert "SIGNOFF_DIR" in err


def garble(text: str, row: int, new: str) -> str:
    lines = text.splitlines(keepends=True)
    lines[row] = new
    return "".join(lines)


def bad_texts(good: str) -> dict[str, tuple[str, str]]:
    """Broken files and the words of their reasons."""
    row = good.splitlines()[100].split()
    return {
        "empty": ("", "empty"),
        "blank line": (garble(good, 100, "\n"), ":101: 0 columns"),
        "short row": (garble(good, 100, " ".join(row[:13]) + "\n"), ":101: 13 columns"),
        "garbled": (garble(good, 100, " ".join(row[:5] + ["1.2e-0x"] + row[6:]) + "\n"),
                    ":101: '1.2e-0x' is not a number"),
        "nan": (garble(good, 100, " ".join(row[:5] + ["nan"] + row[6:]) + "\n"),
                ":101: column 6 is nan"),
        "header": ("time vd\n" + good, ":1: 2 columns"),
        "time repeats": (garble(good, 101, " ".join(row) + "\n"), ":102: time"),
        "times differ": (garble(good, 100, " ".join(row[:4] + ["1e-3"] + row[5:]) + "\n"),
                         ":101: column 5 is another time"),
    }


@pytest.mark.parametrize("case", ["empty", "blank line", "short row", "garbled", "nan", "header",
                                  "time repeats", "times differ"])
def test_broken_file_fails(tmp_path, good_text, capsys, case):
    text, reason = bad_texts(good_text)[case]
    path = tmp_path / "integ.txt"
    path.write_text(text)
    code, out, err = run_main(capsys, "integ", str(path))
    assert code != 0 and out == ""
    assert len(err.splitlines()) == 1 and reason in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run_main(capsys, "integ", str(tmp_path / "integ.txt"))
    assert code != 0 and out == ""
    assert len(err.splitlines()) == 1 and "integ.txt" in err


@pytest.mark.parametrize("level", [0.0, VDD])
def test_no_reset_release_fails(tmp_path, capsys, level):
    waves = synthetic(drive(*SHORT), rst=lambda time: np.full_like(time, level))
    code, out, err = run_main(capsys, "integ", str(write(waves, tmp_path / "integ.txt")))
    assert code != 0 and out == ""
    assert "no reset release" in err


def test_staircase_without_a_turn_fails(tmp_path, capsys):
    waves = synthetic(STEP * np.arange(1, sum(SHORT) + 1))
    code, out, err = run_main(capsys, "integ", str(write(waves, tmp_path / "integ.txt")))
    assert code != 0 and out == ""
    assert "turns 0 times" in err


def test_unknown_bench_fails(capsys):
    code, out, err = run_main(capsys, "ota", "integ.txt")
    assert code != 0 and out == ""
    assert len(err.splitlines()) == 1
