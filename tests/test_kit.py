"""SKY130 facts against the kit's own text."""

from __future__ import annotations

import math
import re

import pytest

from fumarole import kit

NUMBER = r"[0-9]+(?:\.[0-9]*)?|\.[0-9]+"


# ---- the KLayout deck ------------------------------------------------------

# Each rule value is found in libs.tech/klayout/drc/sky130A_mr.drc or in
# libs.tech/magic/sky130A.tech, each layer pair in Magic's GDS output style and
# in libs.tech/klayout/tech/sky130A.map where that names the layer.

def _top_level_arguments(text: str, start: int) -> list[str]:
    """Arguments of the call whose '(' is at text[start], split at depth 0."""
    depth, arguments, current = 0, [], []
    for char in text[start:]:
        if char == "(":
            depth += 1
            if depth == 1:
                continue
        elif char == ")":
            depth -= 1
            if depth == 0:
                arguments.append("".join(current).strip())
                return arguments
        elif char == "," and depth == 1:
            arguments.append("".join(current).strip())
            current = []
            continue
        current.append(char)
    raise ValueError(f"unbalanced parentheses in {text!r}")


_CHECK_CALL = re.compile(r"\.(width|space|separation|enclosing|isolated|overlap|notch)\(")
_AREA_CHECK = re.compile(rf"\.with_area\(\s*0\s*\.\.\s*({NUMBER})\s*\)")
# drc(width < x) as the check itself; drc(width == x) picks shapes, it is no check
_DRC_CHECK = re.compile(rf"\.drc\(\s*\w+\s*<=?\s*({NUMBER})\s*\)\s*\.output\(")
_MESSAGE_VALUE = re.compile(rf":\s*({NUMBER})\s*um(?:²|2)?\s*\"\s*\)")


def deck_values(line: str) -> list[float]:
    """Every value a deck line states for its rule: the check's first numeric
    argument, an area bound, and the value in the message ("...: 0.84um")."""
    values = []
    for match in _CHECK_CALL.finditer(line):
        for argument in _top_level_arguments(line, match.end() - 1):
            if re.fullmatch(NUMBER, argument):
                values.append(float(argument))
                break
    values += [float(v) for v in _AREA_CHECK.findall(line)]
    values += [float(v) for v in _DRC_CHECK.findall(line)]
    values += [float(v) for v in _MESSAGE_VALUE.findall(line)]
    return values


@pytest.fixture(scope="module")
def deck_text() -> str:
    return kit.klayout_deck().read_text()


def deck_lines(text: str, name: str) -> list[str]:
    marker = f'.output("{name}"'
    return [line for line in text.splitlines()
            if marker in line and not line.lstrip().startswith("#")]


# ---- Magic's technology file ----------------------------------------------

def _magic_statements(text: str) -> list[str]:
    """Statements of the drc section, continuation lines joined."""
    section = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.M | re.S)
    assert section, "no drc section in the Magic technology file"
    joined = re.sub(r"\\\s*\n", " ", section.group(1))
    return [line.strip() for line in joined.splitlines() if line.strip()]


def magic_values(statements: list[str], label: str) -> list[int]:
    """Value (nm) of every rule statement whose message names the rule, e.g.
    '(capm.11)'.  The value is the first integer before the message."""
    values = []
    for statement in statements:
        if statement.startswith("#") or '"' not in statement:
            continue
        head, message = statement.split('"', 1)
        if label not in message:
            continue
        numbers = [token for token in head.split() if re.fullmatch(r"[0-9]+", token)]
        assert numbers, f"no value in the Magic rule {statement!r}"
        values.append(int(numbers[0]))
    return values


def magic_label(rule: kit.Rule) -> str:
    """The parenthesised rule name at the end of the rule's Magic message."""
    match = re.search(r"(\([^()]+\))\s*$", rule.what)
    assert match, f"{rule.name}: its text {rule.what!r} names no Magic rule in parentheses"
    return match.group(1)


@pytest.fixture(scope="module")
def tech_text() -> str:
    return kit.magic_tech().read_text()


# ---- rules -----------------------------------------------------------------

