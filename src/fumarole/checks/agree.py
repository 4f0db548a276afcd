"""Sizing against ngspice."""

from __future__ import annotations

import argparse
import dataclasses
import functools
import math
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from fumarole import benches, ota, ota_prediction, simulate
from fumarole.spec import SpecError, load_toml
from fumarole.checks import pending

OWNER_KIND = "fumarole:agree"

DESIGNS = ota.DESIGNS
QUANTITIES = ota_prediction.QUANTITIES

# Readable unit and its scale for each quantity
UNITS = {
    "input_pair_gm": ("uS", 1e-6),
    "unity_gain_frequency": ("MHz", 1e6),
    "settling_time_0p1pct": ("us", 1e-6),
    "input_noise_10k": ("nV/sqrt(Hz)", 1e-9),
}

SPEC_KEYS = ("tolerance_pct", "quantities", "designs", "corners")

# A value exactly at the tolerance agrees.  Float rounding puts 1.25 uS against
# 1 uS at 25.000000000000014 %, so the limit carries this relative slack.
LIMIT_SLACK = 1e-9

ROW = re.compile(r"(\S+)\s+(\S.*)")

OK, MISS, LISTED, FAIL = "ok", "MISS", "MISS listed", "FAIL"


class InputError(Exception):
    """The spec, the limits file or the pending list can't be read (exit 2)."""


@dataclass(frozen=True)
class Spec:
    tolerance_pct: float
    quantities: tuple[str, ...]
    designs: tuple[str, ...]
    corners: tuple[simulate.Corner, ...]


@dataclass(frozen=True)
class Row:
    design: str
    corner: str
    quantity: str
    predicted: float | None
    simulated: float | None
    error_pct: float | None
    agrees: bool
    fault: str = ""   # why the values can't be compared; never listed away

    @property
    def item(self) -> str:
        return f"{self.design}/{self.corner}/{self.quantity}"

    @property
    def key(self) -> str:
        return f"{OWNER_KIND}:{self.item}"


@dataclass
class Listed:
    place: str        # PATH:LINE
    reason: str
    problem: str = ""


# ---- the spec -------------------------------------------------------------------

def _names(data: dict, key: str, singular: str, known, path: Path) -> tuple[str, ...]:
    value = data[key]
    if not isinstance(value, list) or not value or not all(isinstance(v, str) for v in value):
        raise InputError(f"{path}: {key} must be a non-empty list of names, not {value!r}")
    for name in value:
        if name not in known:
            raise InputError(f"{path}: unknown {singular} {name!r} (one of {' '.join(known)})")
        if value.count(name) > 1:
            raise InputError(f"{path}: {key} names {name!r} twice")
    return tuple(value)


def read_spec(path: str | Path, limits: str | Path = simulate.LIMITS) -> Spec:
    """The tolerance, quantities, designs and corners of specs/agreement.toml."""
    path = Path(path)

    # read the file
    try:
        data = load_toml(path, "spec")
    except SpecError as error:
        raise InputError(str(error)) from None

    # check the keys
    missing = [k for k in SPEC_KEYS if k not in data]
    if missing:
        raise InputError(f"{path}: missing key {' '.join(missing)}")
    unknown = [k for k in data if k not in SPEC_KEYS]
    if unknown:
        raise InputError(f"{path}: unknown key {' '.join(unknown)}")

    # check the tolerance
    tolerance = data["tolerance_pct"]
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) \
            or not math.isfinite(tolerance) or tolerance <= 0:
        raise InputError(f"{path}: tolerance_pct must be a positive number, not {tolerance!r}")

    # take the corners from the limits file
    try:
        known = {c.name: c for c in simulate.corners(limits)}
    except simulate.SimulationError as error:
        raise InputError(str(error)) from None

    # check the names
    quantities = _names(data, "quantities", "quantity", QUANTITIES, path)
    designs = _names(data, "designs", "design", DESIGNS, path)
    corners = _names(data, "corners", "corner", tuple(known), path)
    return Spec(float(tolerance), quantities, designs, tuple(known[c] for c in corners))


# ---- the pending list -------------------------------------------------------------

