"""Design inputs of a block."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class IntegratorSpec:
    fclk_hz: float
    cs_nominal_f: float          # Cs1 = Cs2
    beam_parasitic_f: float
    drive_v: float
    attenuation: float           # A
    f3db_hz: float
    vdd_v: tuple[float, ...]
    temp_c: tuple[float, ...]
    output_cap_f: float
    source: str = ""

    @property
    def cs_sum_f(self) -> float:
        """Cs1 + Cs2 of one half."""
        return 2.0 * self.cs_nominal_f


_KEYS = {
    "fclk_hz": ("clock", "fclk_hz"),
    "cs_nominal_f": ("sensor", "cs_nominal_f"),
    "beam_parasitic_f": ("sensor", "beam_parasitic_f"),
    "drive_v": ("sensor", "drive_v"),
    "attenuation": ("loop", "attenuation"),
    "f3db_hz": ("loop", "f3db_hz"),
    "output_cap_f": ("load", "output_cap_f"),
}
_LISTS = {"vdd_v": ("supply", "vdd_v"), "temp_c": ("supply", "temp_c")}


def load_toml(path: Path, what: str = "specification file") -> dict:
    """A TOML file's tables; a missing or garbled file raises SpecError."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not readable as TOML: {error}") from None


def _number(path, table, key, value, positive=True):
    where = f"{path}: [{table}] {key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise SpecError(f"{where} = {value!r} is not finite")
    if positive and value <= 0:
        raise SpecError(f"{where} = {value!r} must be positive")
    return value


def _get(path, data, table, key):
    if table not in data or not isinstance(data[table], dict):
        raise SpecError(f"{path}: table [{table}] missing")
    if key not in data[table]:
        raise SpecError(f"{path}: key [{table}] {key} missing")
    return data[table][key]


def read_integrator(path: str | Path = "specs/integrator.toml") -> IntegratorSpec:
    path = Path(path)
    data = load_toml(path)
    values = {}
    for field, (table, key) in _KEYS.items():
        values[field] = _number(path, table, key, _get(path, data, table, key))
    for field, (table, key) in _LISTS.items():
        raw = _get(path, data, table, key)
        if not isinstance(raw, list) or not raw:
            raise SpecError(f"{path}: [{table}] {key} = {raw!r} is not a list of numbers")
        values[field] = tuple(_number(path, table, key, v, positive=(field == "vdd_v")) for v in raw)
    return IntegratorSpec(source=str(path), **values)
