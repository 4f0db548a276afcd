"""Mismatch terms of the kit's model sets."""

from __future__ import annotations

import functools
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from fumarole import kit, simulate

# The kit's two model libraries, both named sky130.lib.spice, by set name.
# combined is the set signoff loads for every bench run (its *_mm sections for
# mismatch samples) and fumarole.simulate loads for the engine's own runs;
# ngspice is the older set, whose MiM model comes from libs.ref.
MODEL_SETS = {
    "combined": "libs.tech/combined/sky130.lib.spice",
    "ngspice": "libs.tech/ngspice/sky130.lib.spice",
}

# random functions of ngspice, each taken at its nominal (first) argument
RANDOM_FUNCTIONS = ("agauss", "gauss", "aunif", "unif")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs}

_INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(\"[^\"]*\"|'[^']*'|\S+)\s*$", re.I)
_LIB_CALL = re.compile(r"^\.lib\s+(\"[^\"]*\"|'[^']*'|\S+)\s+(\S+)\s*$", re.I)
_LIB_START = re.compile(r"^\.lib\s+(\S+)\s*$", re.I)
_LIB_END = re.compile(r"^\.endl\b", re.I)
_ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)", re.I)
_NESTING = re.compile(r"[(){}'\"]")
_EXPONENT = re.compile(r"(?:\d+\.?\d*|\.\d+)e", re.I)
_TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>[a-z]*)"
                    r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/(),]))", re.I)


class ModelError(ValueError):
    """A model text that can't be read for a mismatch term."""


@dataclass(frozen=True)
class MimMismatch:
    """Relative sigma of one MiM capacitor: coefficient / sqrt(wc lc multiplier)."""
    coefficient_pct_um: float   # % um
    multiplier: str             # instance parameter under the square root
    model_set: str
    section: str
    expression: str             # the capacitance parameter as the model writes it


@dataclass(frozen=True)
class MosMismatch:
    """Threshold sigma of one transistor: vth0 / sqrt(l w multiplier)."""
    vth0_v_um: float            # V um
    multiplier: str
    expression: str             # the delvto parameter as the model writes it


class _Subcircuit:
    """A .subckt's cards; its parameters are read when first asked for."""

    def __init__(self, cards: list[str]):
        self.name = cards[0].split()[1].lower()
        self.cards = tuple(cards)

    @functools.cached_property
    def header(self) -> dict[str, str]:
        """Instance parameters of the .subckt card."""
        return dict(_assignments(self.cards[0]))

    @functools.cached_property
    def parameters(self) -> dict[str, str]:
        """The header's and the body's .param values."""
        parameters = dict(self.header)
        for card in self.cards[1:]:
            if card.split(None, 1)[0].lower() == ".param":
                parameters.update(_assignments(card[len(".param"):]))
        return parameters


@dataclass(frozen=True)
class _ModelText:
    where: str
    parameters: dict[str, str]  # top-level .param values; the last one counts
    subcircuits: dict[str, tuple[_Subcircuit, ...]]


@dataclass(frozen=True)
class _Term:
    coefficient: float
    multiplier: str
    offsets: dict[str, float]   # "w" and "l": what the model adds to each side
    expression: str


# ---- model sets and their text ---------------------------------------------

def library(model_set: str | Path) -> Path:
    """The library file of a model set by name, or a library file given as a path."""
    if isinstance(model_set, Path):
        return model_set
    if model_set not in MODEL_SETS:
        raise ModelError(f"unknown model set {model_set!r}: the sets are {', '.join(MODEL_SETS)}")
    try:
        root = kit.pdk_root()
    except RuntimeError as error:
        raise ModelError(f"model set {model_set}: {error}") from None
    return root / MODEL_SETS[model_set]


def _unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "\"'":
        return text[1:-1]
    return text


@functools.lru_cache(maxsize=None)
def _file_lines(path: Path) -> tuple[str, ...]:
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        return tuple(path.read_text(errors="replace").splitlines())
    except OSError as error:
        raise ModelError(f"{path}: can't be read: {error}") from None