def listed_rows(pending_path: str | Path, kind: str = OWNER_KIND,
                item: str = "DESIGN/CORNER/QUANTITY") -> dict[str, Listed]:
    """The rows of one own kind of the pending list by key, garbled ones
    included; item is the form of the key's last part."""
    pending_path = Path(pending_path)
    try:
        text = pending.read_list(pending_path)
    except pending.InputError as error:
        raise InputError(str(error)) from None

    listed: dict[str, Listed] = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        # skip blanks, comments and other kinds
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key = line.split()[0]
        parts = key.split(":")
        if parts[:2] != kind.split(":"):
            continue

        # mark garbled and repeated rows
        place = f"{pending_path}:{number}"
        row = ROW.fullmatch(line)
        reason = row.group(2) if row else ""
        problem = ""
        if not row:
            problem = "a row is KEY, whitespace and a reason"
        elif len(parts) != 3 or len(parts[2].split("/")) != len(item.split("/")):
            problem = f"the key is {kind}:{item}"
        if key in listed:
            listed[key].problem = f"the key is repeated at line {number}"
            continue
        listed[key] = Listed(place, reason, problem)
    return listed


# ---- comparing and judging -------------------------------------------------------

def _bad(value) -> str:
    """Why a value can't be compared, or ""."""
    if value is None:
        return "missing"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return f"{value!r} is not a number"
    if not math.isfinite(value):
        return f"{value} is not finite"
    if value <= 0:
        return f"{value:g} is not positive"
    return ""


def compare(predicted: dict, simulated: dict, tolerance_pct: float,
            quantities=QUANTITIES) -> list[Row]:
    """One row for each (design, corner) and quantity.

    predicted and simulated map (design, corner) to the figures by quantity,
    or to a string that says why there are none.
    """
    rows = []
    pairs = list(predicted) + [p for p in simulated if p not in predicted]
    for design, corner in pairs:
        ours = predicted.get((design, corner), "no prediction")
        theirs = simulated.get((design, corner), "no simulation")
        for quantity in quantities:
            p = ours.get(quantity) if isinstance(ours, dict) else None
            s = theirs.get(quantity) if isinstance(theirs, dict) else None

            # find a fault in either value
            faults = []
            for what, source, value in (("predicted", ours, p), ("simulated", theirs, s)):
                if isinstance(source, str):
                    if source not in faults:
                        faults.append(source)
                elif _bad(value):
                    faults.append(f"{what} {quantity} {_bad(value)}")
            if faults:
                rows.append(Row(design, corner, quantity, p, s, None, False, "; ".join(faults)))
                continue

            # compare against ngspice
            error = 100.0 * (p - s) / s
            agrees = abs(error) <= tolerance_pct * (1 + LIMIT_SLACK)
            rows.append(Row(design, corner, quantity, float(p), float(s), error, agrees))
    return rows


def verdict(row: Row, listed: dict[str, Listed] | None = None) -> str:
    if row.fault:
        return FAIL
    if row.agrees:
        return OK
    return LISTED if listed and row.key in listed else MISS


def judge(rows: list[Row], listed: dict[str, Listed]) -> list[str]:
    """The failures of the rows against the pending list's agree rows."""
    failures = []

    # gather the quantities of one fault, so that a failed run fails once
    faults: dict[tuple[str, str, str], list[Row]] = {}
    for row in rows:
        if row.fault:
            faults.setdefault((row.design, row.corner, row.fault), []).append(row)

    # judge each compared row
    for row in rows:
        entry = listed.get(row.key)
        if row.fault:
            group = faults.pop((row.design, row.corner, row.fault), None)
            if group is None:
                continue
            item = row.item if len(group) == 1 else \
                f"{row.design}/{row.corner}/{{{','.join(r.quantity for r in group)}}}"
            places = [listed[r.key].place for r in group if r.key in listed]
            note = f" ({' '.join(places)} can't list a fault away)" if places else ""
            failures.append(f"{item}: {row.fault}{note}")
        elif not row.agrees and entry is None:
            failures.append(f"{row.item}: misses by {row.error_pct:+.1f} % and is not listed")
        elif row.agrees and entry is not None and not entry.problem:
            failures.append(f"{entry.place}: {row.key}: agrees now ({row.error_pct:+.1f} %): "
                            f"remove the row")

    # judge each listed row
    compared = {row.key for row in rows}
    parts = ("design", "corner", "quantity")
    known = [sorted({getattr(row, part) for row in rows}) for part in parts]
    for key, entry in listed.items():
        if entry.problem:
            failures.append(f"{entry.place}: {key}: garbled: {entry.problem}")
            continue
        if key in compared:
            continue
        names = key.split(":")[2].split("/")
        unknown = [f"unknown {part} {name!r} (one of {' '.join(choices)})"
                   for part, name, choices in zip(parts, names, known) if name not in choices]
        failures.append(f"{entry.place}: {key}: " + ("; ".join(unknown) or "not compared in this run"))
    return failures


