"""Settling model against ngspice."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import benches, loop, ota, ota_prediction, simulate, transient

LEVELS = (0.5, 0.1, 0.05, 0.02, 0.01, 0.005, 0.002, 0.001)


def last_outside(times, errors, level: float) -> float:
    """Last instant the error is outside +-level; 0 where it never is."""
    times, errors = np.asarray(times, dtype=float), np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < 2:
        raise ValueError("settling study: waveform too short or ragged")
    outside = np.nonzero(np.abs(errors) > level)[0]
    if outside.size and outside[-1] == times.size - 1:
        raise ValueError(f"settling study: still outside {level:g} at the end of the waveform")
    return float(times[outside[-1]]) if outside.size else 0.0


def first_cut_error(pr: ota_prediction.Prediction, n: ota_prediction.Need, times):
    """The first cut's error over the step, negative short of the final
    value as in the waveform: slew from the kicked start, then the two-pole
    tail from the pair's linear range (loop.settling_time)."""
    times = np.asarray(times, dtype=float)
    start = ota_prediction.kick(n, pr.op.cin_f, n.cl_f + n.extra_load_f + pr.op.c1_f)[0]
    left = pr.linear_range_v / pr.beta
    error = start * n.step_v
    if pr.first_cut(n).slew_s == 0.0 or left >= error:
        return -start * loop.step_error(times, pr.crossover_hz, pr.p2_hz)
    slewing = (error - left) / pr.slew_rate
    tail = left / n.step_v * loop.step_error(np.maximum(times - slewing, 0.0), pr.crossover_hz,
                                             pr.p2_hz)
    return -np.where(times < slewing, (error - pr.slew_rate * times) / n.step_v, tail)


def study(sizing: ota.Sizing, corner: simulate.Corner, folder: Path,
          cm_gain: float = benches.CM_GAIN) -> str:
    """The agreement run's waveform at one corner beside the large-signal
    model's and the first cut's."""
    n, pr = sizing.need, sizing.prediction(corner)
    figures = benches.agreement(sizing.description, n, corner, folder, pr.op, cm_gain)
    times, values = benches.read_wrdata(Path(folder) / "settle.txt")
    times, values = np.asarray(times), np.asarray(values)

    # take the error over the step from the phase's start
    start = benches.PHASE1_S + benches.GAP_S
    first = np.interp(start, times, values)
    after = times >= start
    t, error = times[after] - start, (values[after] - values[-1]) / (values[-1] - first)

    # draw the model and the first cut on one grid
    grid = np.linspace(0.0, min(t[-1], pr.network.end_s), 40001)
    model, drive, _ = transient.waveform(pr.network, grid)
    cut = first_cut_error(pr, n, grid)
    first_cut = pr.first_cut(n)
    zero = ota_prediction.zero_hz(sizing.description, pr.op, pr.cc_f, corner)
    lines = [
        f"{n.cell} at {corner.name}, common-mode loop {cm_gain:g} V/V: ngspice "
        f"{figures['settling_time_0p1pct'] * 1e6:.3f} us, model {pr.settling.total_s * 1e6:.3f} us "
        f"(pair past its linear range until {pr.settling.slew_s * 1e6:.3f} us), first cut "
        f"{first_cut.total_s * 1e6:.3f} us (slew {first_cut.slew_s * 1e6:.3f} us)",
        f"  farthest from the final value, steps: ngspice {np.abs(error).max():.3f}, model "
        f"{np.abs(model).max():.3f}, first cut {np.abs(cut).max():.3f}; past it: ngspice "
        f"{max(error.max(), 0.0):.3f}, model {max(model.max(), 0.0):.3f}, first cut "
        f"{max(cut.max(), 0.0):.3f}; pair drive at most {np.abs(drive).max():.2f} of its linear range",
        f"  crossover {pr.crossover_hz / 1e3:.0f} kHz, second pole {pr.p2_hz / 1e3:.0f} kHz, "
        f"zero {zero / 1e3:.0f} kHz, slew rate {pr.slew_rate / 1e6:.3f} V/us",
        "  level     ngspice us  model us  first cut us",
    ]
    for level in LEVELS:
        lines.append(f"  {level:<8g} {last_outside(t, error, level) * 1e6:10.3f} "
                     f"{last_outside(grid, model, level) * 1e6:9.3f} "
                     f"{last_outside(grid, cut, level) * 1e6:12.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m fumarole.settling_study",
        description="Run the agreement bench at some corners and print the settling waveform's "
                    "level crossings beside the large-signal model's and the first cut's.")
    parser.add_argument("design", help="integrator, ota2 or an OTA specification (*.toml)")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--sized", default="build/sizing", help="the folder of the description")
    parser.add_argument("--out", default="build/settling_study", help="one run folder a corner")
    parser.add_argument("--cm-gain", type=float, default=benches.CM_GAIN,
                        help="gain of the bench's ideal common-mode loop in the transient, V/V")
    args = parser.parse_args(argv)
    if not args.cm_gain > 0:
        parser.error(f"--cm-gain must be positive, not {args.cm_gain}")

    # read the sizing and the corners
    try:
        sizing = ota.sized(args.design, folder=args.sized)
    except ota.SizingError as error:
        print(f"settling study: ERROR: {error}", file=sys.stderr)
        return 2
    known = {c.name: c for c in simulate.corners()}
    unknown = [name for name in args.corners if name not in known]
    if unknown:
        print(f"settling study: ERROR: unknown corner {' '.join(unknown)}", file=sys.stderr)
        return 2

    # run each corner
    for name in args.corners:
        print(f"settling study: running {sizing.need.cell} at {name}", flush=True)
        try:
            print(study(sizing, known[name], Path(args.out) / sizing.need.cell / name, args.cm_gain),
                  end="")
        except (simulate.SimulationError, ValueError) as error:
            print(f"settling study: ERROR: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
