"""Planted faults."""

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

# the configurations that plant each fault: the compiler's on both
PLANTED = {"mim_spacing_cut": ("integrator", "arrays"),
           "guard_ring_removed": ("integrator",),
           "case_guard_ring_removed": ("arrays",)}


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
        expected = 1 if name in PLANTED[patch.stem] else 0
        print(f"{patch.stem}: {len(entries)} entries in signoff/{name}.toml")
        assert len(entries) == expected, f"{patch.name}: {len(entries)} [[fault]] in signoff/{name}.toml"
        if entries:
            assert entries[0].get("name") == patch.stem


@pytest.mark.parametrize("name", sorted(CONFIGS))
def test_guard_faults_look_for_the_miss_phrase(name):
    guard = [f for f in CONFIGS[name]["fault"] if f.get("command") == "make check-guard"]
    assert len(guard) == 1 and guard[0]["says"] == "guard ring missing"
