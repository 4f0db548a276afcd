"""Hand checks of the OTA bench and the engine's figures."""

from __future__ import annotations

import dataclasses
import math
import statistics
from pathlib import Path

import pytest

from fumarole import benches, devices, kit, models, ota, ota_cell, simulate

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {"dc_gain_db": ("min", 60.0), "vn_10k_nv": ("max", 80.0),
          "cm_pm_deg": ("min", 45.0), "cm_recover_mv": ("max", 10.0)}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.spice"
    path.write_text(ota_cell.spice(ota_cell.from_json(ROOT / "designs/ota.json")))
    return path


@pytest.fixture(scope="module")
def cmfb_netlist(tmp_path_factory):
    return benches.cmfb_netlist(tmp_path_factory.mktemp("cmfb"))


@pytest.fixture(scope="module")
def typical():
    return simulate.corner("tt")


@pytest.fixture(scope="module")
def bench_tt(netlist, cmfb_netlist, typical, tmp_path_factory):
    print("running benches/ota.sp at tt")
    return benches.run_ota_bench(netlist, typical, tmp_path_factory.mktemp("bench"), cmfb=cmfb_netlist)


def _operating_point(netlist: Path, corner, folder: Path) -> dict[str, float]:
    """gm and gds of the gain path's devices from the bench's operating point."""
    d = ota_cell.from_json(ROOT / "designs/ota.json")
    deck = benches.bench_deck(benches.OTA_BENCH, corner, [netlist, benches.cmfb_netlist(folder)])
    probes = []
    for name in ("pair_p", "load_p", "stage2_p", "source_p"):
        model = devices.DEVICES[d.transistor(name).kind]
        for quantity in ("gm", "gds"):
            probes.append(f"let {name}_{quantity} = @m.xdut.x{name}.m{model}[{quantity}]\n"
                          f'echo "{name}_{quantity} = $&{name}_{quantity}"')
    deck = deck.replace("\nop\n", "\nop\n" + "\n".join(probes) + "\n", 1)
    output = simulate.run(deck, folder, "op")
    names = [f"{n}_{q}" for n in ("pair_p", "load_p", "stage2_p", "source_p") for q in ("gm", "gds")]
    return simulate.figures(output, names)


def test_dc_gain_from_the_operating_point(netlist, typical, bench_tt, tmp_path):
    op = _operating_point(netlist, typical, tmp_path)
    gain = (op["pair_p_gm"] / (op["pair_p_gds"] + op["load_p_gds"])
            * op["stage2_p_gm"] / (op["stage2_p_gds"] + op["source_p_gds"]))
    estimate = 20 * math.log10(gain)
    print(f"dc gain: {estimate:.2f} dB from gm and gds, {bench_tt['dc_gain_db']:.2f} dB in the bench")
    # a factor of 2 is 6 dB
    assert estimate == pytest.approx(bench_tt["dc_gain_db"], abs=1.0)


def test_ugf_from_gm_over_cc(netlist, typical, bench_tt, tmp_path):
    op = _operating_point(netlist, typical, tmp_path)
    cc = kit.mim_model("nom").capacitance(*[ota_cell.from_json(ROOT / "designs/ota.json")
                                             .capacitor("miller_p").side] * 2)
    estimate = op["pair_p_gm"] / (2 * math.pi * cc) / 1e6
    print(f"UGF: {estimate:.3f} MHz from gm1 / Cc, {bench_tt['ugf_mhz']:.3f} MHz in the bench")
    # the second pole takes some off; a factor of 2 would be 50 %
    assert bench_tt["ugf_mhz"] == pytest.approx(estimate, rel=0.2)
    assert bench_tt["ugf_mhz"] < estimate


def test_halving_the_tolerances_moves_each_figure_little(netlist, cmfb_netlist, typical, bench_tt, tmp_path):
    tight = benches.run_ota_bench(netlist, typical, tmp_path,
                                  options="reltol=5e-6 abstol=5e-16 vntol=5e-10", cmfb=cmfb_netlist)
    for name, (bound, limit) in LIMITS.items():
        margin = abs(bench_tt[name] - limit)
        moved = abs(tight[name] - bench_tt[name])
        print(f"{name}: {bench_tt[name]:.4f} -> {tight[name]:.4f}, margin {margin:.3f}")
        assert moved < 0.1 * margin
    for name in ("ugf_mhz", "pm_deg"):
        assert tight[name] == pytest.approx(bench_tt[name], rel=1e-3)


