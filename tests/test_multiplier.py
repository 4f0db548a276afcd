"""The kit's multiplier beside m."""

from __future__ import annotations

import math
import re
import statistics
from pathlib import Path

import pytest

from fumarole import benches, cmfb_cell, devices, kit, models, ota_cell, simulate

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ("ota", "ota2", "cmfb")
PFET = devices.DEVICES["pfet"]
# Take 100 instances a group: the ratio of two sample sigmas then has a
# relative standard error of about 1 / sqrt(99), 10 %.
SAMPLES = 100
FINGERS = 96


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Each design's netlist and its transistor count."""
    found = {}
    for design in ("ota", "ota2"):
        print(f"netlisting designs/{design}.json")
        d = ota_cell.from_json(ROOT / f"designs/{design}.json")
        found[design] = (ota_cell.spice(d), len(d.transistors))
    print("netlisting designs/cmfb.json")
    text = benches.cmfb_netlist(tmp_path_factory.mktemp("cmfb")).read_text()
    found["cmfb"] = (text, len(cmfb_cell.from_json(ROOT / "designs/cmfb.json").transistors))
    return found


def _multiplied_lines(text: str) -> list[list[str]]:
    """The words of each instance line that carries m."""
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    return [words for words in lines if any(word.startswith("m=") for word in words)]


def _parameter(words: list[str], name: str) -> str | None:
    found = [word.split("=", 1)[1] for word in words if word.startswith(f"{name}=")]
    assert len(found) <= 1, f"{words[0]}: {name} written {len(found)} times"
    return found[0] if found else None


# ---- the netlists ----------------------------------------------------------

@pytest.mark.parametrize("design", DESIGNS)
def test_every_transistor_carries_the_multiplier_equal_to_m(netlists, design):
    text, transistors = netlists[design]
    lines = _multiplied_lines(text)
    kinds = set(devices.DEVICES.values())
    assert len(lines) == transistors, f"{design}: {len(lines)} lines carry m, {transistors} transistors"
    for words in lines:
        device = [word for word in words if "=" not in word][-1]
        assert device in kinds, f"{words[0]}: {device} carries m"
        name = models.multiplier(device)
        count = _parameter(words, "m")
        assert _parameter(words, name) == count, f"{words[0]}: {name} is not m={count}"
    largest = max(int(_parameter(words, "m")) for words in lines)
    print(f"{design}: {len(lines)} transistors carry mult equal to m, up to {largest}")


@pytest.mark.parametrize("device", sorted(devices.DEVICES.values()) + [kit.MIM])
def test_the_multiplier_is_declared_by_the_loaded_model(device):
    # the combined set's subckt line declares it with its default of 1
    name = models.multiplier(device)
    folder = kit.pdk_root() / "libs.tech/combined/continuous"
    text = "".join(path.read_text() for path in sorted(folder.glob("models_*.spice")))
    subckt = re.search(rf"^\.subckt\s+{device}\s.*$", text, re.M)
    assert subckt, f"{device}: no .subckt in {folder}"
    print(f"{device}: {subckt.group(0).split()[-1]}, netlisted as {name}")
    assert f"{name}=1" in subckt.group(0).split()

    # find it under the square root of a mismatch term, comments left out
    end = text.index(f".ends {device}", subckt.end())
    block = [line for line in text[subckt.end():end].splitlines() if not line.startswith("*")]
    terms = [line for line in block if re.search(rf"AGAUSS\(.*/sqrt\([^)]*\*{name}\)", line)]
    assert terms, f"{device}: no mismatch term divides by {name}"


# ---- the line writer -------------------------------------------------------

def test_a_mim_line_with_m_gets_the_mim_multiplier():
    line = f"xcs top bottom {kit.MIM} w=10 l=10 m=4"
    written = ota_cell.with_multiplier(line)
    print(written)
    assert written == f"{line} {models.multiplier(kit.MIM)}=4"


