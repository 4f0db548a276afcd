"""Integrator benches on a stand-in and on the cell."""

from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from fumarole import benches, measure, ota, simulate, spec, switches
from fumarole.checks import agree

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests/cases/cds_integrator_standin.spice"
CELLS = tuple(ROOT / "build/spice" / f"{cell}.spice"
              for cell in ("cfb_array", "hold_caps", "ota", "cmfb", "cds_integrator"))
LIMIT_FILES = (ROOT / "signoff/integrator.limits.toml", ROOT / "signoff/integrator.toml")

# the benches' conditions and the stand-in's defaults
VDD = 1.4
DRIVE_V = 1.1
BIAS_A = 2.5e-7
SENSE_F = 200e-15
FEEDBACK_F = 9.55e-12
RATIO = 200e-15 / 9.55e-12

FIGURES = {"mc_gain": ("gain_p_err_pct", "gain_n_err_pct", "gain_err_pct"),
           "offset": ("drift_uv", "offset_af")}

# Unequal halves let a packet move the beam nodes' common mode, which the
# halves then share unequally; with the stand-in's ideal OTA that moves a
# half's gain by about 0.01 %.
GAIN_TOLERANCE_PCT = 0.02
OFFSET_TOLERANCE_AF = 0.02


# ---- decks -----------------------------------------------------------------

def replaced(text: str, old: str, new: str) -> str:
    """The text with its one line `old` made `new`."""
    lines = text.split("\n")
    count = lines.count(old)
    if count != 1:
        raise AssertionError(f"the line {old!r} is in the deck {count} times, not once")
    lines[lines.index(old)] = new
    return "\n".join(lines)


def with_parameters(deck: str, parameters: dict[str, str]) -> str:
    """The deck with the parameters on its instance of cds_integrator."""
    words = "".join(f" {name}={value}" for name, value in parameters.items())
    deck, count = re.subn(r"^(\+.*\s)cds_integrator$", rf"\g<1>cds_integrator{words}", deck,
                          flags=re.M)
    if count != 1:
        raise AssertionError(f"{count} instance lines end in cds_integrator, not one")
    return deck


def standin_deck(bench: str, parameters: dict[str, str] | None = None,
                 lines: tuple = (), standin: Path = STANDIN) -> str:
    """A bench on the stand-in: its title, vdd and temperature, the stand-in, then the bench."""
    title, rest = (BENCHES / f"{bench}.sp").read_text(encoding="utf-8").split("\n", 1)
    for old, new in lines:
        rest = replaced(rest, old, new)
    rest = with_parameters(rest, parameters or {})
    return f"{title}\n.param vdd={VDD:g}\n.temp 27\n.include {standin}\n{rest}"


def run_standin(bench: str, folder: Path, parameters: dict[str, str] | None = None) -> dict:
    print(f"{bench} on the stand-in {parameters or {}}")
    output = simulate.run(standin_deck(bench, parameters), folder, bench)
    return simulate.figures(output, FIGURES[bench])


def farads(value: float) -> str:
    return f"{value:.9g}"


# ---- the stand-in ----------------------------------------------------------

def test_gain_of_equal_halves_is_the_specified_ratio(tmp_path):
    found = run_standin("mc_gain", tmp_path)
    print(f"gain error: half p {found['gain_p_err_pct']:+.5f} %, half n {found['gain_n_err_pct']:+.5f} %")
    assert abs(found["gain_p_err_pct"]) < 0.005
    assert abs(found["gain_n_err_pct"]) < 0.005


@pytest.mark.parametrize("sense_p, sense_n, worse", [
    (1.01, 0.995, "p"),
    (0.995, 1.01, "n"),
    (1.005, 0.99, "n"),
    (0.99, 1.005, "p"),
])
def test_gain_keeps_the_worse_half_with_its_sign(tmp_path, sense_p, sense_n, worse):
    sums = {"p": sense_p * SENSE_F, "n": sense_n * SENSE_F}
    found = run_standin("mc_gain", tmp_path, {f"sense_{half}": farads(f) for half, f in sums.items()})

    # compare each half with its sense sum over CFB
    for half, sense in sums.items():
        hand = 100 * (sense / FEEDBACK_F / RATIO - 1)
        value = found[f"gain_{half}_err_pct"]
        print(f"half {half}: gain error {value:+.4f} %, by hand {hand:+.4f} %")
        assert value == pytest.approx(hand, abs=GAIN_TOLERANCE_PCT)

    # check the pick
    print(f"gain_err_pct = {found['gain_err_pct']:+.4f} %, half {worse} expected")
    assert found["gain_err_pct"] == found[f"gain_{worse}_err_pct"]