def _expand(lines: tuple[str, ...], path: Path, chain: tuple) -> list[str]:
    """Lines with every .include and .lib call read in, paths relative to path."""
    expanded = []
    for line in lines:
        # pass plain lines through; only a dot card can include or call
        if line.lstrip()[:1] != ".":
            expanded.append(line)
            continue
        stripped = _uncomment(line.strip())
        include = _INCLUDE.match(stripped)
        call = _LIB_CALL.match(stripped)
        if include:
            target = (path.parent / _unquote(include.group(1))).resolve()
            if not target.is_file():
                raise ModelError(f"{target}: no such file (included from {path})")
            if target in chain:
                raise ModelError(f"{target} includes itself (from {path})")
            expanded += _expand(_file_lines(target), target, chain + (target,))
        elif call:
            target = (path.parent / _unquote(call.group(1))).resolve()
            expanded += _section_lines(target, call.group(2).lower(), chain, path)
        elif _LIB_START.match(stripped) or _LIB_END.match(stripped):
            raise ModelError(f"{path}: section card {stripped!r} inside a read section")
        elif re.match(r"\.(?:inc|lib)", stripped, re.I):
            raise ModelError(f"{path}: can't read {stripped!r}")
        else:
            expanded.append(line)
    return expanded


def _section_lines(path: Path, section: str, chain: tuple, caller: Path | None = None) -> list[str]:
    if not path.is_file():
        origin = f" (called from {caller})" if caller else ""
        raise ModelError(f"{path}: no such library file{origin}")
    if (path, section) in chain:
        raise ModelError(f"{path}: section {section} calls itself")
    lines = _file_lines(path)

    # find the section, then its end
    start = None
    for index, line in enumerate(lines):
        match = _LIB_START.match(line.strip())
        if match and match.group(1).lower() == section:
            start = index + 1
            break
    if start is None:
        origin = f" (called from {caller})" if caller else ""
        raise ModelError(f"{path}: no section {section}{origin}")
    for end in range(start, len(lines)):
        if _LIB_END.match(lines[end].strip()):
            return _expand(lines[start:end], path, chain + ((path, section),))
    raise ModelError(f"{path}: section {section} has no .endl")


@functools.lru_cache(maxsize=None)
def section_text(library: Path, section: str) -> str:
    """The text ngspice reads for `.lib library section`, includes read in."""
    path = Path(library).resolve()
    return "\n".join(_section_lines(path, section.lower(), ()))


def _uncomment(line: str) -> str:
    # drop what follows ';' or a blank and '$', as ngspice does
    if ";" not in line and "$" not in line:
        return line.strip()
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0].strip()


def _cards(text: str, where: str) -> list[str]:
    """Cards of a text: comments dropped, '+' lines joined to their card.

    ngspice drops comment lines before it joins continuations, so a '+' line
    after a '*' line still continues the card above both.
    """
    # gather each card's parts, then join them once
    cards: list[list[str]] = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped[0] == "*":
            continue
        stripped = _uncomment(stripped)
        if stripped[:1] == "+":
            if not cards:
                raise ModelError(f"{where}: continuation line {line.strip()!r} before any card")
            cards[-1].append(stripped[1:].strip())
        elif stripped:
            cards.append([stripped])
    return [" ".join(parts) for parts in cards]


def _depths(text: str) -> list[int]:
    """Nesting depth at each character: brackets, braces and quotes."""
    depths, depth, quote, last = [], 0, "", 0

    # step from one bracket or quote to the next
    for match in _NESTING.finditer(text):
        at, char = match.start(), match.group()
        depths.extend([depth] * (at - last))
        if quote:
            if char == quote:
                quote = ""
                depth -= 1
        elif char in "'\"":
            quote = char
            depth += 1
        elif char in "({":
            depth += 1
        else:
            depth -= 1
        depths.append(depth)
        last = at + 1
    depths.extend([depth] * (len(text) - last))
    return depths


def _assignments(text: str) -> list[tuple[str, str]]:
    """The `name = value` pairs of a card, names in lower case."""
    depths = _depths(text)
    starts = [m for m in _ASSIGNMENT.finditer(text)
              if depths[m.start()] == 0 and (m.start() == 0 or text[m.start() - 1].isspace())]
    pairs = []
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        pairs.append((match.group(1).lower(), text[match.end():end].strip()))
    return pairs


@functools.lru_cache(maxsize=None)
def _model_text(library: Path, section: str) -> _ModelText:
    where = f"{library}, section {section}"
    cards = _cards(section_text(library, section), where)
    parameters: dict[str, str] = {}
    subcircuits: dict[str, list[_Subcircuit]] = {}

    # split the cards into top-level parameters and subcircuits
    depth, current = 0, []
    for card in cards:
        keyword = card.split(None, 1)[0].lower()
        if keyword == ".subckt":
            depth += 1
        if depth == 0 and keyword == ".param":
            parameters.update(_assignments(card[len(keyword):]))
        elif depth > 0:
            current.append(card)
        if keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise ModelError(f"{where}: .ends without .subckt")
            if depth == 0:
                subcircuit = _Subcircuit(current)
                subcircuits.setdefault(subcircuit.name, []).append(subcircuit)
                current = []
    if depth != 0:
        raise ModelError(f"{where}: a .subckt has no .ends")
    return _ModelText(where, parameters, {name: tuple(found) for name, found in subcircuits.items()})


