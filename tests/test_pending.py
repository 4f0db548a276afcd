"""Tests of the pending list's check."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from fumarole.checks import pending

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "pending"

CONFIG = """\
kind = "analog"
kit = "sky130"

[[cell]]
name = "cfb_array"
layout = "build/gds/cfb_array.gds"

[[cell]]
name = "ota"
layout = ""
"""


def project(tmp_path: Path, rows: str, config: str = CONFIG) -> Path:
    """A project root with signoff/integrator.toml and signoff/pending."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "integrator.toml").write_text(config)
    (tmp_path / "signoff" / "pending").write_text(rows)
    return tmp_path


def findings(root: Path) -> list[pending.Finding]:
    return pending.check(root / "signoff" / "pending", [root / "signoff" / "integrator.toml"], root)


def only(root: Path) -> pending.Finding:
    result = findings(root)
    assert len(result) == 1, [str(f) for f in result]
    return result[0]


def touch(root: Path, relative: str) -> None:
    path = root / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")


def run_main(root: Path, capsys, *extra: str) -> tuple[int, str, str]:
    code = pending.main([str(root / "signoff" / "pending"),
                         "--config", str(root / "signoff" / "integrator.toml"),
                         "--root", str(root), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ---- a clean list ---------------------------------------------------------------

def test_clean_case_passes(capsys):
    code = pending.main([str(CASES / "clean.pending"), "--config", str(CASES / "integrator.toml"),
                         "--root", str(CASES)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert out.splitlines()[-1] == "pending: 10 rows, 6 own, 0 failed"
    assert "integrator:spec:ota_dc_gain: signoff" in out
    assert "fumarole:agree:ota2/tt/gm: listed" in out


def test_clean_case_lines_are_numbered_from_the_file():
    result = pending.check(CASES / "clean.pending", [CASES / "integrator.toml"], CASES)
    assert [f.line for f in result] == [3, 4, 5, 6, 8, 9, 10, 11, 12, 13]
    assert [f.verdict for f in result] == ["signoff"] * 4 + ["listed"] * 6


def test_comments_and_blank_lines_are_ignored(tmp_path, capsys):
    root = project(tmp_path, "# only comments\n\n   \n\t# indented comment\n")
    assert findings(root) == []
    code, out, _ = run_main(root, capsys)
    assert code == 0
    assert out.strip() == "pending: 0 rows, 0 own, 0 failed"


def test_crlf_line_ends_are_read(tmp_path):
    root = project(tmp_path, "fumarole:cell:ota no layout yet\r\n# note\r\n")
    assert only(root).verdict == "listed"


def test_signoff_keys_are_accepted(tmp_path):
    rows = ("integrator:spec:ota_dc_gain  60 dB not reached yet\n"
            "integrator:drc:cfb_array     tool: the deck's spacing rule\n"
            "integrator:faults            no fault yet\n"
            "integrator:spec:*            no bench yet\n"
            "*:lvs:ota                    no schematic\n")
    root = project(tmp_path, rows)
    result = findings(root)
    assert [f.verdict for f in result] == ["signoff"] * 5
    assert not any(f.own for f in result)


def test_a_one_character_reason_is_enough(tmp_path):
    assert only(project(tmp_path, "fumarole:doc:readme x\n")).verdict == "listed"


# ---- garbled rows ----------------------------------------------------------------

@pytest.mark.parametrize("row, says", [
    ("fumarole:cell:ota", "a row is KEY, whitespace and a reason"),
    ("fumarole:cell:ota   ", "a row is KEY, whitespace and a reason"),
    ("fumarole:cell:ota$ no layout", "outside [A-Za-z0-9_.*/+-]"),
    ("fumarole:cell:ota,cmfb no layout", "outside [A-Za-z0-9_.*/+-]"),
    ("fumarole::ota no layout", "empty part"),
    ("integrator:spec: no bench", "empty part"),
    (":spec:ota_dc_gain no bench", "empty part"),
    ("fumarole no check", "neither NAME:CHECK nor NAME:CHECK:ITEM"),
    ("fumarole:cell:ota:extra four parts", "neither NAME:CHECK nor NAME:CHECK:ITEM"),
])
def test_garbled_row_fails_naming_file_and_line(tmp_path, capsys, row, says):
    root = project(tmp_path, f"# first line\n\n{row}\n")
    finding = only(root)
    assert finding.failed and finding.line == 3
    assert "garbled" in finding.message and says in finding.message
    code, out, _ = run_main(root, capsys)
    assert code == 1
    assert f"{root / 'signoff' / 'pending'}:3: " in out
    assert out.splitlines()[-1] == "pending: 1 rows, 0 own, 1 failed"


# ---- names and kinds -------------------------------------------------------------

def test_own_row_under_a_configuration_name_fails(tmp_path):
    finding = only(project(tmp_path, "integrator:agree:ota2/tt/gm the engine's gm differs\n"))
    assert finding.failed and not finding.own
    assert "own rows go under fumarole:" in finding.message


@pytest.mark.parametrize("kind", pending.OWN_KINDS)
def test_every_own_kind_fails_under_a_configuration_name(tmp_path, kind):
    for row in (f"integrator:{kind}:ota not done\n", f"integrator:{kind} not done\n",
                f"*:{kind}:ota not done\n"):
        finding = only(project(tmp_path, row))
        assert finding.failed, row
        assert f"{kind!r} is an own kind: own rows go under fumarole:" in finding.message


@pytest.mark.parametrize("kind", ["block", "cells", "nokind"])
def test_own_kind_fails_under_a_configuration_of_any_kind(tmp_path, kind):
    config = CONFIG.replace('kind = "analog"', f'kind = "{kind}"')
    finding = only(project(tmp_path, "integrator:bench:ota no deck yet\n", config))
    assert finding.failed and "own rows go under fumarole:" in finding.message


@pytest.mark.parametrize("check", ["spec", "drc", "timing", "setup", "nocheck", "cells",
                                   "benches", "faults", "x", "*"])
def test_other_check_words_go_to_signoff(tmp_path, check):
    for row in (f"integrator:{check}:ota not met\n", f"integrator:{check} not met\n"):
        finding = only(project(tmp_path, row))
        assert finding.verdict == "signoff" and not finding.own, str(finding)


def test_configuration_stating_no_kind_goes_to_signoff(tmp_path):
    config = CONFIG.replace('kind = "analog"\n', "")
    finding = only(project(tmp_path, "integrator:spec:ota_dc_gain no bench yet\n", config))
    assert finding.verdict == "signoff"


def test_unknown_name_fails(tmp_path):
    finding = only(project(tmp_path, "integrater:spec:ota_dc_gain a misspelt name\n"))
    assert finding.failed and "unknown name 'integrater'" in finding.message


def test_variant_name_needs_vars(tmp_path):
    row = "integrator-dense:spec:settling the dense variant settles late\n"
    assert only(project(tmp_path, row)).failed
    with_vars = CONFIG + '\n[vars]\nvariant = "base"\n'
    assert only(project(tmp_path, row, with_vars)).verdict == "signoff"


def test_own_name_is_exact(tmp_path):
    finding = only(project(tmp_path, "fumarol*:cell:ota a pattern in the own name\n"))
    assert finding.failed and "unknown name" in finding.message


def test_unknown_kind_fails(tmp_path):
    finding = only(project(tmp_path, "fumarole:widget:ota no such kind\n"))
    assert finding.failed and finding.own
    assert "unknown kind 'widget'" in finding.message


def test_own_row_without_item_fails(tmp_path):
    finding = only(project(tmp_path, "fumarole:cell the cells\n"))
    assert finding.failed and "needs an item" in finding.message


@pytest.mark.parametrize("kind", pending.OWN_KINDS)
def test_every_own_kind_is_known(tmp_path, kind):
    assert only(project(tmp_path, f"fumarole:{kind}:nothing_by_this_name not done\n")).verdict == "listed"


def test_repeated_key_fails_at_its_second_row(tmp_path):
    result = findings(project(tmp_path, "fumarole:cell:ota one\nfumarole:cell:ota two\n"))
    assert [f.verdict for f in result] == ["listed", "FAIL"]
    assert "the same key as line 1" in result[1].message


# ---- stale own rows ----------------------------------------------------------------

def test_cell_row_is_stale_when_its_layout_exists(tmp_path):
    root = project(tmp_path, "fumarole:cell:cfb_array not drawn yet\n")
    assert only(root).verdict == "listed"
    touch(root, "build/gds/cfb_array.gds")
    finding = only(root)
    assert finding.failed and "remove the row" in finding.message
    assert "build/gds/cfb_array.gds" in finding.message


def test_cell_row_with_empty_layout_is_listed(tmp_path):
    root = project(tmp_path, "fumarole:cell:ota not drawn yet\n")
    touch(root, "build/gds/ota.gds")
    assert only(root).verdict == "listed"


def test_cell_row_takes_the_library_layout(tmp_path):
    config = CONFIG + '\n[library]\ncells = ["cmfb"]\nlayout = "build/gds/{cell}.gds"\n'
    root = project(tmp_path, "fumarole:cell:cmfb not drawn yet\n", config)
    assert only(root).verdict == "listed"
    touch(root, "build/gds/cmfb.gds")
    assert "remove the row" in only(root).message


def test_cell_row_of_a_cell_no_configuration_names_is_listed(tmp_path):
    root = project(tmp_path, "fumarole:cell:cds_integrator not drawn yet\n")
    touch(root, "build/gds/cds_integrator.gds")
    assert only(root).verdict == "listed"


def test_cell_pattern_row_is_listed_unjudged(tmp_path):
    root = project(tmp_path, "fumarole:cell:* first layouts\n")
    touch(root, "build/gds/cfb_array.gds")
    finding = only(root)
    assert finding.verdict == "listed" and "not judged" in finding.message


BENCHES = CONFIG + """
[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "settle"
command = "python3 benches/settle.py"

[[bench]]
name = "noise"
deck = ""
"""


def test_bench_row_is_stale_when_its_deck_exists(tmp_path):
    root = project(tmp_path, "fumarole:bench:ac no deck yet\n", BENCHES)
    assert only(root).verdict == "listed"
    touch(root, "benches/ac.sp")
    finding = only(root)
    assert finding.failed and "remove the row" in finding.message


def test_bench_row_is_stale_when_its_command_is_given(tmp_path):
    finding = only(project(tmp_path, "fumarole:bench:settle no script yet\n", BENCHES))
    assert finding.failed and "remove the row" in finding.message


def test_bench_row_with_empty_deck_or_no_entry_is_listed(tmp_path):
    rows = "fumarole:bench:noise no deck yet\nfumarole:bench:mc no entry yet\n"
    assert [f.verdict for f in findings(project(tmp_path, rows, BENCHES))] == ["listed", "listed"]


FAULTS = CONFIG + """
[[fault]]
patch = "tests/faults/mim_spacing_cut.patch"
fails = "drc:cfb_array"

[[fault]]
name = "dropped_unit"
build = "python3 tests/faults/drop_unit.py"
fails = "lvs:cfb_array"
"""


def test_fault_row_is_stale_when_its_patch_is_listed(tmp_path):
    finding = only(project(tmp_path, "fumarole:fault:mim_spacing_cut no entry yet\n", FAULTS))
    assert finding.failed and "remove the row" in finding.message
    assert only(project(tmp_path, "fumarole:fault:mim_spacing_cut no entry yet\n")).verdict == "listed"


def test_fault_row_is_stale_when_its_name_is_listed(tmp_path):
    finding = only(project(tmp_path, "fumarole:fault:dropped_unit no entry yet\n", FAULTS))
    assert finding.failed and "remove the row" in finding.message
    assert only(project(tmp_path, "fumarole:fault:dropped_unit no entry yet\n")).verdict == "listed"


def test_stale_rows_are_judged_in_any_of_several_configurations(tmp_path):
    root = project(tmp_path, "fumarole:fault:dropped_unit no entry yet\n")
    (root / "signoff" / "other.toml").write_text(FAULTS)
    result = pending.check(root / "signoff" / "pending",
                           [root / "signoff" / "integrator.toml", root / "signoff" / "other.toml"],
                           root)
    assert result[0].failed
    result = pending.check(root / "signoff" / "pending",
                           [root / "signoff" / "other.toml", root / "signoff" / "integrator.toml"],
                           root)
    assert result[0].failed


# ---- unreadable input -----------------------------------------------------------------

def test_missing_pending_file_exits_2(tmp_path, capsys):
    root = project(tmp_path, "")
    (root / "signoff" / "pending").unlink()
    with pytest.raises(pending.InputError):
        findings(root)
    code, out, err = run_main(root, capsys)
    assert code == 2 and "pending" in err and "cannot read" in err
    assert "failed" not in out


def test_pending_file_that_is_not_text_exits_2(tmp_path, capsys):
    root = project(tmp_path, "")
    (root / "signoff" / "pending").write_bytes(b"fumarole:cell:ota \xff\xfe\n")
    code, _, err = run_main(root, capsys)
    assert code == 2 and "not UTF-8" in err


@pytest.mark.parametrize("config, says", [
    ('kind = "analog"\n[[cell]\nname = "ota"\n', "garbled configuration"),
    ('kind = "analog"\ncell = "ota"\n', "[[cell]] must be a list of tables"),
    ('kind = "analog"\n[[cell]]\nname = "ota"\nlayout = 3\n', "layout must be a string"),
    ('kind = "analog"\nlibrary = ["ota"]\n', "[library] must be a table"),
    ('kind = "analog"\n[library]\ncells = "ota"\n', "library.cells must be a list of names"),
    ('kind = "analog"\n[library]\ncells = ["ota", 2]\n', "library.cells must be a list of names"),
    ('kind = "analog"\n[library]\nlayout = 1\n', "library.layout must be a string"),
    ('kind = "analog"\nvars = ["dense"]\n', "[vars] must be a table"),
    ('kind = "analog"\n[[cell]]\nname = 3\n', "[[cell]] name must be a string"),
    ('kind = "analog"\nbench = [1]\n', "[[bench]] must be a list of tables"),
    ('kind = "analog"\n[[bench]]\nname = "ac"\ndeck = 1\n', "[[bench]] deck must be a string"),
    ('kind = "analog"\n[[bench]]\nname = "ac"\ncommand = ["sh"]\n',
     "[[bench]] command must be a string"),
    ('kind = "analog"\nfault = "cut"\n', "[[fault]] must be a list of tables"),
    ('kind = "analog"\n[[fault]]\npatch = true\n', "[[fault]] patch must be a string"),
])
def test_unreadable_configuration_exits_2(tmp_path, capsys, config, says):
    root = project(tmp_path, "fumarole:cell:ota no layout yet\n", config)
    code, out, err = run_main(root, capsys)
    assert code == 2
    assert "integrator.toml" in err and says in err
    assert "failed" not in out


def test_configuration_that_is_not_text_exits_2(tmp_path, capsys):
    root = project(tmp_path, "fumarole:cell:ota no layout yet\n")
    (root / "signoff" / "integrator.toml").write_bytes(b'kind = "analog"\n# \xff\xfe\n')
    code, _, err = run_main(root, capsys)
    assert code == 2 and "integrator.toml" in err and "garbled configuration" in err


def test_missing_configuration_exits_2(tmp_path, capsys):
    root = project(tmp_path, "fumarole:cell:ota no layout yet\n")
    code, _, err = run_main(root, capsys, "--config", str(root / "signoff" / "absent.toml"))
    assert code == 2 and "absent.toml" in err


# ---- default configurations ------------------------------------------------------------

def test_default_configurations_leave_out_limits_files(tmp_path, capsys):
    root = project(tmp_path, "integrator:spec:ota_dc_gain no bench yet\n")
    (root / "signoff" / "integrator.limits.toml").write_text("this is = = not toml\n")
    code = pending.main([str(root / "signoff" / "pending"), "--root", str(root)])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "integrator:spec:ota_dc_gain: signoff" in out


def test_no_configuration_at_all_exits_2(tmp_path, capsys):
    root = project(tmp_path, "fumarole:cell:ota no layout yet\n")
    (root / "signoff" / "integrator.toml").unlink()
    code = pending.main([str(root / "signoff" / "pending"), "--root", str(root)])
    assert code == 2 and "no configuration" in capsys.readouterr().err


def test_module_runs_from_the_command_line(tmp_path):
    root = project(tmp_path, "fumarole:widget:ota no such kind\n")
    result = subprocess.run([sys.executable, "-m", "fumarole.checks.pending", "signoff/pending"],
                            cwd=root, capture_output=True, text=True,
                            env={"PYTHONPATH": str(REPO / "src")})
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines()[-1] == "pending: 1 rows, 1 own, 1 failed"


# ---- the repository's own list -------------------------------------------------------------

def test_repository_pending_list_passes():
    listing, config = REPO / "signoff" / "pending", REPO / "signoff" / "integrator.toml"
    assert listing.is_file(), f"{listing} is missing: the project keeps its open items there"
    assert config.is_file(), f"{config} is missing"

    # read every configuration, as check-pending does
    configs = pending.default_configurations(REPO)
    print("pending: configurations", " ".join(p.name for p in configs))
    result = pending.check(listing, configs, REPO)
    print(f"pending: {len(result)} rows of {listing}")
    assert [str(f) for f in result if f.failed] == []