def test_offset_of_still_halves_is_nil(tmp_path):
    found = run_standin("offset", tmp_path)
    print(f"offset_af = {found['offset_af']:.6f}")
    assert abs(found["offset_af"]) < 0.01


@pytest.mark.parametrize("inject_p, inject_n", [
    (10e-18, 0.0),
    (0.0, 10e-18),
    (20e-18, 10e-18),
    (10e-18, 20e-18),
])
def test_offset_is_the_charge_per_cycle_referred_to_the_drive(tmp_path, inject_p, inject_n):
    found = run_standin("offset", tmp_path, {"inject_p": farads(inject_p), "inject_n": farads(inject_n)})

    # Count vdd on each capacitor a cycle.  The bench refers the halves'
    # difference to an imbalance opposite in the halves, so a charge in one
    # half reads as half of it over the drive; charge into half p pulls vd down.
    charge_p, charge_n = inject_p * VDD, inject_n * VDD
    hand = (charge_n - charge_p) / (2 * DRIVE_V) * 1e18
    print(f"charge a cycle: half p {charge_p * 1e18:.1f} aC, half n {charge_n * 1e18:.1f} aC; "
          f"offset_af = {found['offset_af']:+.4f}, by hand {hand:+.4f}")
    assert found["offset_af"] == pytest.approx(hand, abs=OFFSET_TOLERANCE_AF)


def test_integ_staircase_on_the_stand_in(tmp_path):
    # Print times to 15 digits: the stand-in's ideal switches take steps
    # that 12 digits print alike, and measure refuses a time that repeats.
    deck = standin_deck("integ", lines=(("set numdgt=12", "set numdgt=15"),))
    print("integ on the stand-in")
    simulate.run(deck, tmp_path, "integ")
    found = measure.integ(tmp_path / "integ.txt")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # compare with two packets a period, one a half
    step = 2 * DRIVE_V * SENSE_F / FEEDBACK_F
    assert found["steps"] == 42
    assert found["fs_vpp"] == pytest.approx(42 * step, rel=1e-4)
    assert found["idd_ua"] == pytest.approx(BIAS_A * 1e6, rel=1e-4)
    assert found["vocm_err_mv"] < 1e-3
    assert found["inl_pct"] < 1e-3


@pytest.mark.parametrize("bench, old, new", [
    ("mc_gain", ".param stop={7 * period}", ".param stop={5 * period}"),
    ("offset", ".param stop={closing + period}", ".param stop={closing - period}"),
])
def test_deck_stopped_before_its_last_sample_fails(tmp_path, bench, old, new):
    with pytest.raises(simulate.SimulationError) as error:
        simulate.run(standin_deck(bench, lines=((old, new),)), tmp_path, bench)
    print(f"{bench}: {error.value}")

    # refuse what it printed as well
    printed = (tmp_path / f"{bench}.out").read_text()
    with pytest.raises(simulate.SimulationError, match="not printed"):
        simulate.figures(printed, FIGURES[bench])


def test_integ_stopped_two_steps_into_its_second_run_fails(tmp_path):
    deck = standin_deck("integ", lines=(
        (".param stop={(resets + first + second) * period}", ".param stop={(resets + first + 2) * period}"),
        ("set numdgt=12", "set numdgt=15")))
    simulate.run(deck, tmp_path, "integ")
    with pytest.raises(measure.MeasureError, match="second run has 2 steps") as error:
        measure.integ(tmp_path / "integ.txt")
    print(f"integ: {error.value}")


def standin_with_outputs(folder: Path, outp: str, outn: str) -> Path:
    """A copy of the stand-in whose two output sources are the lines given."""
    text = STANDIN.read_text(encoding="utf-8")
    text = replaced(text, "eoutp outp vcm ota_inp ota_inn {gain / 2}", outp)
    text = replaced(text, "eoutn outn vcm ota_inn ota_inp {gain / 2}", outn)
    path = folder / "standin.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("bench", ["integ", "mc_gain", "offset"])