# ---- the table --------------------------------------------------------------------

def readable(quantity: str, value) -> str:
    if value is None:
        return "missing"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return repr(value)
    if not math.isfinite(value) or quantity not in UNITS:
        return f"{value:.4g}"
    unit, scale = UNITS[quantity]
    return f"{value / scale:.4g} {unit}"


def table(rows: list[Row], listed: dict[str, Listed] | None = None) -> str:
    """The rows as a markdown table, padded for the terminal."""
    head = ["design", "corner", "quantity", "predicted", "simulated", "error %", "verdict"]
    right = [False, False, False, True, True, True, False]
    body = [[row.design, row.corner, row.quantity,
             readable(row.quantity, row.predicted), readable(row.quantity, row.simulated),
             "" if row.error_pct is None else f"{row.error_pct:+.1f}", verdict(row, listed)]
            for row in rows]

    # pad each column to its widest cell
    widths = [max(len(line[i]) for line in [head] + body) for i in range(len(head))]

    def line(cells):
        padded = [c.rjust(w) if r else c.ljust(w) for c, w, r in zip(cells, widths, right)]
        return "| " + " | ".join(padded) + " |"

    rule = "|" + "|".join(("-" * (w + 1) + ":") if r else (":" + "-" * (w + 1))
                          for w, r in zip(widths, right)) + "|"
    return "\n".join([line(head), rule] + [line(cells) for cells in body]) + "\n"


def summary(rows: list[Row], listed: dict[str, Listed], tolerance_pct: float) -> str:
    counts = {v: 0 for v in (OK, LISTED, MISS, FAIL)}
    for row in rows:
        counts[verdict(row, listed)] += 1
    return (f"agree: {len(rows)} rows within {tolerance_pct:g} %: {counts[OK]} ok, "
            f"{counts[LISTED]} {LISTED}, {counts[MISS]} {MISS}, {counts[FAIL]} {FAIL}")


# ---- the runs ----------------------------------------------------------------------

def _reason(what: str, error: BaseException) -> str:
    if isinstance(error, simulate.SimulationError):
        return f"{what} failed: {error}"
    return f"{what} failed: {type(error).__name__}: {error}"


class Agreement:
    """A sized OTA's predictions beside its own agreement run in ngspice."""

    def __init__(self, sizing: ota.Sizing):
        self.sizing = sizing

    def predict(self, corner: simulate.Corner) -> dict[str, float]:
        return self.sizing.predict(corner)

    def simulate(self, corner: simulate.Corner, folder: Path) -> dict[str, float]:
        s = self.sizing
        return benches.agreement(s.description, s.need, corner, folder, s.prediction(corner).op)


def sized(design: str, folder: str | Path, also: dict | None = None,
          also_folder: str | Path = "build/family") -> Agreement:
    if also and design in also:
        return Agreement(ota.sized(also[design], folder=also_folder))
    return Agreement(ota.sized(design, folder=folder))


def _simulate(sizing, corner: simulate.Corner, folder: Path) -> dict:
    # keep one thread a run
    os.environ["OMP_NUM_THREADS"] = "1"
    return sizing.simulate(corner, folder)