# ---- expressions -----------------------------------------------------------

def _strip(value: str) -> str:
    """An expression without blanks, outer braces or quotes, in lower case."""
    text = re.sub(r"\s+", "", value).lower()
    text = text.replace("{", "(").replace("}", ")").replace("'", "")
    return text


def _number(text: str, suffix: str) -> float:
    return float(text) * simulate.scale(suffix)


class _Evaluator:
    """Nominal values of expressions over a model text's parameters."""

    def __init__(self, where: str, parameters: dict[str, str], local: dict[str, str] | None = None):
        self.where = where
        self.parameters = parameters
        self.local = local or {}
        self.values: dict[str, float] = {}
        self.open: set[str] = set()

    def name(self, name: str) -> float:
        if name in self.values:
            return self.values[name]
        if name in self.open:
            raise ModelError(f"{self.where}: parameter {name} refers to itself")
        if name in self.local:
            text = self.local[name]
        elif name in self.parameters:
            text = self.parameters[name]
        else:
            raise ModelError(f"{self.where}: parameter {name} is not defined")
        self.open.add(name)
        try:
            value = self.expression(text)
        finally:
            self.open.discard(name)
        self.values[name] = value
        return value

    def expression(self, text: str) -> float:
        tokens = self._tokens(text)
        position, value = self._sum(tokens, 0, text)
        if position != len(tokens):
            raise ModelError(f"{self.where}: can't read {text!r}")
        return value

    def _tokens(self, text: str) -> list[tuple[str, str, str]]:
        text = _strip(text)
        tokens, position = [], 0
        while position < len(text):
            match = _TOKEN.match(text, position)
            if not match or match.end() == position:
                raise ModelError(f"{self.where}: can't read {text!r} at {text[position:]!r}")
            kind = next(kind for kind in ("number", "name", "operator") if match.group(kind))
            tokens.append((kind, match.group(kind), match.group("suffix") or ""))
            position = match.end()
        return tokens

    def _sum(self, tokens, position, text):
        position, value = self._product(tokens, position, text)
        while position < len(tokens) and tokens[position][1] in ("+", "-"):
            sign = tokens[position][1]
            position, right = self._product(tokens, position + 1, text)
            value = value + right if sign == "+" else value - right
        return position, value

    def _product(self, tokens, position, text):
        position, value = self._unary(tokens, position, text)
        while position < len(tokens) and tokens[position][1] in ("*", "/"):
            operator = tokens[position][1]
            position, right = self._unary(tokens, position + 1, text)
            if operator == "/" and right == 0:
                raise ModelError(f"{self.where}: division by zero in {text!r}")
            value = value * right if operator == "*" else value / right
        return position, value

    def _unary(self, tokens, position, text):
        if position < len(tokens) and tokens[position][1] in ("+", "-"):
            sign = -1.0 if tokens[position][1] == "-" else 1.0
            position, value = self._unary(tokens, position + 1, text)
            return position, sign * value
        position, value = self._atom(tokens, position, text)
        if position < len(tokens) and tokens[position][1] == "**":
            position, exponent = self._unary(tokens, position + 1, text)
            value = value ** exponent
        return position, value

    def _atom(self, tokens, position, text):
        if position >= len(tokens):
            raise ModelError(f"{self.where}: {text!r} ends early")
        kind, token, suffix = tokens[position]
        if kind == "number":
            return position + 1, _number(token, suffix)
        if token == "(":
            position, value = self._sum(tokens, position + 1, text)
            return self._close(tokens, position, text), value
        if kind != "name":
            raise ModelError(f"{self.where}: can't read {text!r} at {token!r}")
        if position + 1 < len(tokens) and tokens[position + 1][1] == "(":
            return self._call(token.lower(), tokens, position + 2, text)
        return position + 1, self.name(token.lower())

    def _call(self, function, tokens, position, text):
        arguments = []
        while True:
            position, value = self._sum(tokens, position, text)
            arguments.append(value)
            if position < len(tokens) and tokens[position][1] == ",":
                position += 1
                continue
            position = self._close(tokens, position, text)
            break
        if function in RANDOM_FUNCTIONS:
            return position, arguments[0]
        if function in FUNCTIONS and len(arguments) == 1:
            return position, float(FUNCTIONS[function](arguments[0]))
        raise ModelError(f"{self.where}: function {function} in {text!r} is not read")

    def _close(self, tokens, position, text):
        if position >= len(tokens) or tokens[position][1] != ")":
            raise ModelError(f"{self.where}: unbalanced brackets in {text!r}")
        return position + 1


