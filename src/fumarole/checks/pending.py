"""Own rows of the pending list."""

from __future__ import annotations

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path
from string import Template

OWNER = "fumarole"

OWN_KINDS = ("cell", "bench", "fault", "engine", "array", "view", "check", "block", "agree",
             "case", "doc", "family")

KEY_PART = re.compile(r"[A-Za-z0-9_.*/+-]+")
ROW = re.compile(r"(\S+)\s+(\S.*)")

LISTED, SIGNOFF, FAIL = "listed", "signoff", "FAIL"


class InputError(Exception):
    """The pending list or a configuration can't be read."""


@dataclass(frozen=True)
class Finding:
    path: str
    line: int
    key: str
    verdict: str  # LISTED, SIGNOFF or FAIL
    message: str = ""
    own: bool = False

    @property
    def failed(self) -> bool:
        return self.verdict == FAIL

    def __str__(self) -> str:
        text = f"{self.path}:{self.line}: {self.key}: {self.verdict}"
        return f"{text}: {self.message}" if self.message else text


@dataclass
class Configuration:
    path: Path
    name: str  # the file's stem, which signoff's keys use
    data: dict
    variants: bool = False  # [vars] allow NAME-VARIANT keys

    def covers(self, name: str) -> bool:
        if fnmatchcase(self.name, name):
            return True
        return self.variants and (name.startswith(self.name + "-")
                                  and len(name) > len(self.name) + 1)


# ---- configurations ---------------------------------------------------------

def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise InputError(f"{path}: cannot read configuration: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: garbled configuration: {error}") from None


def _tables(data: dict, key: str, path: Path) -> list[dict]:
    tables = data.get(key, [])
    if not isinstance(tables, list) or not all(isinstance(t, dict) for t in tables):
        raise InputError(f"{path}: [[{key}]] must be a list of tables")
    for table in tables:
        for name, value in table.items():
            if name in ("name", "layout", "deck", "command", "patch") and not isinstance(value, str):
                raise InputError(f"{path}: [[{key}]] {name} must be a string, not {value!r}")
    return tables


def load_configuration(path: Path) -> Configuration:
    data = _read_toml(path)

    # check the parts the own rows read
    library = data.get("library", {})
    if not isinstance(library, dict):
        raise InputError(f"{path}: [library] must be a table")
    cells = library.get("cells", [])
    if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
        raise InputError(f"{path}: library.cells must be a list of names")
    if not isinstance(library.get("layout", ""), str):
        raise InputError(f"{path}: library.layout must be a string")
    variables = data.get("vars", {})
    if not isinstance(variables, dict):
        raise InputError(f"{path}: [vars] must be a table")
    for key in ("cell", "bench", "fault"):
        _tables(data, key, path)

    return Configuration(path, path.stem, data, variants=bool(variables))


def default_configurations(root: Path) -> list[Path]:
    paths = sorted(p for p in (root / "signoff").glob("*.toml")
                   if not p.name.endswith(".limits.toml"))
    if not paths:
        raise InputError(f"{root / 'signoff'}: no configuration (*.toml that is not *.limits.toml)")
    return paths


def _existing(text: str, config: Configuration, root: Path) -> list[Path]:
    """Files a configuration's path names, with $VARS and * expanded."""
    # expand $VARS from [vars], then the environment
    values = {k: str(v) for k, v in config.data.get("vars", {}).items()}
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if name in os.environ:
            values.setdefault(name, os.environ[name])
    expanded = Template(text).safe_substitute(values)

    # expand * from the root, or from / for an absolute path
    if "*" in expanded:
        if Path(expanded).is_absolute():
            return sorted(p for p in Path("/").glob(expanded.lstrip("/")) if p.is_file())
        return sorted(p for p in root.glob(expanded) if p.is_file())
    path = root / expanded
    return [path] if path.is_file() else []


# ---- own items ----------------------------------------------------------------

def _cell_done(name: str, configs: list[Configuration], root: Path) -> str | None:
    for config in configs:
        library = config.data.get("library", {})
        listed = name in library.get("cells", [])

        # take the cell's own layout; "" takes the library's default away
        layout = None
        for cell in config.data.get("cell", []):
            if cell.get("name") == name:
                listed = True
                if "layout" in cell:
                    layout = cell["layout"]
        if layout is None and listed:
            layout = library.get("layout", "").replace("{cell}", name)

        if layout and _existing(layout, config, root):
            return f"{config.path} draws cell {name} in {layout}"
    return None


def _bench_done(name: str, configs: list[Configuration], root: Path) -> str | None:
    for config in configs:
        for bench in config.data.get("bench", []):
            if bench.get("name") != name:
                continue
            deck, command = bench.get("deck", ""), bench.get("command", "")
            if deck and _existing(deck, config, root):
                return f"{config.path} runs bench {name} from {deck}"
            if not deck and command:
                return f"{config.path} runs bench {name} by {command!r}"
    return None


