"""Agreement check."""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from fumarole import simulate
from fumarole.checks import agree

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs/agreement.toml"

# Figures of a plausible OTA, in SI units
TRUE = {
    "input_pair_gm": 150e-6,
    "unity_gain_frequency": 40e6,
    "settling_time_0p1pct": 0.2e-6,
    "input_noise_10k": 20e-9,
}


class FakeSizing:
    """Predicts TRUE times a factor; simulates TRUE, or fails at some corners."""

    def __init__(self, design, factors=None, broken=(), dropped=()):
        self.design = design
        self.factors = factors or {}      # (corner, quantity) -> factor
        self.broken = set(broken)         # corners whose simulation raises
        self.dropped = set(dropped)       # (corner, quantity) not printed

    def predict(self, corner):
        return {q: v * self.factors.get((corner.name, q), 1.0) for q, v in TRUE.items()}

    def simulate(self, corner, folder):
        assert Path(folder).is_dir()
        if corner.name in self.broken:
            raise simulate.SimulationError(f"{folder}/run.sp: ngspice exited 1: Error: no such vector")
        return {q: v for q, v in TRUE.items() if (corner.name, q) not in self.dropped}


class FakeSize:
    """A stand-in for fumarole.ota.size with settings for each design."""

    def __init__(self, **settings):
        self.settings = settings

    def __call__(self, design):
        return FakeSizing(design, **self.settings.get(design, {}))


def rows_of(predicted, simulated, quantity="input_pair_gm", tolerance=25.0):
    return agree.compare({("integrator", "tt"): {quantity: predicted}},
                         {("integrator", "tt"): {quantity: simulated}}, tolerance, (quantity,))


def one(predicted, simulated, **options) -> agree.Row:
    rows = rows_of(predicted, simulated, **options)
    assert len(rows) == 1
    print(f"{predicted:g} against {simulated:g}: {rows[0].error_pct} %, agrees {rows[0].agrees}")
    return rows[0]


