"""OTA family check."""

from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fumarole import devices, ota, ota_cell, simulate, spec
from fumarole.checks import agree
from fumarole.checks.agree import FAIL, LISTED, MISS, OK

OWNER_KIND = "fumarole:family"

SIZED, REFUSED = "sized", "refused"


class InputError(Exception):
    """A case or the pending list can't be read (exit 2)."""


@dataclass(frozen=True)
class Case:
    path: Path
    name: str
    expect: str                  # SIZED or REFUSED
    binding: str = ""            # the limit a refusal must name
    reason: str = ""


@dataclass(frozen=True)
class Outcome:
    case: Case
    state: str                   # SIZED, REFUSED, or "crashed"
    text: str                    # the refusal, the crash, or the sized figures
    binding: str = ""
    misses: tuple[str, ...] = ()  # limits missed by a returned sizing

    @property
    def key(self) -> str:
        return f"{OWNER_KIND}:{self.case.name}"

    @property
    def fault(self) -> str:
        """Why the outcome can't be judged against the expectation, or ""."""
        if self.state not in (SIZED, REFUSED):
            return self.text
        if self.state == SIZED and self.misses:
            return f"the engine returned a sizing that misses {', '.join(self.misses)}"
        return ""

    @property
    def met(self) -> bool:
        if self.fault:
            return False
        if self.case.expect == SIZED:
            return self.state == SIZED
        return self.state == REFUSED and self.binding == self.case.binding

    @property
    def finding(self) -> str:
        if self.fault:
            return self.fault
        if self.met:
            return ""
        if self.case.expect == SIZED:
            return f"feasible case refused: {self.text}"
        if self.state == SIZED:
            return f"infeasible case sized ({self.case.reason})"
        return f"refused on {self.binding}, not on {self.case.binding}: {self.text}"


# ---- the cases ------------------------------------------------------------------

def read_case(path: str | Path) -> Case:
    """A case's expectation from its [case] table."""
    path = Path(path)
    try:
        data = spec.load_toml(path)
    except spec.SpecError as error:
        raise InputError(str(error)) from None
    table = data.get("case")
    if not isinstance(table, dict):
        raise InputError(f"{path}: no [case] table")
    expect = table.get("expect")
    if expect not in (SIZED, REFUSED):
        raise InputError(f"{path}: expect must be {SIZED!r} or {REFUSED!r}, not {expect!r}")
    binding, reason = table.get("binding", ""), table.get("reason", "")
    if expect == REFUSED and not (isinstance(binding, str) and binding and isinstance(reason, str)
                                  and reason):
        raise InputError(f"{path}: a refused case names its binding limit and its reason")
    if expect == SIZED and (binding or reason):
        raise InputError(f"{path}: a sized case names no binding limit")
    return Case(path, path.stem, expect, binding, reason)


def listed_rows(pending_path: str | Path) -> dict[str, agree.Listed]:
    """The family rows of the pending list by key, garbled ones included."""
    try:
        return agree.listed_rows(pending_path, OWNER_KIND, "CASE")
    except agree.InputError as error:
        raise InputError(str(error)) from None


# ---- sizing ------------------------------------------------------------------------

def size_case(case: Case, tables: Path, out: Path) -> Outcome:
    """Size one case and write its description and report, or keep its refusal."""
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        sizing = ota.size(str(case.path), tables)
    except ota.Refused as refused:
        return Outcome(case, REFUSED, str(refused), refused.limit)
    except (ota_cell.SizingError, devices.DeviceError, simulate.SimulationError) as error:
        return Outcome(case, "crashed", f"the sizing failed: {error}")

    # predict every limit again on the returned sizing
    corners = simulate.corners()
    missed = tuple(dict.fromkeys(m.limit for m in ota.misses(sizing, corners)))
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{case.name}.json").write_text(ota_cell.to_json(sizing.description))
    (out / f"{case.name}.txt").write_text(ota.report(sizing, corners))
    worst = max(corners, key=lambda c: sizing.prediction(c).settling.total_s)
    figures = (f"I {max(sizing.prediction(c).current_a for c in corners) * 1e6:.2f} uA, "
               f"settling {sizing.prediction(worst).settling.total_s * 1e6:.2f} us at {worst.name}")
    return Outcome(case, SIZED, figures, misses=missed)


