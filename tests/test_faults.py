"""The planted faults: each patch says it is a deliberate test bug, applies to
the tree as it is, and is run by signoff's faults check."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))
CONFIG = tomllib.loads((ROOT / "signoff/integrator.toml").read_text())


def test_there_are_faults():
    assert PATCHES, "no fault patches under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_deliberate_test_bug(patch):
    first = patch.read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug"), first


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree(patch, tmp_path):
    assert shutil.which("patch"), "the patch program is missing"
    for folder in ("src", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_is_an_entry_of_the_configuration(patch):
    entries = [f for f in CONFIG.get("fault", []) if f.get("patch") == f"tests/faults/{patch.name}"]
    assert len(entries) == 1, f"{patch.name} is not one [[fault]] of signoff/integrator.toml"
    assert entries[0].get("name") == patch.stem


def test_guard_fault_looks_for_the_miss_phrase():
    guard = [f for f in CONFIG["fault"] if f.get("command") == "make check-guard"]
    assert guard and guard[0]["says"] == "guard ring missing"
