"""Planted faults."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))
CONFIGS = {name: tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
           for name in ("integrator", "arrays")}
CONFIG = CONFIGS["integrator"]

# the entries that plant each patch, by configuration: the compiler's on the
# test list, the input pair's once for each row it must fail
PLANTED = {"mim_spacing_cut": {"arrays": ["mim_spacing_cut"]},
           "guard_ring_removed": {"arrays": ["guard_ring_removed"]},
           "case_guard_ring_removed": {"arrays": ["case_guard_ring_removed"]},
           "input_pair_eighth": {"integrator": ["input_pair_eighth_gain", "input_pair_eighth_noise"]},
           "cm_sign_reversed": {"integrator": ["cm_sign_reversed"]},
           "dropped_cfb_unit": {"integrator": ["dropped_cfb_unit"]}}


def test_there_are_faults():
    assert PATCHES, "no fault patches under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_deliberate_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), first


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree(patch, tmp_path):
    assert shutil.which("patch"), "the patch program is missing"
    for folder in ("src", "designs", "tests/cases"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_is_an_entry_of_its_configurations(patch):
    assert patch.stem in PLANTED, f"{patch.name} is planted by no configuration"
    for name, config in CONFIGS.items():
        entries = [f for f in config.get("fault", []) if f.get("patch") == f"tests/faults/{patch.name}"]
        expected = PLANTED[patch.stem].get(name, [])
        print(f"{patch.stem}: {len(entries)} entries in signoff/{name}.toml")
        assert sorted(e.get("name") for e in entries) == expected, \
            f"{patch.name}: {len(entries)} [[fault]] in signoff/{name}.toml"


def test_guard_faults_look_for_the_miss_phrase():
    guard = [f for config in CONFIGS.values() for f in config["fault"] if f.get("command") == "make check-guard"]
    print(f"{len(guard)} guard-ring faults")
    assert len(guard) == 2 and all(f["says"] == "guard ring missing" for f in guard)


def test_integrator_signoff_runs_two_simulations_a_core():
    faults = len(CONFIG["fault"])
    cores = len(os.sched_getaffinity(0))
    dry = subprocess.run(["make", "-s", "-n", "signoff"], cwd=ROOT, capture_output=True, text=True,
                         env={k: v for k, v in os.environ.items() if k != "MAKEFLAGS"})
    given = set(re.findall(r"signoff run (.*?) ?signoff/integrator\.toml", dry.stdout))
    print(f"{faults} faults on {cores} cores: signoff run {given}")
    assert dry.returncode == 0, dry.stderr
    assert given == {f"-j {min(faults, 2) * cores}"}
    # every fault gets more than one core
    assert min(faults, 2) * cores // faults > 1