def measure(spec: Spec, size, out: Path, jobs: int) -> tuple[dict, dict]:
    """Predicted and simulated figures by (design, corner), or why there are none."""
    predicted: dict = {}
    simulated: dict = {}
    runs = []

    # size each design and predict each corner
    for design in spec.designs:
        try:
            sizing = size(design)
        except Exception as error:
            reason = _reason(f"sizing {design}", error)
            print(f"agree: {design}: {reason}", flush=True)
            for corner in spec.corners:
                predicted[(design, corner.name)] = simulated[(design, corner.name)] = reason
            continue
        print(f"agree: {design}: sized", flush=True)
        for corner in spec.corners:
            try:
                predicted[(design, corner.name)] = dict(sizing.predict(corner))
            except Exception as error:
                predicted[(design, corner.name)] = _reason("prediction", error)

            # give each run a clean folder of its own
            folder = Path(out) / design / corner.name
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            runs.append((design, sizing, corner, folder))

    def finished(count, design, corner, figures):
        simulated[(design, corner.name)] = figures
        state = figures if isinstance(figures, str) else "simulated"
        print(f"agree: {design} {corner.name}: {state} ({count}/{len(runs)})", flush=True)

    # run in this process for one job, else spread over a pool
    if jobs == 1 or len(runs) <= 1:
        for count, (design, sizing, corner, folder) in enumerate(runs, start=1):
            try:
                figures = dict(_simulate(sizing, corner, folder))
            except Exception as error:
                figures = _reason("simulation", error)
            finished(count, design, corner, figures)
        return predicted, simulated
    with ProcessPoolExecutor(max_workers=min(jobs, len(runs))) as pool:
        futures = {pool.submit(_simulate, sizing, corner, folder): (design, corner)
                   for design, sizing, corner, folder in runs}
        for count, future in enumerate(as_completed(futures), start=1):
            design, corner = futures[future]
            try:
                figures = dict(future.result())
            except Exception as error:
                figures = _reason("simulation", error)
            finished(count, design, corner, figures)
    return predicted, simulated


# ---- the command ----------------------------------------------------------------------

def main(argv=None, size=None) -> int:
    parser = argparse.ArgumentParser(
        prog="fumarole agree",
        description="Compare the sizing engine's predictions with ngspice on the sized netlists.",
        epilog="Exit 0 when every quantity agrees or its miss is listed, 1 when one fails, "
               "2 when the spec, the corners or the pending list can't be read.")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list")
    parser.add_argument("--spec", default="specs/agreement.toml", help="the agreement spec")
    parser.add_argument("--out", default="build/agree", help="the run folders and table.md")
    parser.add_argument("--sized", default="build/sizing",
                        help="the folder of descriptions that `fumarole size` wrote")
    parser.add_argument("--also", nargs="*", default=[], metavar="SPEC",
                        help="OTA specifications (*.toml) whose sizings are compared as well, "
                             "each under its file's stem")
    parser.add_argument("--also-sized", default="build/family",
                        help="the folder of their descriptions (python -m fumarole.checks.family)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="simulations at once (default: the number of cores)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs must be 1 or more, not {args.jobs}")

    # read the inputs before any run
    try:
        spec = read_spec(args.spec)
        listed = listed_rows(args.pending)
    except InputError as error:
        print(f"agree: ERROR: {error}", file=sys.stderr)
        return 2
    # add the further specifications under their stems
    try:
        also = {ota.spec_file(path)[1]: path for path in args.also}
    except ota.SizingError as error:
        print(f"agree: ERROR: {error}", file=sys.stderr)
        return 2
    taken = [label for label in also if label in spec.designs]
    if taken or len(also) < len(args.also):
        print(f"agree: ERROR: --also names a design twice or a locked one: "
              f"{' '.join(taken) or ' '.join(args.also)}", file=sys.stderr)
        return 2
    spec = dataclasses.replace(spec, designs=spec.designs + tuple(also))
    if size is None:
        size = functools.partial(sized, folder=args.sized, also=also, also_folder=args.also_sized)

    # measure, compare and judge
    out = Path(args.out)
    predicted, simulated = measure(spec, size, out, args.jobs)
    rows = compare(predicted, simulated, spec.tolerance_pct, spec.quantities)
    failures = judge(rows, listed)

    # print the table and write it for CI
    text = table(rows, listed)
    line = summary(rows, listed, spec.tolerance_pct)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(
        text + "\n" + line + "\n" + "".join(f"\n- {f}" for f in failures) + ("\n" if failures else ""))
    print(text, end="")
    print(line)
    for failure in failures:
        print(f"agree: FAIL: {failure}")
    print(f"agree: {len(failures)} {'failure' if len(failures) == 1 else 'failures'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
