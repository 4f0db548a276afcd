"""fumarole.spec: the integrator's design inputs and every way a file can be wrong."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from fumarole.spec import IntegratorSpec, SpecError, read_integrator

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "spec"
DISTINCT = CASES / "integrator_distinct.toml"

SCALAR_KEYS = [
    ("clock", "fclk_hz"),
    ("sensor", "cs_nominal_f"),
    ("sensor", "beam_parasitic_f"),
    ("sensor", "drive_v"),
    ("loop", "attenuation"),
    ("loop", "f3db_hz"),
    ("load", "output_cap_f"),
]
LIST_KEYS = [("supply", "vdd_v"), ("supply", "temp_c")]
TABLES = ["clock", "sensor", "loop", "supply", "load"]


def _variant(tmp_path: Path, edit) -> Path:
    """The distinct case with `edit` applied to its lines, written to tmp_path."""
    lines = DISTINCT.read_text().splitlines()
    path = tmp_path / "integrator.toml"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def _set(key: str, value: str):
    def edit(lines):
        hits = [i for i, line in enumerate(lines) if re.match(rf"{key}\s*=", line)]
        assert len(hits) == 1, key
        lines[hits[0]] = f"{key} = {value}"
        return lines
    return edit


def _drop_key(key: str):
    def edit(lines):
        kept = [line for line in lines if not re.match(rf"{key}\s*=", line)]
        assert len(kept) == len(lines) - 1, key
        return kept
    return edit


def _drop_table(table: str):
    def edit(lines):
        kept, inside = [], False
        for line in lines:
            if line.startswith("["):
                inside = line.strip() == f"[{table}]"
            if not inside:
                kept.append(line)
        assert len(kept) < len(lines), table
        return kept
    return edit


# ---- the repository's specification ----------------------------------------

def test_repository_spec_reads():
    spec = read_integrator(REPO / "specs" / "integrator.toml")
    assert isinstance(spec, IntegratorSpec)
    assert spec.fclk_hz == pytest.approx(100e3, rel=1e-12)
    assert spec.cs_nominal_f == pytest.approx(100e-15, rel=1e-12)
    assert spec.cs_sum_f == pytest.approx(200e-15, rel=1e-12)
    assert spec.beam_parasitic_f == pytest.approx(1.5e-12, rel=1e-12)
    assert spec.drive_v == pytest.approx(1.1, rel=1e-12)
    assert spec.attenuation == pytest.approx(10 / 3, rel=1e-12)
    assert spec.f3db_hz == pytest.approx(100.0, rel=1e-12)
    assert spec.output_cap_f == pytest.approx(1e-12, rel=1e-12)
    assert spec.vdd_v == pytest.approx((1.3, 1.4, 1.5))
    assert spec.temp_c == pytest.approx((-40.0, 27.0, 85.0))
    assert spec.source == str(REPO / "specs" / "integrator.toml")


def test_default_path_is_the_repository_spec(monkeypatch):
    monkeypatch.chdir(REPO)
    assert read_integrator() == read_integrator("specs/integrator.toml")


def test_each_key_lands_in_its_field():
    spec = read_integrator(DISTINCT)
    assert spec.fclk_hz == 250e3
    assert spec.cs_nominal_f == 120e-15
    assert spec.cs_sum_f == pytest.approx(240e-15, rel=1e-12)
    assert spec.beam_parasitic_f == 2.5e-12
    assert spec.drive_v == 0.9
    assert spec.attenuation == 4.0 and isinstance(spec.attenuation, float)
    assert spec.f3db_hz == 50.0
    assert spec.vdd_v == (1.6, 1.8)
    # a temperature may be zero or negative; an integer reads as a float
    assert spec.temp_c == (-20.0, 0.0, 60.0)
    assert all(isinstance(t, float) for t in spec.temp_c)
    assert spec.output_cap_f == 3e-12


# ---- files -------------------------------------------------------------------

def test_missing_file_fails_naming_it(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SpecError, match=re.escape(str(path))):
        read_integrator(path)


def test_a_folder_is_no_spec_file(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        read_integrator(tmp_path)


def test_file_that_is_not_toml_fails():
    with pytest.raises(SpecError, match="not readable as TOML") as error:
        read_integrator(CASES / "not_toml.toml")
    assert "not_toml.toml" in str(error.value)


def test_binary_file_fails_naming_it(tmp_path):
    path = tmp_path / "integrator.toml"
    path.write_bytes(b"\xff\xfe\x00\x81[clock]\xc3\x28")
    with pytest.raises(SpecError, match=re.escape(str(path))):
        read_integrator(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "integrator.toml"
    path.write_text("")
    with pytest.raises(SpecError, match=r"table \[clock\] missing"):
        read_integrator(path)


# ---- tables and keys -------------------------------------------------------

@pytest.mark.parametrize("table, key", SCALAR_KEYS + LIST_KEYS)
def test_missing_key_fails_naming_it(tmp_path, table, key):
    path = _variant(tmp_path, _drop_key(key))
    with pytest.raises(SpecError, match=re.escape(f"[{table}] {key} missing")):
        read_integrator(path)


@pytest.mark.parametrize("table", TABLES)
def test_missing_table_fails_naming_it(tmp_path, table):
    path = _variant(tmp_path, _drop_table(table))
    with pytest.raises(SpecError, match=re.escape(f"table [{table}] missing")):
        read_integrator(path)


@pytest.mark.parametrize("table", TABLES)
def test_table_given_as_a_value_fails(tmp_path, table):
    path = _variant(tmp_path, lambda lines: [f"{table} = 3"] + _drop_table(table)(lines))
    with pytest.raises(SpecError, match=re.escape(f"table [{table}] missing")):
        read_integrator(path)


# ---- values ------------------------------------------------------------------

GARBLED = {
    "string": '"100e3"',
    "negative": "-1.0",
    "zero": "0.0",
    "integer zero": "0",
    "nan": "nan",
    "infinite": "inf",
    "boolean": "true",
    "list": "[1.0]",
    "table": "{ value = 1.0 }",
}


@pytest.mark.parametrize("kind", GARBLED)
@pytest.mark.parametrize("table, key", SCALAR_KEYS)
def test_garbled_value_fails_naming_the_key(tmp_path, table, key, kind):
    path = _variant(tmp_path, _set(key, GARBLED[kind]))
    with pytest.raises(SpecError, match=re.escape(f"[{table}] {key}")):
        read_integrator(path)


@pytest.mark.parametrize("table, key", SCALAR_KEYS)
def test_smallest_positive_value_passes(tmp_path, table, key):
    # just past zero is still a valid input of the reader
    path = _variant(tmp_path, _set(key, "5e-324"))
    assert getattr(read_integrator(path), key) == 5e-324


@pytest.mark.parametrize("value", [
    "[]", "1.4", '["1.4"]', "[1.4, -1.0]", "[1.4, 0.0]", "[1.4, nan]", "[1.4, inf]",
    "[1.4, true]", '"1.3, 1.4"',
])
def test_garbled_supply_list_fails(tmp_path, value):
    path = _variant(tmp_path, _set("vdd_v", value))
    with pytest.raises(SpecError, match=re.escape("[supply] vdd_v")):
        read_integrator(path)


@pytest.mark.parametrize("value", [
    "[]", "27.0", '["27"]', "[27.0, nan]", "[27.0, -inf]", "[27.0, false]", "[[27.0]]",
])
def test_garbled_temperature_list_fails(tmp_path, value):
    path = _variant(tmp_path, _set("temp_c", value))
    with pytest.raises(SpecError, match=re.escape("[supply] temp_c")):
        read_integrator(path)


def test_negative_temperature_passes(tmp_path):
    path = _variant(tmp_path, _set("temp_c", "[-55.0, -40]"))
    assert read_integrator(path).temp_c == (-55.0, -40.0)