def _split(text: str, operators: str) -> list[tuple[str, str]]:
    """Top-level parts of a stripped expression with the operator before each."""
    depths = _depths(text)
    parts, start, operator = [], 0, ""
    for index, char in enumerate(text):
        if char not in operators or depths[index] != 0 or index == 0:
            continue
        before = text[index - 1]
        # skip a sign that is unary or a number's exponent, and a power's stars
        word = re.search(r"[\w.]*$", text[:index]).group()
        if char in "+-" and (before in "*/(,+-" or _EXPONENT.fullmatch(word)):
            continue
        if char == "*" and "*" in (before, text[index + 1:index + 2]):
            continue
        parts.append((operator, text[start:index]))
        operator, start = char, index + 1
    parts.append((operator, text[start:]))
    return parts


def _bracketed(text: str) -> str | None:
    """The inside of text when one bracket pair encloses all of it."""
    if text.startswith("(") and text.endswith(")"):
        depths = _depths(text)
        if all(depth > 0 for depth in depths[:-1]):
            return text[1:-1]
    return None


# ---- mismatch terms --------------------------------------------------------

def _find_term(text: _ModelText, device: str, parameter: str | None) -> tuple[_Subcircuit, str, str]:
    found = text.subcircuits.get(device.lower())
    if not found:
        raise ModelError(f"{text.where}: no subckt {device}")
    if len(found) > 1:
        raise ModelError(f"{text.where}: subckt {device} is defined {len(found)} times")
    subcircuit = found[0]

    # collect the parameters that draw AGAUSS
    drawn = []
    for card in subcircuit.cards[1:]:
        for name, value in _assignments(card):
            if (parameter is None or name == parameter) and "agauss" in value.lower():
                drawn.append((name, value))
    what = f"parameter {parameter}" if parameter else "parameter"
    if not drawn:
        raise ModelError(f"{text.where}: subckt {device} has no {what} with an AGAUSS term")
    if len(drawn) > 1:
        names = ", ".join(name for name, _ in drawn)
        raise ModelError(f"{text.where}: subckt {device} draws AGAUSS in more than one {what} ({names})")
    return subcircuit, drawn[0][0], drawn[0][1]


def _term(library: Path, section: str, device: str, parameter: str | None, relative: bool) -> _Term:
    """The AGAUSS term of a device's parameter: its coefficient, the
    multiplier under its square root, and the side offsets of its area."""
    text = _model_text(library, section)
    subcircuit, name, value = _find_term(text, device, parameter)
    where = f"{text.where}, subckt {device}, {name}"
    expression = _strip(value)
    while _bracketed(expression) is not None:
        expression = _bracketed(expression)
    unknown = f"{where}: AGAUSS term of unknown form in {value.strip()!r}"
    evaluator = _Evaluator(where, text.parameters, subcircuit.parameters)

    # find the term: base*(1+term), or base+term with the base among its factors
    base, term = None, None
    factors = _split(expression, "*/")
    inside = _bracketed(factors[-1][1]) if relative and len(factors) > 1 and factors[-1][0] == "*" \
        else None
    summands = _split(inside, "+-") if inside else []
    if len(summands) == 2 and summands[0] == ("", "1") and summands[1][0] == "+" \
            and "agauss" in summands[1][1]:
        term = summands[1][1]
    else:
        summands = _split(expression, "+-")
        drawn = [index for index, (_, part) in enumerate(summands) if "agauss" in part]
        if len(drawn) != 1 or summands[drawn[0]][0] not in ("", "+"):
            raise ModelError(unknown)
        term = summands[drawn[0]][1]
        base = "".join(sign + part for index, (sign, part) in enumerate(summands)
                       if index != drawn[0]).lstrip("+")
        if not relative:
            base = None

    # read the factors over one square root
    parts = _split(term, "*/")
    over = [part for operator, part in parts if operator == "/"]
    if len(over) != 1 or not over[0].startswith("sqrt(") or _bracketed(over[0][4:]) is None:
        raise ModelError(unknown)
    coefficient, random, base_found = 1.0, 0, False
    for operator, part in parts:
        if operator == "/":
            continue
        if part.startswith("agauss("):
            arguments = [argument for _, argument in _split(_bracketed(part[6:]) or "", ",")]
            if len(arguments) != 3 or evaluator.expression(arguments[0]) != 0:
                raise ModelError(unknown)
            coefficient *= evaluator.expression(arguments[1]) / evaluator.expression(arguments[2])
            random += 1
        elif base is not None and _bracketed(part) == base:
            base_found = True
        elif "agauss" in part:
            raise ModelError(unknown)
        else:
            coefficient *= evaluator.expression(part)
    if random != 1 or (relative and base is not None and not base_found):
        raise ModelError(unknown)
    if coefficient == 0:
        raise ModelError(f"{where}: the mismatch term is zero in this section")

    # read the sides and the multiplier under the root
    multipliers, offsets = [], {}
    for operator, part in _split(_bracketed(over[0][4:]), "*"):
        if operator not in ("", "*") or not re.fullmatch(r"[a-z_]\w*", part):
            raise ModelError(unknown)
        if part in ("w", "l"):
            offsets[part] = 0.0
            continue
        side = _strip(subcircuit.parameters.get(part, "")) if part not in subcircuit.header else ""
        side = _bracketed(side) or side
        if side[:2] in ("w+", "l+"):
            offsets[side[0]] = evaluator.expression(side[2:])
        else:
            multipliers.append(part)
    if sorted(offsets) != ["l", "w"] or len(multipliers) != 1 or multipliers[0] not in subcircuit.header:
        raise ModelError(f"{where}: can't read the area and multiplier of {over[0]!r}")
    return _Term(abs(coefficient), multipliers[0], offsets, f"{name} = {value.strip()}")