def check_rule(rule: kit.Rule, deck_text: str, tech_text: str) -> None:
    if rule.source == "klayout":
        lines = deck_lines(deck_text, rule.name)
        assert lines, f"{rule.name}: no .output(\"{rule.name}\" line in {kit.klayout_deck()}"
        for line in lines:
            values = deck_values(line)
            assert values, f"{rule.name}: no value on the deck line {line.strip()!r}"
            for value in values:
                assert value == pytest.approx(rule.value, abs=1e-9), (
                    f"{rule.name} = {rule.value} in fumarole.kit, {value} in the deck: {line.strip()}")
    elif rule.source == "magic":
        label = magic_label(rule)
        values = magic_values(_magic_statements(tech_text), label)
        assert values, f"{rule.name}: no rule message naming {label} in {kit.magic_tech()}"
        expected_nm = round(rule.value * 1000)
        assert math.isclose(expected_nm, rule.value * 1000, abs_tol=1e-6)
        assert values == [expected_nm] * len(values), (
            f"{rule.name} = {rule.value} um in fumarole.kit, {values} nm in Magic's {label}")
    else:
        pytest.fail(f"{rule.name}: source {rule.source!r} is neither klayout nor magic")


@pytest.mark.parametrize("name", sorted(kit.RULES))
def test_rule_value_is_the_kits(name, deck_text, tech_text):
    assert kit.RULES[name].name == name
    check_rule(kit.RULES[name], deck_text, tech_text)


@pytest.mark.parametrize("name, delta", [
    ("capm.2a", 0.005), ("capm.2a", -0.005),
    ("capm.11_magic", 0.005), ("capm.11_magic", -0.005),
])
def test_a_value_off_the_kits_is_caught(name, delta, deck_text, tech_text):
    rule = kit.RULES[name]
    off = kit.Rule(rule.name, rule.value + delta, rule.source, rule.what)
    with pytest.raises(AssertionError):
        check_rule(off, deck_text, tech_text)


@pytest.mark.parametrize("rule", [
    kit.Rule("nosuchrule.1", 1.0, "klayout", "a rule the deck lacks"),
    kit.Rule("nosuchrule.2", 1.0, "magic", "a rule Magic lacks (nosuchrule.2)"),
    kit.Rule("nosuchrule.3", 1.0, "magic", "a Magic rule without its name"),
    kit.Rule("capm.1", 1.0, "nokit", "min. capm width"),
])
def test_a_rule_not_in_the_kit_is_caught(rule, deck_text, tech_text):
    with pytest.raises((AssertionError, pytest.fail.Exception)):
        check_rule(rule, deck_text, tech_text)


def test_deck_line_parser_reads_each_form():
    # the forms of the deck, with the value each one carries
    assert deck_values('capm.space(0.84, euclidian).output("capm.2a", "capm.2a : x : 0.84um")') == [0.84, 0.84]
    assert deck_values('m3.with_area(0..0.240).output("m3.6", "m3.6 : x : 0.240um²")') == [0.24, 0.24]
    assert deck_values('r.drc(width < 0.17).output("ct.1_a", "ct.1_a : x : 0.17um")') == [0.17, 0.17]
    assert deck_values('m1.edges.enclosing(v.drc(width == 0.15), 0.055, euclidian)'
                       '.output("via.4a", "via.4a : x : 0.055um")') == [0.055, 0.055]
    assert deck_values('(m3.not_interacting(c)).separation(c, 0.5, euclidian)'
                       '.output("capm.11", "capm.11 : x : 0.5um")') == [0.5, 0.5]
    assert deck_values('v.output("via3.5", "via3.5 : x : 0.09um")') == [0.09]
    assert deck_values('v.output("via3.1", "via3.1 : via3 should be rectangular")') == []


def test_magic_parser_reads_continued_statements():
    text = ("drc\n"
            " spacing *metal3 *mimcap 1340 surround_ok \\\n"
            '\t"MiM cap spacing to unrelated metal3 < %d (capm.11)"\n'
            ' width *mimcap 1000 "MiM cap width < %d (capm.1)"\n'
            "end\n")
    statements = _magic_statements(text)
    assert magic_values(statements, "(capm.11)") == [1340]
    assert magic_values(statements, "(capm.1)") == [1000]
    assert magic_values(statements, "(capm.2a)") == []


def test_rule_of_an_unknown_name_fails():
    with pytest.raises(KeyError, match="nosuchrule"):
        kit.rule("nosuchrule")


def test_rule_returns_the_value():
    assert kit.rule("capm.1") == kit.RULES["capm.1"].value


# ---- layers ----------------------------------------------------------------

# Magic's GDS output layer of each kit layer where it is not the upper-case name
MAGIC_LAYER_NAMES = {"licon": "CONT", "boundary": "BOUND"}
# KLayout map's name where it differs from the kit's
MAP_LAYER_NAMES = {"li": "li1", "via1": "via"}