def test_a_constructed_description_gets_the_multiplier_on_each_device():
    # one transistor of three fingers, one of a single finger, one MiM
    d = ota_cell.from_json(ROOT / "designs/ota.json")
    three = ota_cell.Transistor("three", "pfet", "a", "b", "c", "vdda", 3, 1.0)
    one = ota_cell.Transistor("one", "nfet", "a", "b", "c", "vssa", 1, 0.5)
    small = ota_cell.Description(d.cell, d.design, d.ibias_a, (three, one), d.capacitors[:1], (),
                            d.vcm, d.vicm, d.cload_f)
    text = ota_cell.spice(small)
    print(text)
    assert f"xthree a b c vdda {PFET} w=2 l=1 m=3 {models.multiplier(PFET)}=3" in text.splitlines()
    nfet = devices.DEVICES["nfet"]
    assert f"xone a b c vssa {nfet} w=2 l=0.5 m=1 {models.multiplier(nfet)}=1" in text.splitlines()
    capacitor = d.capacitors[0]
    assert (f"x{capacitor.name} {capacitor.top} {capacitor.bottom} {kit.MIM} "
            f"w={capacitor.side:g} l={capacitor.side:g}") in text.splitlines()


def test_a_line_without_m_is_left_as_it_is():
    line = f"xr a b vssa {ota_cell.RESISTOR} l=5"
    assert ota_cell.with_multiplier(line) == line


@pytest.mark.parametrize("count", ["1", "2"])
def test_the_least_counts_are_written(count):
    line = f"xone a b c vdda {PFET} w=2 l=1 m={count}"
    assert ota_cell.with_multiplier(line).endswith(f" {models.multiplier(PFET)}={count}")


@pytest.mark.parametrize("words", ["m=0", "m=-1", "m=2.5", "m=x", "m=", "m=2 m=3", "m=2 {multiplier}=2"])
def test_a_garbled_multiplicity_fails(words):
    words = words.format(multiplier=models.multiplier(PFET))
    with pytest.raises(ota_cell.SizingError):
        ota_cell.with_multiplier(f"xone a b c vdda {PFET} w=2 l=1 {words}")


def test_an_unknown_device_fails():
    with pytest.raises(models.ModelError):
        ota_cell.with_multiplier("xone a b c vdda nokit__pfet w=2 l=1 m=2")


# ---- a mismatch sample -----------------------------------------------------

def test_the_multiplier_narrows_the_threshold_spread(tmp_path):
    # the same device with the multiplier and without it, each biased alike
    name = models.multiplier(PFET)
    lines = ["* threshold spread with and without the multiplier",
             f".lib {kit.model_library()} tt_mm", ".option seed=1", ".temp 27",
             "vsource s 0 dc 1.4", "vgate g 0 dc 0.9", "vdrain d 0 dc 0.7"]
    groups = {"with": f" {name}={FINGERS}", "without": ""}
    for group, multiplier in groups.items():
        for i in range(SAMPLES):
            lines.append(f"x{group}{i} d g s s {PFET} w=2 l=2 m={FINGERS}{multiplier}")
    lines += [".control", "op"]
    for group in groups:
        for i in range(SAMPLES):
            lines.append(f"let {group}{i} = @m.x{group}{i}.m{PFET}[vth]")
            lines.append(f'echo "{group}{i} = $&{group}{i}"')
    lines += [".endc", ".end"]
    print(f"running {SAMPLES} instances with {name}={FINGERS} and {SAMPLES} without at tt_mm")
    output = simulate.run("\n".join(lines) + "\n", tmp_path, "spread")
    names = [f"{group}{i}" for group in groups for i in range(SAMPLES)]
    found = simulate.figures(output, names)

    # compare the spreads
    spread = {group: statistics.stdev(found[f"{group}{i}"] for i in range(SAMPLES)) for group in groups}
    ratio = spread["without"] / spread["with"]
    print(f"threshold sigma: {spread['with'] * 1e3:.3f} mV with {name}, "
          f"{spread['without'] * 1e3:.3f} mV without; ratio {ratio:.2f} "
          f"against sqrt({FINGERS}) = {math.sqrt(FINGERS):.2f}")
    # three standard errors of the ratio, 30 %
    assert ratio == pytest.approx(math.sqrt(FINGERS), rel=0.3)
