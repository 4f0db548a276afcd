"""OTA family check."""

from __future__ import annotations

from pathlib import Path

import pytest

from fumarole.checks import family

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/ota_family"


def case(expect="sized", needs="", name="member"):
    return family.Case(Path(f"{name}.toml"), name, expect, needs, "the reason" if needs else "")


def outcome(state, binding="", misses=(), **options):
    return family.Outcome(case(**options), state, "text", binding, misses)


def listing(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + "".join(f"{row}\n" for row in rows))
    return family.listed_rows(path)


def test_the_family_holds_twelve_or_more_with_two_infeasible():
    cases = [family.read_case(path) for path in sorted(CASES.glob("*.toml"))]
    refused = [c for c in cases if c.expect == family.REFUSED]
    print(f"{len(cases)} cases, refused on purpose: {[c.name for c in refused]}")
    assert len(cases) >= 12
    assert len(refused) >= 2
    assert all(c.name.startswith("infeasible_") for c in refused)


@pytest.mark.parametrize("expect, state, binding, met", [
    ("sized", "sized", "", True),
    ("sized", "refused", "noise", False),
    ("refused", "refused", "noise", True),
    ("refused", "refused", "swing", False),
    ("refused", "sized", "", False),
])
def test_outcome_against_expectation(expect, state, binding, met):
    # a refusal is met only on the limit the case names
    found = outcome(state, binding, expect=expect, needs="noise" if expect == "refused" else "")
    print(f"expected {expect}, {state} on {binding or 'nothing'}: {found.finding or 'met'}")
    assert found.met is met
    assert verdict_of(found) == (family.OK if met else family.MISS)


def verdict_of(found):
    return family.verdict(found, {})


def test_a_sizing_that_misses_a_limit_is_a_fault():
    found = outcome("sized", misses=("noise",))
    assert found.fault == "the engine returned a sizing that misses noise"
    assert family.verdict(found, {}) == family.FAIL


def test_a_crash_cannot_be_listed_away(tmp_path):
    listed = listing(tmp_path, "fumarole:family:member  crashed once")
    failures = family.judge([outcome("crashed")], listed)
    print(failures)
    assert len(failures) == 1 and "can't list a fault away" in failures[0]


def test_an_unlisted_miss_fails_and_a_listed_one_passes(tmp_path):
    refused = outcome("refused", "supply current")
    assert family.judge([refused], {}) == [
        "member: feasible case refused: text; not listed"]
    listed = listing(tmp_path, "fumarole:family:member  refused on its current")
    assert family.judge([refused], listed) == []
    assert family.verdict(refused, listed) == family.LISTED


def test_a_listed_case_that_meets_fails(tmp_path):
    listed = listing(tmp_path, "fumarole:family:member  refused on its current")
    failures = family.judge([outcome("sized")], listed)
    assert failures == [f"{tmp_path / 'pending'}:2: fumarole:family:member: meets its expectation "
                        f"now: remove the row"]


@pytest.mark.parametrize("row, phrase", [
    ("fumarole:family:other  no such case", "no such case in this run"),
    ("fumarole:family:member", "garbled"),
    ("fumarole:family:member/tt  a corner in the key", "the key is fumarole:family:CASE"),
])
def test_a_garbled_or_unknown_row_fails(tmp_path, row, phrase):
    failures = family.judge([outcome("sized")], listing(tmp_path, row))
    assert len(failures) == 1 and phrase in failures[0]


def test_a_repeated_row_fails(tmp_path):
    listed = listing(tmp_path, "fumarole:family:member  one", "fumarole:family:member  two")
    failures = family.judge([outcome("refused", "noise")], listed)
    assert any("repeated at line 3" in f for f in failures)


@pytest.mark.parametrize("text, phrase", [
    ("[clock]\nfclk_hz = 1e5\n", "no \\[case\\] table"),
    ('[case]\nexpect = "maybe"\n', "expect must be"),
    ('[case]\nexpect = "refused"\n', "names its binding limit"),
    ('[case]\nexpect = "sized"\nbinding = "noise"\n', "names no binding limit"),
    ("[case\n", "not readable as TOML"),
])
def test_a_garbled_case_fails(tmp_path, text, phrase):
    path = tmp_path / "member.toml"
    path.write_text(text)
    with pytest.raises(family.InputError, match=phrase):
        family.read_case(path)


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(family.InputError, match="not found"):
        family.read_case(tmp_path / "nokit.toml")


def test_main_exits_2_on_a_garbled_case_or_list(tmp_path, capsys):
    path = tmp_path / "member.toml"
    path.write_text("[clock]\n")
    assert family.main([str(path), "--pending", str(tmp_path / "pending")]) == 2
    path.write_text('[case]\nexpect = "sized"\n')
    assert family.main([str(path), "--pending", str(tmp_path / "missing")]) == 2
    print(capsys.readouterr().err)


def test_main_refuses_a_case_named_twice(tmp_path, capsys):
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "member.toml").write_text('[case]\nexpect = "sized"\n')
    pending = tmp_path / "pending"
    pending.write_text("")
    assert family.main([str(tmp_path / "a/member.toml"), str(tmp_path / "b/member.toml"),
                        "--pending", str(pending)]) == 2
    assert "named twice" in capsys.readouterr().err


def test_a_case_without_its_specification_crashes_and_fails(tmp_path, capsys):
    path = tmp_path / "member.toml"
    path.write_text('[case]\nexpect = "sized"\n')
    pending = tmp_path / "pending"
    pending.write_text("")
    code = family.main([str(path), "--pending", str(pending), "--out", str(tmp_path / "out"),
                        "--jobs", "1"])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 1
    assert "missing or garbled key" in printed
    assert (tmp_path / "out/table.md").is_file()