def test_common_mode_loop_gain_against_the_bench(bench_tt, typical):
    d = ota_cell.from_json(ROOT / "designs/ota.json")
    pr = ota.predictions(d, [typical])[0]
    engine_db = 20 * math.log10(abs(pr.cm.dc_gain))
    print(f"common-mode loop: {engine_db:.2f} dB and {pr.cm.ugf_hz / 1e3:.0f} kHz from the engine, "
          f"{bench_tt['cm_gain_db']:.2f} dB and {bench_tt['cm_ugf_khz']:.0f} kHz in the bench; "
          f"margin {pr.cm.pm_deg:.1f} and {bench_tt['cm_pm_deg']:.1f} degrees")

    # negative feedback in both; a factor of 2 is 6 dB in gain and 50 % in UGF
    assert pr.cm.dc_gain > 0 and bench_tt["cm_sign"] == 1
    assert engine_db == pytest.approx(bench_tt["cm_gain_db"], abs=2.0)
    assert pr.cm.ugf_hz / 1e3 == pytest.approx(bench_tt["cm_ugf_khz"], rel=0.25)
    assert pr.cm.pm_deg == pytest.approx(bench_tt["cm_pm_deg"], abs=6.0)


def test_replica_offset_against_the_bench(netlist, cmfb_netlist, typical, tmp_path):
    # The bench's ideal loop holds vcmfb at vcmfb_ref plus the output common
    # mode less vcm, so the outputs settle at vcm plus the replica's offset.
    deck = benches.bench_deck(benches.OTA_BENCH, typical, [netlist, cmfb_netlist])
    probe = ('let offset = (v(outp) + v(outn)) / 2 - 0.65\n'
             'echo "offset = $&offset"\n'
             'quit\n')
    deck = deck.replace("\nop\n", "\nop\n" + probe, 1)
    measured = simulate.figures(simulate.run(deck, tmp_path, "op"), ["offset"])["offset"]
    d = ota_cell.from_json(ROOT / "designs/ota.json")
    predicted = ota.predictions(d, [typical])[0].cm.offset_v
    print(f"replica offset: {predicted * 1e3:.2f} mV from the engine, {measured * 1e3:.2f} mV in the bench")

    # the same sign, and within a third: a factor of 2 would be 100 %
    assert predicted * measured > 0
    assert predicted == pytest.approx(measured, rel=0.33)


def test_reversed_sign_fails_both_common_mode_rows(tmp_path, typical, cmfb_netlist):
    # the fault's patch, applied to a copy of the description
    d = ota_cell.from_json(ROOT / "designs/ota.json")
    loads = {"load_p", "load_n"}
    reversed_sign = dataclasses.replace(d, transistors=tuple(
        dataclasses.replace(t, gate="vcmfb") if t.name in loads else t for t in d.transistors))
    path = tmp_path / "ota.spice"
    path.write_text(ota_cell.spice(reversed_sign))
    found = benches.run_ota_bench(path, typical, tmp_path / "bench", cmfb=cmfb_netlist)
    print(f"reversed sign: sign {found['cm_sign']:g}, margin {found['cm_pm_deg']:.1f} degrees, "
          f"{found['cm_recover_mv']:.1f} mV from vcm after ten periods")
    # the outputs latch, so the loop has no gain left, or feeds back positively
    assert found["cm_sign"] <= 0
    assert found["cm_pm_deg"] < 0
    assert found["cm_recover_mv"] > 100