def _fault_done(name: str, configs: list[Configuration], root: Path) -> str | None:
    for config in configs:
        for fault in config.data.get("fault", []):
            patch = fault.get("patch", "")
            if fault.get("name") == name or (patch and Path(patch).stem == name):
                return f"{config.path} plants fault {name}"
    return None


JUDGES = {"cell": _cell_done, "bench": _bench_done, "fault": _fault_done}


# ---- rows ---------------------------------------------------------------------

def _garbled_key(key: str) -> str | None:
    parts = key.split(":")
    if len(parts) not in (2, 3):
        return f"key {key!r} is neither NAME:CHECK nor NAME:CHECK:ITEM"
    for part in parts:
        if not part:
            return f"key {key!r} has an empty part"
        if not KEY_PART.fullmatch(part):
            return f"key part {part!r} holds characters outside [A-Za-z0-9_.*/+-]"
    return None


def _judge_row(key: str, configs: list[Configuration], root: Path) -> tuple[str, str, bool]:
    """(verdict, message, own) of a well-formed key."""
    name, check, *rest = key.split(":")
    item = rest[0] if rest else ""

    # hand a configuration's rows to signoff
    config = next((c for c in configs if c.covers(name)), None)
    if config is not None:
        # Fail an own kind word whatever the configuration's kind.  signoff's
        # block kind has a bench check, but the project's configurations are
        # analog, so the word marks an own row under the wrong name.
        if check in OWN_KINDS:
            return FAIL, f"{check!r} is an own kind: own rows go under {OWNER}:", False
        return SIGNOFF, "", False

    # check the name, kind and item
    if name != OWNER:
        known = " ".join([OWNER] + [c.name for c in configs])
        return FAIL, f"unknown name {name!r}, neither {OWNER} nor a configuration's ({known})", False
    if check not in OWN_KINDS:
        return FAIL, f"unknown kind {check!r} (one of {' '.join(OWN_KINDS)})", True
    if not item:
        return FAIL, f"an own row needs an item: {OWNER}:{check}:ITEM", True

    # judge cells, benches and faults; list the other kinds
    judge = JUDGES.get(check)
    if judge is None:
        return LISTED, "", True
    if "*" in item:
        return LISTED, "a pattern, not judged", True
    done = judge(item, configs, root)
    if done:
        return FAIL, f"{done}: remove the row", True
    return LISTED, "", True


def read_list(pending_path: Path) -> str:
    """The pending list's text; an unreadable list raises InputError."""
    try:
        return Path(pending_path).read_text(encoding="utf-8")
    except OSError as error:
        raise InputError(f"{pending_path}: cannot read the pending list: "
                         f"{error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise InputError(f"{pending_path}: the pending list is not UTF-8 text: {error}") from None


def check(pending_path, config_paths=None, root=".") -> list[Finding]:
    """One finding for each row of the pending list; raises InputError for unreadable input."""
    pending_path, root = Path(pending_path), Path(root)

    # read the configurations and the list
    paths = [Path(p) for p in config_paths] if config_paths else default_configurations(root)
    configs = [load_configuration(p) for p in paths]
    text = read_list(pending_path)

    findings: list[Finding] = []
    first_line: dict[str, int] = {}
    shown = str(pending_path)
    for number, raw in enumerate(text.splitlines(), start=1):
        # skip blanks and comments
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        # fail garbled rows
        row = ROW.fullmatch(line)
        if row is None:
            findings.append(Finding(shown, number, line.split()[0], FAIL,
                                    "garbled: a row is KEY, whitespace and a reason"))
            continue
        key = row.group(1)
        garbled = _garbled_key(key)
        if garbled:
            findings.append(Finding(shown, number, key, FAIL, f"garbled: {garbled}"))
            continue

        # judge the row, then fail a repeated key
        verdict, message, own = _judge_row(key, configs, root)
        if key in first_line and verdict != FAIL:
            verdict, message = FAIL, f"the same key as line {first_line[key]}"
        first_line.setdefault(key, number)
        findings.append(Finding(shown, number, key, verdict, message, own))
    return findings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m fumarole.checks.pending",
        description="Check signoff/pending: rows under a configuration's name go to signoff, "
                    f"own rows under {OWNER}: are judged here.",
        epilog="Exit 0 when no row fails, 1 when one does, 2 when the list or a "
               "configuration can't be read.")
    parser.add_argument("pending", help="the pending list, signoff/pending")
    parser.add_argument("--config", action="append", default=[],
                        help="a sign-off configuration (default: every signoff/*.toml "
                             "that is not a *.limits.toml)")
    parser.add_argument("--root", default=".", help="the project's root (default: .)")
    args = parser.parse_args(argv)

    # exit 2 on unreadable input: a check that can't run fails
    try:
        findings = check(args.pending, args.config, args.root)
    except InputError as error:
        print(f"pending: ERROR: {error}", file=sys.stderr)
        return 2

    # print each row, then exit 1 if one fails
    for finding in findings:
        print(finding)
    failed = sum(f.failed for f in findings)
    own = sum(f.own for f in findings)
    print(f"pending: {len(findings)} rows, {own} own, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
