"""ngspice runs at the specification's corners."""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import kit, spec

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/integrator.limits.toml"

# The same settings signoff gives every run, so that the engine's own runs see
# the simulator as the sign-off does.
# Find the benches' includes (benches/clocks.inc) from the project's root, as
# signoff's runs do
SPICEINIT = f"""\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# SPICE's scale suffixes; letters after one are units
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
RES_CAP = {None: "nom", "low": "low", "high": "high"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


def scale(suffix: str) -> float:
    """The factor of a number's suffix as SPICE reads it: 10pF is 10e-12, 2meg 2e6."""
    suffix = suffix.lower()
    for long_name in ("meg", "mil"):
        if suffix.startswith(long_name):
            return SCALES[long_name]
    return SCALES.get(suffix[:1], 1.0)


def corners(path: str | Path = LIMITS) -> list[Corner]:
    """The [[corner]] tables of a limits file, in their order."""
    try:
        data = spec.load_toml(Path(path), "limits file")
    except spec.SpecError as error:
        raise SimulationError(str(error)) from None
    found = []
    for table in data.get("corner", []):
        try:
            corner = Corner(str(table["name"]), str(table["process"]), float(table["vdd"]),
                            float(table["temp"]), table.get("res"), table.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: garbled [[corner]] {table!r}: {error}") from None
        if corner.process not in PROCESSES:
            raise SimulationError(f"{path}: corner {corner.name}: unknown process {corner.process!r}")
        if corner.res not in RES_CAP or corner.cap not in RES_CAP:
            raise SimulationError(f"{path}: corner {corner.name}: res and cap must be low or high")
        found.append(corner)
    if not found:
        raise SimulationError(f"{path}: no [[corner]] tables")
    return found


def corner(name: str, path: str | Path = LIMITS) -> Corner:
    for c in corners(path):
        if c.name == name:
            return c
    raise SimulationError(f"corner {name!r} is not in {path}")


def header(c: Corner) -> str:
    """Model includes, temperature and the vdd parameter of one corner."""
    combined = kit.pdk_root() / "libs.tech/combined"
    res, cap = RES_CAP[c.res], RES_CAP[c.cap]
    rescap = f"res_{res}__cap_{cap}".replace("nom", "typical")
    lines = [
        f"* {c.name}: {c.process}, {c.vdd:g} V, {c.temp:g} C, res {res}, cap {cap}",
        ".param mc_mm_switch=0",
        ".param mc_pr_switch=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{c.process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{c.process}.spice",
        f".include {combined}/corners/{c.process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {c.temp:g}",
        f".param vdd={c.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def run(deck: str, folder: str | Path, name: str = "run") -> str:
    """Run one deck in batch mode in its own folder; return what it printed.

    A non-zero exit, an error line or a missing output fails.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {done.returncode}: {_first_error(output)}")
    error = _first_error(output)
    if error:
        raise SimulationError(f"{path}: {error}")
    return output


def _first_error(output: str) -> str:
    for line in output.splitlines():
        low = line.lower()
        # ngspice only warns when it drops a line, the vectors of an overlong
        # save, or a vector it can't find; each of those voids the run
        if low.startswith("error") or "fatal" in low or "could not find a valid modelname" in low \
                or "singular matrix" in low or "timestep too small" in low or "too many args" in low \
                or "not a valid" in low or "ignored" in low or "not available or has zero length" in low:
            return line.strip()
    return ""


def figures(output: str, names: list[str] | tuple[str, ...] = ()) -> dict[str, float]:
    """Values printed as `name = number`; each name asked for must be there and finite."""
    found: dict[str, float] = {}
    for line in output.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            continue
        found[m.group(1)] = value
    for name in names:
        if name not in found:
            raise SimulationError(f"figure {name} was not printed")
        if not math.isfinite(found[name]):
            raise SimulationError(f"figure {name} = {found[name]} is not finite")
    return found