def test_stand_in_whose_outputs_have_no_value_fails(tmp_path, bench):
    broken = standin_with_outputs(tmp_path, "boutp outp vssa v = sqrt(-1)", "boutn outn vssa v = sqrt(-1)")
    with pytest.raises(simulate.SimulationError) as error:
        simulate.run(standin_deck(bench, standin=broken), tmp_path / "run", bench)
    print(f"{bench}: {error.value}")


@pytest.mark.parametrize("bench", ["mc_gain", "offset"])
def test_stand_in_stuck_at_its_common_mode_fails(tmp_path, bench):
    # an OTA without gain holds both outputs at vcm: no drift, but no cell
    stuck = standin_with_outputs(tmp_path, "eoutp outp vcm ota_inp ota_inn 0",
                                 "eoutn outn vcm ota_inn ota_inp 0")
    try:
        output = simulate.run(standin_deck(bench, standin=stuck), tmp_path / "run", bench)
    except simulate.SimulationError as error:
        print(f"{bench}: {error}")
        return
    found = simulate.figures(output, FIGURES[bench])
    print(f"{bench}: {found}")
    assert bench == "mc_gain" and found["gain_err_pct"] == pytest.approx(-100, abs=0.1)


# ---- the cell at tt --------------------------------------------------------

# name: bench, halving, emulator's cs1 units 10 % larger
RUNS = {
    "integ_1": ("integ", 1, False),
    "integ_2": ("integ", 2, False),
    "mc_gain_1": ("mc_gain", 1, False),
    "mc_gain_2": ("mc_gain", 2, False),
    "offset_1": ("offset", 1, False),
    "offset_2": ("offset", 2, False),
    "offset_unequal": ("offset", 1, True),
}
WORKERS = 7
UNEQUAL_AREA = 1.1

HALVED = (("integ", "t_settle_us"), ("integ", "idd_ua"), ("integ", "fs_vpp"), ("integ", "inl_pct"),
          ("integ", "vocm_err_mv"), ("mc_gain", "gain_err_pct"), ("offset", "offset_af"))


def unequal_emulator(folder: Path) -> Path:
    """A copy of cfb_array whose cs1_p and cs1_n units are larger by UNEQUAL_AREA."""
    scale = math.sqrt(UNEQUAL_AREA)
    counts = {"cs1_p": 0, "cs1_n": 0}

    def larger(m: re.Match) -> str:
        counts[m[2]] += 1
        return f"{m[1]}w={float(m[3]) * scale:.6g} l={float(m[4]) * scale:.6g}"

    text = re.sub(r"^(x(cs1_p|cs1_n)_\S+ .*)w=(\S+) l=(\S+)$", larger,
                  CELLS[0].read_text(encoding="utf-8"), flags=re.M)
    if counts["cs1_p"] == 0 or counts["cs1_p"] != counts["cs1_n"]:
        raise AssertionError(f"{CELLS[0]}: units of cs1_p and cs1_n found: {counts}")
    path = folder / "cfb_array.spice"
    path.write_text(text)
    return path


def run_cell(name: str, base: Path, corner: simulate.Corner) -> dict:
    """One run of the cell, in its own folder, and its figures."""
    bench, halving, unequal = RUNS[name]
    folder = base / name
    folder.mkdir()
    cells = list(CELLS)
    if unequal:
        cells[0] = unequal_emulator(folder)
    deck = benches.bench_deck(BENCHES / f"{bench}.sp", corner, cells)
    deck = replaced(deck, ".param halving=1", f".param halving={halving}")

    # write each line at once, since the runs print from their own threads
    print(f"start {name}\n", end="", flush=True)
    start = time.monotonic()
    output = simulate.run(deck, folder, bench)
    found = measure.integ(folder / "integ.txt") if bench == "integ" else simulate.figures(output, FIGURES[bench])
    print(f"done {name} in {time.monotonic() - start:.0f} s\n", end="", flush=True)
    return found


@pytest.fixture(scope="module")
def tt():
    return simulate.corner("tt")


