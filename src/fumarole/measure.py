"""Waveform measures of the integ bench."""

from __future__ import annotations

import argparse
import io
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# wrdata's vectors, in the order of the bench's line
VECTORS = ("vd", "vocm", "vcm", "vicm_in", "supply", "ph2", "rst")
COLUMNS = 2 * len(VECTORS)
SETTLE_FRACTION = 1e-3
# End each integrating phase where its clock has fallen a tenth of the way:
# the integrate switch still conducts there, and its charge, which kicks the
# output as it opens, is no part of the settling.
END_FRACTION = 0.9
MINIMUM_RUN = 3
MINIMUM_PERIODS = 2


class MeasureError(ValueError):
    """The waveforms can't be read or lack the bench's structure."""


@dataclass(frozen=True)
class Waves:
    """The integ bench's vectors on one time axis."""
    time: np.ndarray
    vd: np.ndarray
    vocm: np.ndarray
    vcm: np.ndarray
    vicm_in: np.ndarray
    supply: np.ndarray  # i(vsup), negative while the supply delivers
    ph2: np.ndarray     # the integrate switch's clock, ph2e
    rst: np.ndarray


def parse(text: str, name: str = "integ.txt") -> Waves:
    """wrdata's "time value" pairs, 14 numeric columns on every row."""
    if not text.strip():
        raise MeasureError(f"{name} is empty")

    # read fast, then look for the row that did not read
    rows = text.count("\n") + (not text.endswith("\n"))
    try:
        table = np.loadtxt(io.StringIO(text), comments=None, ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape != (rows, COLUMNS):
        raise MeasureError(first_bad_row(text, name))
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{name}:{row + 1}: column {column + 1} is {table[row, column]}")

    # check one time axis, strictly increasing
    time = table[:, 0]
    for column in range(2, COLUMNS, 2):
        differ = np.nonzero(table[:, column] != time)[0]
        if differ.size:
            raise MeasureError(f"{name}:{differ[0] + 1}: column {column + 1} is another time "
                               f"than column 1")
    if rows < 2:
        raise MeasureError(f"{name} has a single row")
    backwards = np.nonzero(np.diff(time) <= 0)[0]
    if backwards.size:
        row = backwards[0] + 2
        raise MeasureError(f"{name}:{row}: time {time[row - 1]:.9g} does not increase")

    return Waves(time, *(table[:, column] for column in range(1, COLUMNS, 2)))


def first_bad_row(text: str, name: str) -> str:
    """The reason the first bad row does not read as 14 numbers."""
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        if not fields and number > text.count("\n"):
            break
        if len(fields) != COLUMNS:
            return f"{name}:{number}: {len(fields)} columns, not {COLUMNS}"
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"{name}:{number}: {field!r} is not a number"
    return f"{name} does not read as rows of {COLUMNS} numbers"


def read(path: str | Path) -> Waves:
    """The waveforms of one wrdata file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error.__class__.__name__}: {error}") from None
    return parse(text, str(path))


def crossings(time: np.ndarray, signal: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Instants the signal passes through the level, interpolated."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[found], signal[found + 1]
    return time[found] + (level - before) / (after - before) * (time[found + 1] - time[found])


def reset_release(waves: Waves, level: float) -> float:
    """The one instant rst falls through the level, never to rise again."""
    falls = crossings(waves.time, waves.rst, level, rising=False)
    if falls.size == 0:
        raise MeasureError("no reset release: rst never falls through vdd/2")
    if falls.size > 1:
        raise MeasureError(f"rst falls {falls.size} times; the bench releases the reset once")
    rises = crossings(waves.time, waves.rst, level, rising=True)
    if np.any(rises > falls[0]):
        raise MeasureError(f"rst rises again at {rises[-1] * 1e6:.3f} us after its release")
    return float(falls[0])


def phase2_windows(waves: Waves, level: float, release: float,
                   end_level: float | None = None) -> list[tuple[float, float]]:
    """(rise, fall) of each whole phase 2 that starts after the release; the
    fall taken at end_level (default level)."""
    rises = crossings(waves.time, waves.ph2, level, rising=True)
    falls = crossings(waves.time, waves.ph2, level if end_level is None else end_level,
                      rising=False)
    windows = []
    for rise in rises[rises > release]:
        later = falls[falls > rise]
        # drop a phase 2 that the file cuts off
        if later.size:
            windows.append((float(rise), float(later[0])))
    return windows


def at(waves: Waves, signal: np.ndarray, instants) -> np.ndarray:
    """Values of a signal at given instants, interpolated."""
    return np.interp(instants, waves.time, signal)


def staircase_runs(values: np.ndarray) -> tuple[int, int]:
    """Steps in the first and second monotonic run of a staircase.

    The values are the start and then one settled sample a period; step k
    goes from value k to value k + 1.
    """
    steps = np.diff(values)
    zero = np.nonzero(steps == 0)[0]
    if zero.size:
        raise MeasureError(f"step {zero[0] + 1} is zero")

    # split where the sign of the step turns
    signs = np.sign(steps)
    turns = np.nonzero(signs[1:] != signs[:-1])[0] + 1
    if turns.size != 1:
        where = ", ".join(str(t + 1) for t in turns[:5])
        raise MeasureError(f"the staircase turns {turns.size} times"
                           + (f" (at steps {where})" if turns.size else "")
                           + ", not once")
    first, second = int(turns[0]), int(steps.size - turns[0])
    for name, length in (("first", first), ("second", second)):
        if length < MINIMUM_RUN:
            raise MeasureError(f"the {name} run has {length} steps, under {MINIMUM_RUN}")
    return first, second


def settling_time(time: np.ndarray, signal: np.ndarray, start: float, end: float,
                  fraction: float = SETTLE_FRACTION) -> float:
    """Last instant in [start, end] the signal is off its value at end by
    more than fraction of the step, measured from start."""
    inside = (time > start) & (time < end)
    instants = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(end, time, signal)]))

    # set the band around the final value
    final = values[-1]
    step = final - values[0]
    if step == 0:
        raise MeasureError(f"the step at {start * 1e6:.3f} us is zero")
    band = fraction * abs(step)
    error = values - final

    # interpolate the last exit into the band
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + math.copysign(band, error[last])
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(instants[last] + fraction * (instants[last + 1] - instants[last]) - start)


def full_scale_and_inl(samples: np.ndarray) -> tuple[float, float]:
    """Span of the samples and their largest distance from the line
    through the first and last, in percent of the span."""
    if samples.size < 2:
        raise MeasureError(f"{samples.size} samples make no staircase")
    span = float(samples.max() - samples.min())
    if span == 0:
        raise MeasureError("the staircase has no span")
    line = np.linspace(samples[0], samples[-1], samples.size)
    return span, float(np.max(np.abs(samples - line)) / span * 100)


def whole_periods(rises: np.ndarray) -> tuple[float, float]:
    """First and last of the rising edges, at least MINIMUM_PERIODS apart."""
    periods = rises.size - 1
    if periods < MINIMUM_PERIODS:
        raise MeasureError(f"{max(periods, 0)} whole clock periods after the release, "
                           f"under {MINIMUM_PERIODS}")
    return float(rises[0]), float(rises[-1])


def average(time: np.ndarray, signal: np.ndarray, start: float, end: float) -> float:
    """Trapezoid mean of the signal over [start, end]."""
    if not end > start:
        raise MeasureError(f"empty interval {start:.9g} to {end:.9g} s")
    inside = (time > start) & (time < end)
    instants = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(end, time, signal)]))
    return float(np.trapezoid(values, instants) / (end - start))


def integ_figures(waves: Waves) -> dict[str, float]:
    """The integ bench's figures from its waveforms."""
    vdd = float(waves.ph2.max())
    if not vdd > 0:
        raise MeasureError("ph2 never rises above 0 V")
    level = vdd / 2
    release = reset_release(waves, level)

    # take one settled sample a period
    windows = phase2_windows(waves, level, release, END_FRACTION * vdd)
    if not windows:
        raise MeasureError("no whole phase 2 after the reset release")
    starts = np.array([rise for rise, _ in windows])
    ends = np.array([fall for _, fall in windows])
    samples = at(waves, waves.vd, ends)
    values = np.concatenate((at(waves, waves.vd, starts[:1]), samples))

    # split the staircase at its turn
    first, second = staircase_runs(values)
    edge_periods = (first - 1, first + second - 1)
    settle_first, settle_second = (settling_time(waves.time, waves.vd, starts[k], ends[k])
                                   for k in edge_periods)
    full_scale, inl = full_scale_and_inl(values[first:])

    # compare the common modes
    vocm_error = np.max(np.abs(at(waves, waves.vocm, ends) - at(waves, waves.vcm, ends)))
    after = waves.time > release
    vicm = np.concatenate((at(waves, waves.vicm_in, [release]), waves.vicm_in[after]))

    # average the supply current over whole periods
    rises = crossings(waves.time, waves.ph2, level, rising=True)
    start, end = whole_periods(rises[rises > release])
    idd = -average(waves.time, waves.supply, start, end)

    figures = {
        "t_settle_us": max(settle_first, settle_second) * 1e6,
        "settle_first_us": settle_first * 1e6,
        "settle_second_us": settle_second * 1e6,
        "fs_vpp": full_scale,
        "inl_pct": inl,
        "steps": second,
        "vocm_err_mv": float(vocm_error) * 1e3,
        "vin_cm_min_v": float(vicm.min()),
        "vin_cm_max_v": float(vicm.max()),
        "idd_ua": idd * 1e6,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def integ(path: str | Path) -> dict[str, float]:
    """The integ bench's figures from its wrdata file."""
    return integ_figures(read(path))


def default_file() -> Path:
    """integ.txt in the signoff run folder."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
    return Path(folder) / "integ.txt"


class Parser(argparse.ArgumentParser):
    # raise instead of printing the usage, so that a wrong call fails in one line
    def error(self, message):
        raise MeasureError(message)


def main(argv=None) -> int:
    # exit 0 with the figures on stdout, 1 with one line on stderr
    parser = Parser(prog="python -m fumarole.measure",
                    description="Print the figures of a bench's waveforms as name = number.")
    benches = parser.add_subparsers(dest="bench", required=True)
    integ_parser = benches.add_parser("integ", help="the integ bench's wrdata file")
    integ_parser.add_argument("file", nargs="?", type=Path, metavar="FILE",
                              help="wrdata file (default $SIGNOFF_DIR/integ.txt)")
    try:
        args = parser.parse_args(argv)
        figures = integ(args.file or default_file())
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