@functools.lru_cache(maxsize=None)
def _mim_term(library: Path, section: str) -> _Term:
    term = _term(library, section, kit.MIM, None, relative=True)

    # check that the term reaches a capacitor card
    text = _model_text(library, section)
    subcircuit = text.subcircuits[kit.MIM][0]
    name = term.expression.split("=", 1)[0].strip()
    if not any(card[0].lower() == "c" and re.search(rf"\b{name}\b", card.lower())
               for card in subcircuit.cards[1:]):
        raise ModelError(f"{text.where}: subckt {kit.MIM}: {name} is on no capacitor card")
    return term


def mim_mismatch(model_set: str | Path = "combined", section: str = "tt_mm") -> MimMismatch:
    """The MiM unit's mismatch coefficient and multiplier in one model set."""
    term = _mim_term(library(model_set).resolve(), section.lower())
    return MimMismatch(100.0 * term.coefficient, term.multiplier, str(model_set),
                       section, term.expression)


def unit_sigma(w_um: float, l_um: float, model_set: str | Path = "combined",
               section: str = "tt_mm") -> float:
    """Relative sigma of one MiM capacitor, coefficient / sqrt(wc lc), where
    wc and lc are the sides plus the offsets the model adds at that section."""
    for name, value in (("w_um", w_um), ("l_um", l_um)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r} is not a positive finite number")
    term = _mim_term(library(model_set).resolve(), section.lower())
    wc, lc = w_um + term.offsets["w"], l_um + term.offsets["l"]
    if wc <= 0 or lc <= 0:
        raise ValueError(f"w = {w_um}, l = {l_um} um leave no area after the model's offsets")
    return term.coefficient / math.sqrt(wc * lc)


@functools.lru_cache(maxsize=None)
def _mos_term(library: Path, section: str, device: str) -> _Term:
    return _term(library, section, device, "delvto", relative=False)


def mos_mismatch(device: str, model_set: str | Path = "combined", section: str = "tt_mm") -> MosMismatch:
    """The threshold mismatch coefficient of a MOS device (its delvto term)
    and the multiplier it divides by."""
    if model_set == "ngspice":
        # Refuse the ngspice set: it draws each bin's vth0 with its own
        # slope parameter, which needs the bin of each w and l.
        raise ModelError("the ngspice set's MOS mismatch (binned vth0_slope terms in libs.ref) "
                         "is not read; use the combined set")
    term = _mos_term(library(model_set).resolve(), section.lower(), device.lower())
    return MosMismatch(term.coefficient, term.multiplier, term.expression)


def multiplier(device: str, model_set: str | Path = "combined") -> str:
    """The instance parameter that the device's mismatch term divides by."""
    if device.lower() == kit.MIM:
        return mim_mismatch(model_set).multiplier
    return mos_mismatch(device, model_set).multiplier