def magic_calma(text: str) -> dict[str, set[tuple[int, int]]]:
    """GDS pairs of each layer of Magic's cifoutput style gdsii."""
    block = re.search(r"^cifoutput\s*$.*?^style\s+gdsii\b(.*?)^style\s", text, re.M | re.S)
    assert block, "no cifoutput style gdsii in the Magic technology file"
    pairs: dict[str, set[tuple[int, int]]] = {}
    current = None
    for line in block.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "layer":
            current = words[1]
        elif words[0] == "templayer":
            current = None
        elif words[0] == "calma" and current is not None:
            pairs.setdefault(current, set()).add((int(words[1]), int(words[2])))
    return pairs


def klayout_map() -> list[tuple[str, set[str], tuple[int, int]]]:
    """Rows of the KLayout layer map: name, purposes, GDS pair."""
    path = kit.pdk_root() / "libs.tech/klayout/tech/sky130A.map"
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4:
            rows.append((words[0], set(words[1].split(",")), (int(words[2]), int(words[3]))))
    return rows


@pytest.fixture(scope="module")
def calma(tech_text):
    return magic_calma(tech_text)


@pytest.mark.parametrize("name", sorted(kit.LAYERS))
def test_layer_pair_is_the_kits(name, calma):
    pair = kit.LAYERS[name]
    magic_name = MAGIC_LAYER_NAMES.get(name, name.upper())
    assert magic_name in calma, f"{name}: no Magic output layer {magic_name}"
    assert pair in calma[magic_name], f"{name} = {pair}, Magic's {magic_name} is {calma[magic_name]}"
    map_name = MAP_LAYER_NAMES.get(name, name)
    drawn = {p for n, purposes, p in klayout_map() if n == map_name and purposes & {"NET", "VIA"}}
    if drawn:
        assert drawn == {pair}, f"{name} = {pair}, KLayout's map says {drawn}"


@pytest.mark.parametrize("name", sorted(kit.PIN_LAYERS))
def test_pin_layer_pair_is_the_kits(name, calma):
    pair = kit.PIN_LAYERS[name]
    assert pair in calma[MAGIC_LAYER_NAMES.get(name, name.upper()) + "PIN"]
    map_name = MAP_LAYER_NAMES.get(name, name)
    pins = {p for n, purposes, p in klayout_map() if n == map_name and purposes == {"LEFPIN", "PIN"}}
    assert pins == {pair}


@pytest.mark.parametrize("name", sorted(kit.LABEL_LAYERS))
def test_label_layer_pair_is_the_kits(name, calma):
    pair = kit.LABEL_LAYERS[name]
    assert pair in calma[MAGIC_LAYER_NAMES.get(name, name.upper()) + "TXT"]
    # rows "NAME  li1/LABEL,li1/LEFPIN  67 5" give the label purpose
    label = f"{MAP_LAYER_NAMES.get(name, name)}/LABEL"
    labels = {p for n, purposes, p in klayout_map() if n == "NAME" and label in purposes}
    assert labels == {pair}


def test_metal_lists_agree():
    assert set(kit.METALS) == set(kit.PIN_LAYERS) == set(kit.LABEL_LAYERS) == set(kit.LEF_LAYER_NAMES)
    assert all(metal in kit.LAYERS for metal in kit.METALS)


# ---- MiM model ---------------------------------------------------------------

def test_mim_nominal_model():
    model = kit.mim_model("nom")
    assert model.corner == "nom"
    assert model.ca_f_per_um2 == pytest.approx(2e-15, rel=1e-12)
    assert model.dw_um == pytest.approx(0.15, rel=1e-12)
    assert kit.mim_model() == model


def test_mim_corners_move_the_expected_way():
    low, nom, high = (kit.mim_model(c) for c in ("low", "nom", "high"))
    assert low.ca_f_per_um2 < nom.ca_f_per_um2 < high.ca_f_per_um2
    assert low.dw_um < nom.dw_um < high.dw_um
    assert low.capacitance(10, 10) < nom.capacitance(10, 10) < high.capacitance(10, 10)


def test_mim_capacitance():
    model = kit.mim_model("nom")
    assert model.capacitance(10.0, 20.0) == pytest.approx(2e-15 * 10.15 * 20.15, rel=1e-12)
    # unequal sides in both orders give the same capacitor
    assert model.capacitance(10.0, 20.0) == pytest.approx(model.capacitance(20.0, 10.0), rel=1e-15)


@pytest.mark.parametrize("w, l", [(0.0, 10.0), (10.0, 0.0), (-1.0, 10.0), (10.0, -1.0)])
def test_mim_capacitance_of_a_side_not_positive_fails(w, l):
    with pytest.raises(ValueError, match="positive"):
        kit.mim_model("nom").capacitance(w, l)