def pending(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "pending"
    path.write_text("# Pending list\n\n" + text)
    return path


# ---- comparing ------------------------------------------------------------------

@pytest.mark.parametrize("predicted, agrees", [
    (124.9e-6, True), (125.1e-6, False), (125e-6, True),
    (75.1e-6, True), (74.9e-6, False), (75e-6, True),
])
def test_tolerance_edges(predicted, agrees):
    row = one(predicted, 100e-6)
    assert row.agrees is agrees
    assert not row.fault


def test_limit_itself_agrees_through_float_rounding():
    # 1.25 against 1 computes to 25.000000000000014 %
    assert one(1.25e-6, 1e-6).agrees
    assert one(7.5e-9, 10e-9, quantity="input_noise_10k").agrees
    assert not one(1.2501e-6, 1e-6).agrees


def test_both_signs_of_error():
    above, below = one(130e-6, 100e-6), one(100e-6, 130e-6)
    assert above.error_pct == pytest.approx(30.0)
    assert below.error_pct == pytest.approx(-23.077, abs=1e-3)
    assert (above.agrees, below.agrees) == (False, True)
    assert one(70e-6, 100e-6).error_pct == pytest.approx(-30.0)
    assert not one(70e-6, 100e-6).agrees
    assert one(100e-6, 70e-6).error_pct == pytest.approx(42.857, abs=1e-3)
    assert not one(100e-6, 70e-6).agrees


@pytest.mark.parametrize("simulated, phrase", [
    (None, "missing"), (math.nan, "not finite"), (math.inf, "not finite"),
    (0.0, "not positive"), (-1e-6, "not positive"), ("1e-6", "not a number"),
])
def test_bad_simulated_value_is_a_fault(simulated, phrase):
    rows = agree.compare({("ota2", "tt"): {"input_pair_gm": 1e-4}},
                         {("ota2", "tt"): {} if simulated is None else {"input_pair_gm": simulated}},
                         25.0, ("input_pair_gm",))
    assert phrase in rows[0].fault and "simulated" in rows[0].fault
    assert agree.verdict(rows[0]) == agree.FAIL


def test_bad_predicted_value_is_a_fault():
    rows = agree.compare({("ota2", "tt"): {"input_pair_gm": -1e-4}},
                         {("ota2", "tt"): {"input_pair_gm": 1e-4}}, 25.0, ("input_pair_gm",))
    assert "predicted input_pair_gm -0.0001 is not positive" in rows[0].fault


def test_faults_cannot_be_listed_away(tmp_path):
    reason = "simulation failed: run.sp: ngspice exited 1"
    rows = agree.compare({("ota2", "tt"): dict(TRUE), ("ota2", "ff_hot"): dict(TRUE)},
                         {("ota2", "tt"): reason, ("ota2", "ff_hot"): {"input_pair_gm": math.nan}},
                         25.0, ("input_pair_gm",))
    listed = agree.listed_rows(pending(tmp_path, "fumarole:agree:ota2/tt/input_pair_gm  known\n"
                                                 "fumarole:agree:ota2/ff_hot/input_pair_gm  known\n"))
    failures = agree.judge(rows, listed)
    print("\n".join(failures))
    assert len(failures) == 2
    assert reason in failures[0] and "can't list a fault away" in failures[0]
    assert "not finite" in failures[1] and "can't list a fault away" in failures[1]


# ---- judging against the pending list -----------------------------------------------

def judged(tmp_path, text, predicted=130e-6):
    rows = rows_of(predicted, 100e-6)
    listed = agree.listed_rows(pending(tmp_path, text))
    failures = agree.judge(rows, listed)
    print("\n".join(failures) or "no failure")
    return rows, listed, failures


def test_unlisted_miss_fails(tmp_path):
    rows, listed, failures = judged(tmp_path, "fumarole:cell:ota  not built\n")
    assert listed == {}
    assert failures == ["integrator/tt/input_pair_gm: misses by +30.0 % and is not listed"]
    assert "| MISS " in agree.table(rows, listed)


def test_listed_miss_passes(tmp_path):
    rows, listed, failures = judged(tmp_path, "fumarole:agree:integrator/tt/input_pair_gm  the "
                                              "square law overstates gm in weak inversion\n")
    assert failures == []
    assert "| MISS listed |" in agree.table(rows, listed)
    assert "1 MISS listed, 0 MISS" in agree.summary(rows, listed, 25.0)


def test_listed_row_that_agrees_fails(tmp_path):
    _, _, failures = judged(tmp_path, "fumarole:agree:integrator/tt/input_pair_gm  off\n",
                            predicted=110e-6)
    assert len(failures) == 1
    assert failures[0].endswith("agrees now (+10.0 %): remove the row")
    assert "pending:3:" in failures[0]


@pytest.mark.parametrize("text, phrase", [
    ("fumarole:agree:integrator/tt  off\n", "garbled"),
    ("fumarole:agree:integrator/tt/input_pair_gm/x  off\n", "garbled"),
    ("fumarole:agree:integrator:tt:input_pair_gm  off\n", "garbled"),
    ("fumarole:agree  off\n", "garbled"),
    ("fumarole:agree:integrator/tt/input_pair_gm\n", "garbled"),
    ("fumarole:agree:integrator/tt/input_pair_gm  a\nfumarole:agree:integrator/tt/input_pair_gm  b\n",
     "repeated at line 4"),
    ("fumarole:agree:ota3/tt/input_pair_gm  off\n", "unknown design 'ota3'"),
    ("fumarole:agree:integrator/tt_hot/input_pair_gm  off\n", "unknown corner 'tt_hot'"),
    ("fumarole:agree:integrator/tt/gm  off\n", "unknown quantity 'gm'"),
    ("fumarole:agree:integrator/*/input_pair_gm  off\n", "unknown corner '*'"),
])
def test_garbled_or_unknown_row_fails(tmp_path, text, phrase):
    _, _, failures = judged(tmp_path, text, predicted=110e-6)
    assert any(phrase in f for f in failures)


def test_missing_pending_list_is_an_input_error(tmp_path):
    with pytest.raises(agree.InputError, match="cannot read the pending list"):
        agree.listed_rows(tmp_path / "nothing")


# ---- the spec ---------------------------------------------------------------------

def test_locked_spec_reads():
    spec = agree.read_spec(SPEC)
    assert spec.tolerance_pct == 25.0
    assert spec.quantities == agree.QUANTITIES
    assert spec.designs == ("integrator", "ota2")
    assert [c.name for c in spec.corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold",
                                              "sf_cold", "fs_hot"]


def spec_copy(tmp_path, old="", new="") -> Path:
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "agreement.toml"
    path.write_text(text.replace(old, new) if old else text)
    return path


@pytest.mark.parametrize("old, new, phrase", [
    ("tolerance_pct = 25.0", "", "missing key tolerance_pct"),
    ("quantities = [", "quantity = [", "missing key quantities"),
    ('designs = ["integrator", "ota2"]', "", "missing key designs"),
    ("corners = [", "# corners = [", "missing key corners"),
    ("tolerance_pct = 25.0", "tolerance_pct = 0", "positive number"),
    ("tolerance_pct = 25.0", "tolerance_pct = -25.0", "positive number"),
    ("tolerance_pct = 25.0", 'tolerance_pct = "25"', "positive number"),
    ("tolerance_pct = 25.0", "tolerance_pct = nan", "positive number"),
    ("tolerance_pct = 25.0", "tolerance_pct = true", "positive number"),
    ('"input_noise_10k"', '"input_noise_1k"', "unknown quantity 'input_noise_1k'"),
    ('"ota2"', '"ota3"', "unknown design 'ota3'"),
    ('"fs_hot"', '"fs_cold"', "unknown corner 'fs_cold'"),
    ('"fs_hot"', '"tt"', "corners names 'tt' twice"),
    ('designs = ["integrator", "ota2"]', "designs = []", "non-empty list"),
    ("tolerance_pct = 25.0", "tolerance_pct = 25.0\ntolerance = 20", "unknown key tolerance"),
    ("tolerance_pct = 25.0", "tolerance_pct = ", "not readable as TOML"),
])
def test_bad_spec_fails(tmp_path, old, new, phrase):
    with pytest.raises(agree.InputError, match=phrase):
        agree.read_spec(spec_copy(tmp_path, old, new))


def test_missing_spec_fails(tmp_path):
    with pytest.raises(agree.InputError, match="spec not found"):
        agree.read_spec(tmp_path / "agreement.toml")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(agree.InputError, match="limits file not found"):
        agree.read_spec(SPEC, tmp_path / "integrator.limits.toml")


# ---- the table --------------------------------------------------------------------

def test_table_shows_readable_units():
    rows = agree.compare({("ota2", "tt"): dict(TRUE)}, {("ota2", "tt"): dict(TRUE)}, 25.0)
    text = agree.table(rows)
    print(text)
    for shown in ("150 uS", "40 MHz", "0.2 us", "20 nV/sqrt(Hz)", "+0.0"):
        assert shown in text
    lines = text.splitlines()
    assert lines[0].startswith("| design ") and len({len(line) for line in lines}) == 1


# ---- the command --------------------------------------------------------------------

def run_main(tmp_path, capsys, size, rows="", jobs="1"):
    code = agree.main(["--pending", str(pending(tmp_path, rows)), "--spec", str(SPEC),
                       "--out", str(tmp_path / "agree"), "--jobs", jobs], size=size)
    out = capsys.readouterr()
    print(out.out[-2000:])
    return code, out.out + out.err


def test_main_passes_when_all_agree(tmp_path, capsys):
    code, out = run_main(tmp_path, capsys, FakeSize())
    assert code == 0, out
    assert "agree: 56 rows within 25 %: 56 ok, 0 MISS listed, 0 MISS, 0 FAIL" in out
    assert "(14/14)" in out
    assert (tmp_path / "agree/ota2/fs_hot").is_dir()
    assert "| ota2 " in (tmp_path / "agree/table.md").read_text()


def test_main_fails_an_unlisted_miss_and_passes_it_listed(tmp_path, capsys):
    size = FakeSize(ota2={"factors": {("ss_cold", "unity_gain_frequency"): 0.7}})
    code, out = run_main(tmp_path, capsys, size)
    assert code == 1, out
    assert "agree: FAIL: ota2/ss_cold/unity_gain_frequency: misses by -30.0 % and is not listed" in out

    code, out = run_main(tmp_path, capsys, size,
                         "fumarole:agree:ota2/ss_cold/unity_gain_frequency  slow corner\n")
    assert code == 0, out
    assert "55 ok, 1 MISS listed" in out


def test_main_fails_a_simulation_that_raises(tmp_path, capsys):
    size = FakeSize(integrator={"broken": ["ff_hot"]}, ota2={"dropped": [("tt", "input_noise_10k")]})
    code, out = run_main(tmp_path, capsys, size,
                         "fumarole:agree:integrator/ff_hot/input_pair_gm  listed anyway\n")
    assert code == 1, out
    assert "simulation failed: " in out and "no such vector" in out
    assert "ota2/tt/input_noise_10k: simulated input_noise_10k missing" in out
    assert "51 ok, 0 MISS listed, 0 MISS, 5 FAIL" in out
    assert "can't list a fault away" in out


def test_main_fails_a_sizing_that_raises(tmp_path, capsys):
    def size(design):
        if design == "ota2":
            raise ValueError("no feasible input pair")
        return FakeSizing(design)

    code, out = run_main(tmp_path, capsys, size)
    assert code == 1, out
    assert "sizing ota2 failed: ValueError: no feasible input pair" in out
    assert "28 ok, 0 MISS listed, 0 MISS, 28 FAIL" in out
    assert "agree: 7 failures" in out


def test_main_spreads_runs_over_a_pool(tmp_path, capsys):
    size = FakeSize(integrator={"broken": ["tt"], "factors": {("ss_hot", "input_pair_gm"): 1.3}})
    code, out = run_main(tmp_path, capsys, size, jobs="3")
    assert code == 1, out
    assert "51 ok, 0 MISS listed, 1 MISS, 4 FAIL" in out


def test_main_exits_2_on_a_bad_spec(tmp_path, capsys):
    code = agree.main(["--pending", str(pending(tmp_path, "")), "--spec", str(tmp_path / "none.toml"),
                       "--out", str(tmp_path / "agree"), "--jobs", "1"], size=FakeSize())
    assert code == 2
    assert "spec not found" in capsys.readouterr().err


def test_main_compares_further_specifications_under_their_stems(tmp_path, capsys):
    size = FakeSize(low_noise={"factors": {("tt", "settling_time_0p1pct"): 1.3}})
    code = agree.main(["--pending", str(pending(tmp_path, "")), "--spec", str(SPEC),
                       "--out", str(tmp_path / "agree"), "--jobs", "1",
                       "--also", str(ROOT / "tests/cases/ota_family/low_noise.toml")], size=size)
    out = capsys.readouterr().out
    print(out[-1500:])
    assert code == 1
    assert "agree: 84 rows within 25 %: 83 ok, 0 MISS listed, 1 MISS, 0 FAIL" in out
    assert "agree: FAIL: low_noise/tt/settling_time_0p1pct: misses by +30.0 % and is not listed" in out


@pytest.mark.parametrize("also, phrase", [
    ("specs/ota2.toml", "a locked one: ota2"),
    ("tests/cases/ota_family/low_noise.txt", "unknown design"),
])
def test_main_refuses_a_bad_further_specification(tmp_path, capsys, also, phrase):
    code = agree.main(["--pending", str(pending(tmp_path, "")), "--spec", str(SPEC),
                       "--out", str(tmp_path / "agree"), "--jobs", "1", "--also", also],
                      size=FakeSize())
    assert code == 2
    assert phrase in capsys.readouterr().err