@pytest.fixture(scope="module")
def cell_runs(tmp_path_factory, tt):
    missing = [str(c.relative_to(ROOT)) for c in CELLS if not c.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} not built: run make views")
    base = tmp_path_factory.mktemp("integrator_cell")

    # run each bench in its own ngspice, the runs in parallel
    print(f"running {len(RUNS)} benches of the cell at tt, {WORKERS} at a time, in {base}")
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_cell, name, base, tt) for name in RUNS}
    print(f"all runs done in {time.monotonic() - start:.0f} s")

    # keep a failed run's error for the tests that read it
    return {name: future.exception() or future.result() for name, future in futures.items()}


def figures_of(runs: dict, name: str) -> dict:
    found = runs[name]
    if isinstance(found, Exception):
        pytest.fail(f"{name}: {found.__class__.__name__}: {found}")
    return found


def margin(figure: str, value: float) -> float:
    """Distance of a value inside the limits of its row: negative outside."""
    rows = [row for path in LIMIT_FILES for row in spec.load_toml(path, "limits file").get("spec", [])
            if row.get("figure") == figure]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows of {figure} in the limits files, not one")
    row = rows[0]
    room = [row["max"] - value] if "max" in row else []
    room += [value - row["min"]] if "min" in row else []
    if not room:
        raise AssertionError(f"the row of {figure} has no limit")
    return min(room)


@pytest.mark.parametrize("bench, figure", HALVED)
def test_halving_the_tolerances_moves_each_figure_under_a_tenth_of_its_margin(cell_runs, bench, figure):
    once = figures_of(cell_runs, f"{bench}_1")[figure]
    twice = figures_of(cell_runs, f"{bench}_2")[figure]
    least = min(margin(f"{bench}.{figure}", once), margin(f"{bench}.{figure}", twice))
    move = abs(twice - once)
    print(f"{bench}.{figure}: {once:.6g} at halving 1, {twice:.6g} at halving 2; moved {move:.3g}, "
          f"allowed {least / 10:.3g} (margin {least:.4g})")
    assert least > 0, f"{bench}.{figure} misses its limit"
    assert move < least / 10


def test_unequal_emulator_units_leave_the_offset_alone_with_still_plates(cell_runs):
    equal = figures_of(cell_runs, "offset_1")["offset_af"]
    unequal = figures_of(cell_runs, "offset_unequal")["offset_af"]
    print(f"offset_af: {equal:+.4f} with equal units, {unequal:+.4f} with cs1_p and cs1_n "
          f"{(UNEQUAL_AREA - 1) * 100:.0f} % larger; moved {unequal - equal:+.4f}")
    assert abs(unequal - equal) < 1.0


def test_input_common_mode_stays_inside_the_predicted_window(cell_runs, tt):
    found = figures_of(cell_runs, "integ_1")
    low, high = ota.sized("integrator").prediction(tt).op.window
    least = min(found["vin_cm_min_v"] - low, high - found["vin_cm_max_v"])
    print(f"OTA input common mode {found['vin_cm_min_v']:.4f} to {found['vin_cm_max_v']:.4f} V, "
          f"predicted window {low:.4f} to {high:.4f} V; margin {least * 1e3:.1f} mV")
    assert least > 0


def test_predicted_settling_agrees_with_integ(cell_runs, tt, integrator_switches):
    predict = getattr(switches, "predicted_settling", None)
    if predict is None:
        pytest.fail("fumarole.switches has no predicted_settling: the engine's settling can't be "
                    "compared with integ's t_settle_us")
    tolerance = agree.read_spec(ROOT / "specs/agreement.toml").tolerance_pct

    # compare the switches that the netlist holds
    sizing = integrator_switches
    assert sizing.description == switches.from_json(ROOT / "designs/cds_switches.json"), \
        "the engine sizes other switches than designs/cds_switches.json: run make update-sizing"
    predicted = predict(sizing, tt) * 1e6
    simulated = figures_of(cell_runs, "integ_1")["t_settle_us"]
    row, = agree.compare({("integrator", "tt"): {"t_settle_us": predicted}},
                         {("integrator", "tt"): {"t_settle_us": simulated}}, tolerance, ("t_settle_us",))
    assert not row.fault, row.fault
    print(f"t_settle_us at tt: predicted {predicted:.4f}, integ {simulated:.4f}; "
          f"{row.error_pct:+.1f} % against {tolerance:g} %")
    assert row.agrees