def verdict(outcome: Outcome, listed: dict) -> str:
    if outcome.fault:
        return FAIL
    if outcome.met:
        return OK
    return LISTED if outcome.key in listed else MISS


def judge(outcomes: list[Outcome], listed: dict) -> list[str]:
    """The failures of the outcomes against the pending list's family rows."""
    failures = []
    for outcome in outcomes:
        entry = listed.get(outcome.key)
        if outcome.fault:
            note = f" ({entry.place} can't list a fault away)" if entry else ""
            failures.append(f"{outcome.case.name}: {outcome.fault}{note}")
        elif not outcome.met and entry is None:
            failures.append(f"{outcome.case.name}: {outcome.finding}; not listed")
        elif outcome.met and entry is not None and not entry.problem:
            failures.append(f"{entry.place}: {outcome.key}: meets its expectation now: remove the row")
    names = {outcome.key for outcome in outcomes}
    for key, entry in listed.items():
        if entry.problem:
            failures.append(f"{entry.place}: {key}: garbled: {entry.problem}")
        elif key not in names:
            failures.append(f"{entry.place}: {key}: no such case in this run")
    return failures


def table(outcomes: list[Outcome], listed: dict) -> str:
    head = ["case", "expected", "outcome", "binding limit", "verdict"]
    body = [[o.case.name, o.case.expect + (f" on {o.case.binding}" if o.case.binding else ""),
             o.state, o.binding or "", verdict(o, listed)] for o in outcomes]
    widths = [max(len(line[i]) for line in [head] + body) for i in range(len(head))]

    def line(cells):
        return "| " + " | ".join(c.ljust(w) for c, w in zip(cells, widths)) + " |"

    rule = "|" + "|".join("-" * (w + 2) for w in widths) + "|"
    return "\n".join([line(head), rule] + [line(cells) for cells in body]) + "\n"


# ---- the command ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m fumarole.checks.family",
        description="Size each OTA specification of the family, or hold its refusal.",
        epilog="Exit 0 when every case meets its expectation or its miss is listed, 1 when one "
               "fails, 2 when a case or the pending list can't be read.")
    parser.add_argument("cases", nargs="+", help="OTA specifications (*.toml) with a [case] table")
    parser.add_argument("--pending", default="signoff/pending", help="the pending list")
    parser.add_argument("--tables", default="build/devices", help="the device tables")
    parser.add_argument("--out", default="build/family", help="descriptions, reports and table.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="sizings at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs must be 1 or more, not {args.jobs}")

    # read every case and the list before any sizing
    try:
        cases = [read_case(path) for path in args.cases]
        listed = listed_rows(args.pending)
    except InputError as error:
        print(f"family: ERROR: {error}", file=sys.stderr)
        return 2
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        print(f"family: ERROR: cases named twice: {' '.join(repeated)}", file=sys.stderr)
        return 2

    # size the cases, one process each
    out, tables = Path(args.out), Path(args.tables).resolve()
    outcomes = []
    with ProcessPoolExecutor(max_workers=min(args.jobs, len(cases))) as pool:
        futures = [pool.submit(size_case, case, tables, out) for case in cases]
        for count, (case, future) in enumerate(zip(cases, futures), start=1):
            try:
                outcome = future.result()
            except Exception as error:
                outcome = Outcome(case, "crashed", f"{type(error).__name__}: {error}")
            outcomes.append(outcome)
            print(f"family: [{count}/{len(cases)}] {case.name}: {outcome.state}: {outcome.text}",
                  flush=True)

    # judge and write the table
    failures = judge(outcomes, listed)
    text = table(outcomes, listed)
    counts = {v: sum(verdict(o, listed) == v for o in outcomes) for v in (OK, LISTED, MISS, FAIL)}
    line = (f"family: {len(outcomes)} cases: {counts[OK]} ok, {counts[LISTED]} {LISTED}, "
            f"{counts[MISS]} {MISS}, {counts[FAIL]} {FAIL}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text(text + "\n" + line + "\n" + "".join(f"\n- {f}" for f in failures))
    print(text, end="")
    print(line)
    for failure in failures:
        print(f"family: FAIL: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