@pytest.mark.parametrize("corner", ["typ", "tt", "NOM", ""])
def test_mim_model_of_a_wrong_corner_fails(corner):
    with pytest.raises(ValueError, match="corner"):
        kit.mim_model(corner)


# ---- PDK_ROOT ----------------------------------------------------------------

def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match=f"{kit.KIT} not found under PDK_ROOT={re.escape(str(tmp_path))}"):
        kit.pdk_root()
    with pytest.raises(RuntimeError, match="not found"):
        kit.mim_model("nom")
    with pytest.raises(RuntimeError, match="not found"):
        kit.klayout_deck()


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_pdk_root_empty_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def _kit_with_cap_parameters(root, text):
    folder = root / kit.KIT / "libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "parameters_cap_nom.spice").write_text(text)


def test_mim_parameters_file_missing_fails(tmp_path, monkeypatch):
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="parameters_cap_nom.spice"):
        kit.mim_model("nom")


@pytest.mark.parametrize("text", [
    "",
    ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n",             # dw missing
    ".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n",           # ca missing
    ".param sw_cap_mim_ca = {2e-15+foo}\n.param sw_cap_mim_dw = {1.5e-07}\n",
    ".param sw_cap_mim_ca = {__import__('os')}\n.param sw_cap_mim_dw = {1.5e-07}\n",
])
def test_mim_parameters_garbled_fail(tmp_path, monkeypatch, text):
    _kit_with_cap_parameters(tmp_path, text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="sw_cap_mim|unexpected MiM parameter"):
        kit.mim_model("nom")


def test_mim_parameters_read_from_the_file(tmp_path, monkeypatch):
    _kit_with_cap_parameters(tmp_path, ".param sw_cap_mim_ca = {3e-15+corner_factor*-1e-16}\n"
                                       ".param sw_cap_mim_dw = {2e-07+corner_factor*0.0}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    model = kit.mim_model("nom")
    assert model.ca_f_per_um2 == pytest.approx(2.9e-15, rel=1e-12)
    assert model.dw_um == pytest.approx(0.2, rel=1e-12)


# ---- grid --------------------------------------------------------------------

@pytest.mark.parametrize("value, snapped", [
    (0.125, 0.125),
    (0.1226, 0.125),     # just past the half step: up
    (0.1224, 0.12),      # just under the half step: down
    (0.1274, 0.125),
    (0.1276, 0.13),
    (-0.1226, -0.125),
    (9.55, 9.55),
    (0.0, 0.0),
])
def test_snap_rounds_to_5_nm(value, snapped):
    assert kit.GRID == 0.005
    assert kit.snap(value) == snapped


def test_snap_lands_on_the_grid():
    for value in (0.001, 0.0333, 1.23456, 17.0049, 123.4567):
        steps = kit.snap(value) / kit.GRID
        assert steps == pytest.approx(round(steps), abs=1e-6)
        assert abs(kit.snap(value) - value) <= kit.GRID / 2 + 1e-12


@pytest.mark.parametrize("value", ["0.1", None, float("nan"), float("inf")])
def test_snap_of_a_non_number_fails(value):
    with pytest.raises((TypeError, ValueError, OverflowError)):
        kit.snap(value)


@pytest.mark.parametrize("value, count", [
    (0.0025, 1),         # an exact half step rounds up
    (-0.0025, 0),        # and up on the negative side too
    (0.0075, 2),
    (0.00249, 0),
    (0.00251, 1),
    (12.1275, 2426),
])
def test_steps_round_half_up(value, count):
    assert kit.steps(value) == count


def test_half_step_lands_alike_from_both_edges():
    # the two edges of a 0.15 um cut centred on a half step
    centre = 2.1275
    assert kit.snap(centre + 0.075) - kit.snap(centre - 0.075) == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("value, grid, snapped", [(8.4, 0.01, 8.4), (8.401, 0.01, 8.41),
                                                  (8.395, 0.01, 8.4), (10.105, 0.01, 10.11)])
def test_snap_up(value, grid, snapped):
    assert kit.snap_up(value, grid) == pytest.approx(snapped, abs=1e-9)


@pytest.mark.parametrize("value, on", [(0.15, True), (0.0025, False), (12.345, True), (0.2025, False)])
def test_on_grid(value, on):
    assert kit.on_grid(value) is on


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_steps_and_snap_up_of_a_non_number_fail(value):
    with pytest.raises(ValueError):
        kit.steps(value)
    with pytest.raises(ValueError):
        kit.snap_up(value)