def test_settling_measure_on_a_single_pole_stand_in(tmp_path):
    # an RC of 1 us behind an ideal step: ln(1000) tau
    deck = "\n".join([
        "* single pole stand-in",
        "vin in 0 pwl(0 0 1u 0 1.001u 1)",
        "r1 in out 1meg",
        "c1 out 0 1p",
        ".control",
        "tran 2n 12u",
        "wrdata step.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"
    simulate.run(deck, tmp_path, "pole")
    times, values = benches.read_wrdata(tmp_path / "step.txt")
    t = benches.settling_time(times, values, 1.0005e-6, 1e-3)
    print(f"settling of the stand-in: {t * 1e6:.4f} us against {math.log(1000):.4f} us")
    assert t == pytest.approx(math.log(1000) * 1e-6, rel=0.02)


def test_resistor_estimate_against_ngspice(tmp_path):
    # the engine's res_xhigh_po_0p35 against the kit's model at three corners;
    # the cold and hot corners also show that the simulated resistor keeps no
    # temperature coefficient
    lines = ["* resistor", "vr a 0 dc 0.1", "xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=5",
             ".control", "op", "let r = 0.1 / -i(vr)", 'echo "r = $&r"', ".endc", ".end"]
    for name, res in (("tt", "nom"), ("ss_cold", "high"), ("ff_hot", "low")):
        c = simulate.corner(name)
        deck = lines[0] + "\n" + simulate.header(c) + "\n".join(lines[1:]) + "\n"
        measured = simulate.figures(simulate.run(deck, tmp_path / name, "r"), ["r"])["r"]
        estimate = ota_cell.resistor_value(5.0, res)
        print(f"{name}: {estimate / 1e3:.2f} kohm estimated, {measured / 1e3:.2f} kohm in ngspice")
        assert estimate == pytest.approx(measured, rel=0.02)


def test_input_pair_threshold_mismatch_against_the_kit(typical, tmp_path):
    # 40 instances of each side of the pair, written as the netlister writes
    # them, in one run at tt_mm
    d = ota_cell.from_json(ROOT / "designs/ota.json")
    sides = (d.transistor("pair_p"), d.transistor("pair_n"))
    assert (sides[0].w, sides[0].l, sides[0].fingers) == (sides[1].w, sides[1].l, sides[1].fingers)
    device = devices.DEVICES[sides[0].kind]
    samples = 40
    lines = ["* threshold of each side of the input pair",
             f".lib {kit.model_library()} tt_mm", ".option seed=1", f".temp {typical.temp:g}",
             f"vsource s 0 dc {typical.vdd:g}", f"vgate g 0 dc {typical.vdd - 0.5:g}",
             f"vdrain d 0 dc {typical.vdd - 0.7:g}"]
    for t in sides:
        for i in range(samples):
            copy = dataclasses.replace(t, name=f"{t.name}_{i}", drain="d", gate="g", source="s", body="s")
            lines.append(ota_cell.transistor_line(copy))
    lines += [".control", "op"]
    names = [f"{t.name}_{i}" for t in sides for i in range(samples)]
    for name in names:
        lines.append(f"let {name} = @m.x{name}.m{device}[vth]")
        lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    print(f"running {samples} instances of each side, w={sides[0].w:g} l={sides[0].l:g} "
          f"m={sides[0].fingers}, at tt_mm")
    found = simulate.figures(simulate.run("\n".join(lines) + "\n", tmp_path, "pair"), names)

    # the kit's sigma of the difference against the samples'
    mismatch = models.mos_mismatch(device)
    t = sides[0]
    predicted = math.sqrt(2) * mismatch.vth0_v_um / math.sqrt(t.w * t.l * t.fingers)
    differences = [found[f"pair_p_{i}"] - found[f"pair_n_{i}"] for i in range(samples)]
    measured = statistics.stdev(differences)
    print(f"pair threshold difference: sigma {predicted * 1e3:.3f} mV from sw_mm_vth0 "
          f"{mismatch.vth0_v_um:g} V um, {measured * 1e3:.3f} mV over {samples} samples, "
          f"mean {statistics.mean(differences) * 1e3:.3f} mV")
    # A sample sigma of 40 has a relative standard error of 1 / sqrt(78),
    # 11 %; three of them, 34 %, still catch a missing multiplier's sqrt(96).
    assert measured == pytest.approx(predicted, rel=0.34)
    assert f"{mismatch.multiplier}={t.fingers}" in ota_cell.transistor_line(t).split()
