"""SKY130 facts."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"

# GDS layer/datatype pairs of sky130 (libs.tech/klayout/tech/sky130A.map).
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "psdm": (94, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "boundary": (235, 4),
}

# Pin purpose of each routing layer: a text here is a port label for Magic
# ("labels MET3PIN port" in sky130A.tech) and a pin shape for the LEF.
PIN_LAYERS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

# Label purpose (text only, not a port).
LABEL_LAYERS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
LEF_LAYER_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3",
                   "met4": "met4", "met5": "met5"}

GRID = 0.005          # manufacturing grid, x.1b "OFFGRID vertex"
DBU = 0.001           # um per database unit


@dataclass(frozen=True)
class Rule:
    name: str         # the rule's name in the deck
    value: float      # um, or um2 for areas
    source: str       # "klayout" or "magic"
    what: str


def _r(name, value, what, source="klayout"):
    return Rule(name, value, source, what)


# Each rule value carries the rule's name as the kit's KLayout deck
# (libs.tech/klayout/drc/sky130A_mr.drc) or Magic's technology file
# (libs.tech/magic/sky130A.tech) spells it, in um.
RULES = {r.name: r for r in [
    # MiM capacitor, capm (89/44)
    _r("capm.1", 1.0, "min. capm width"),
    _r("capm.2a", 0.84, "min. capm spacing"),
    _r("capm.2b", 1.2, "min. spacing between met3 bottom plates"),
    _r("capm.3", 0.14, "min. met3 enclosure of capm"),
    _r("capm.4", 0.14, "min. capm enclosure of via3"),
    _r("capm.5", 0.14, "min. capm spacing to via3"),
    _r("capm.11", 0.5, "min. spacing of capm and met3 not overlapping capm"),
    # Magic's full rules are stricter than the KLayout deck on two MiM spacings.
    _r("capm.11_magic", 1.34, "MiM cap spacing to unrelated metal3 (capm.11)", "magic"),
    _r("capm.8", 0.1, "MiM cap spacing to via2 (capm.8 - via2.4)", "magic"),
    # via3 and the two metals around the MiM
    _r("via3.1_a", 0.2, "min. width of via3"),
    _r("via3.2", 0.2, "min. via3 spacing"),
    _r("via3.4", 0.06, "min. m3 enclosure of via3"),
    _r("via3.5", 0.09, "min. m3 enclosure of via3 of 2 adjacent edges"),
    _r("m3.1", 0.3, "min. m3 width"),
    _r("m3.2", 0.3, "min. m3 spacing"),
    _r("m3.3cd", 0.4, "min. 3um.m3 spacing m3"),
    _r("m3.4", 0.065, "min. m3 enclosure of via2"),
    _r("m3.6", 0.240, "min. m3 area"),
    _r("m4.1", 0.3, "min. m4 width"),
    _r("m4.2", 0.3, "min. m4 spacing"),
    _r("m4.3", 0.065, "min. m4 enclosure of via3"),
    _r("m4.4a", 0.240, "min. m4 area"),
    _r("m4.5ab", 0.4, "min. 3um.m4 spacing m4"),
    # via2, met2, via1, met1 (the dummy ties and the emulator's drive routes)
    _r("via2.1a_a", 0.2, "min. width of via2"),
    _r("via2.2", 0.2, "min. via2 spacing"),
    _r("via2.4", 0.04, "min. m2 enclosure of via2"),
    _r("via2.5", 0.085, "min. m3 enclosure of via2 of 2 adjacent edges"),
    _r("m2.1", 0.14, "min. m2 width"),
    _r("m2.2", 0.14, "min. m2 spacing"),
    _r("m2.4", 0.055, "min. m2 enclosure of via"),
    _r("m2.5", 0.085, "min. m2 enclosure of via of 2 adjacent edges"),
    _r("m2.6", 0.0676, "min. m2 area"),
    _r("via.1a_a", 0.15, "min. width of via"),
    _r("via.2", 0.17, "min. via spacing"),
    _r("via.4a", 0.055, "min. m1 enclosure of 0.15um via"),
    _r("via.5a", 0.085, "min. m1 enclosure of 0.15um via of 2 adjacent edges"),
    _r("m1.1", 0.14, "min. m1 width"),
    _r("m1.2", 0.14, "min. m1 spacing"),
    _r("m1.5", 0.06, "min. m1 enclosure of mcon of 2 adjacent edges"),
    _r("m1.6", 0.083, "min. m1 area"),
    # via4 and met5 (the emulator's top-plate routes)
    _r("via4.1_a", 0.8, "min. width of via4"),
    _r("via4.2", 0.8, "min. via4 spacing"),
    _r("via4.4", 0.19, "min. m4 enclosure of via4"),
    _r("m5.1", 1.6, "min. m5 width"),
    _r("m5.2", 1.6, "min. m5 spacing"),
    _r("m5.3", 0.31, "min. m5 enclosure of via4"),
    _r("m5.4", 4.0, "min. m5 area"),
    # taps (guard rings)
    _r("difftap.1_c", 0.15, "min. tap width in periphery"),
    _r("difftap.3", 0.27, "min. difftap spacing"),
    _r("psdm.1", 0.38, "min. psdm spacing in periphery"),
    _r("psdm.2", 0.38, "min. psdm width in periphery"),
    _r("licon.2", 0.17, "min. licon spacing in periphery"),
    _r("licon.3", 0.17, "min. licon width"),
    _r("licon.7", 0.12, "P-tap overlap of P-tap contact in one direction (licon.7)", "magic"),
    _r("li.1", 0.17, "min. li width"),
    _r("li.3", 0.17, "min. li spacing"),
    _r("li.5", 0.08, "min. li enclosure of licon of 2 adjacent edges"),
    _r("ct.1_a", 0.17, "minimum width of mcon"),
    _r("ct.2", 0.19, "min. mcon spacing"),
    # res_xhigh_po segments: poly under urpm with the poly resistor marker
    _r("urpm.1a", 1.27, "min. rpm width"),
    _r("npc.2", 0.27, "min. npc spacing; npc closer than this is drawn as one"),
    _r("poly.9", 0.48, "Poly resistor spacing to diffusion (poly.9)", "magic"),
    _r("licon.1b_li.5", 0.35, "poly resistor contact width (licon.1b + 2 * li.5)", "magic"),
    _r("licon.1c_li.5", 2.16, "poly contact extends poly resistor (licon.1c + li.5)", "magic"),
    # MOS fingers (Magic's names where its full rules are the stricter)
    _r("difftap.10", 0.18, "N-well overlap of N-tap (diff/tap.10)", "magic"),
    _r("poly.1b", 0.35, "LVT PMOS gate length (poly.1b)", "magic"),
    _r("poly.2", 0.21, "min. poly spacing"),
    _r("licon.5c", 0.06, "diffusion overlap of diffusion contact in one direction (licon.5c)", "magic"),
    _r("licon.8", 0.05, "poly overlap of poly contact (licon.8)", "magic"),
    _r("licon.8a", 0.08, "poly overlap of poly contact in one direction (licon.8a)", "magic"),
    _r("licon.9_psdm.5a", 0.235, "poly contact spacing to P-diffusion (licon.9 + psdm.5a)", "magic"),
]}

# psdm drawn around a guard ring's tap: a design choice, so that a 0.41 um
# tap gives a psdm strip wider than psdm.2 (0.41 + 2 x 0.125 = 0.66 um).
PSDM_ENCLOSURE_OF_TAP = 0.125


def rule(name: str) -> float:
    """The value of a named rule, in um (or um2)."""
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"no rule {name!r} in fumarole.kit") from None


# ---- devices -------------------------------------------------------------

MIM = "sky130_fd_pr__cap_mim_m3_1"      # top plate (capm) first, then met3

# The 2 kohm/sq poly resistor at its narrowest fixed width.  Its least length
# is lmin of sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults in the kit's
# Magic library (libs.tech/magic/sky130A.tcl); the deck states none.
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_0p35"
XHIGH_PO_W = 0.35
XHIGH_PO_L_MIN = 0.5


@dataclass(frozen=True)
class MosDevice:
    """A kit transistor the array compiler draws, with its least finger."""
    kind: str          # "nfet" or "pfet"
    model: str
    w_min: float       # um
    l_min: float       # um
    w_source: str      # where each least value comes from
    l_source: str


MOS_DEVICES = {
    "nfet": MosDevice("nfet", "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15,
                      "diff/tap.2", "the model's shortest bin"),
    "pfet": MosDevice("pfet", "sky130_fd_pr__pfet_01v8_lvt", 0.42, RULES["poly.1b"].value,
                      "diff/tap.2", "poly.1b"),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's files can't be found")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def klayout_deck() -> Path:
    return pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc"


def magic_tech() -> Path:
    return pdk_root() / "libs.tech/magic/sky130A.tech"


def model_library() -> Path:
    return pdk_root() / "libs.tech/combined/sky130.lib.spice"


@dataclass(frozen=True)
class MimModel:
    """The MiM model's area term and width offset at one capacitor corner.

    C = ca (w + dw) (l + dw), w and l in um (models_capacitors.spice).
    """
    corner: str        # "low", "nom" or "high"
    ca_f_per_um2: float
    dw_um: float

    def capacitance(self, w: float, l: float) -> float:
        if w <= 0 or l <= 0:
            raise ValueError(f"MiM sides must be positive, got w={w} l={l}")
        return self.ca_f_per_um2 * (w + self.dw_um) * (l + self.dw_um)


_PARAM = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{([^}]*)\}", re.M)


def _evaluate(expression: str) -> float:
    # corner_factor = 1 in the kit's corner sections; only numbers and + * remain
    text = expression.replace("corner_factor", "1")
    if not re.fullmatch(r"[0-9eE.+\-* ]+", text):
        raise ValueError(f"unexpected MiM parameter expression {expression!r}")
    return float(eval(text, {"__builtins__": {}}, {}))


def mim_model(corner: str = "nom") -> MimModel:
    """Read ca and dw of cap_mim_m3_1 from the kit's parameter file."""
    if corner not in ("low", "nom", "high"):
        raise ValueError(f"capacitor corner must be low, nom or high, got {corner!r}")
    path = pdk_root() / f"libs.tech/combined/continuous/parameters_cap_{corner}.spice"
    text = path.read_text()
    found = {m.group(1): _evaluate(m.group(2)) for m in _PARAM.finditer(text)}
    if set(found) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise ValueError(f"{path}: sw_cap_mim_ca or sw_cap_mim_dw not found")
    # ca is in F/um2 and dw in m (the model adds dw*1e6 to w and l in um)
    return MimModel(corner, found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6)


def steps(value: float, grid: float = GRID) -> int:
    """Whole grid steps nearest to value; an exact half step rounds up."""
    if not math.isfinite(value):
        raise ValueError(f"{value!r} can't be put on the grid")
    # Round half up with a little slack, so that a half step computed two ways
    # (x - 0.075 and x + 0.075 - 0.15) lands on the same side.
    return math.floor(value / grid + 0.5 + 1e-6)


def snap(value: float, grid: float = GRID) -> float:
    """Round to the manufacturing grid."""
    return round(steps(value, grid) * grid, 6)


def snap_up(value: float, grid: float = GRID) -> float:
    """Round up to a multiple of grid."""
    if not math.isfinite(value):
        raise ValueError(f"{value!r} can't be put on the grid")
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def on_grid(value: float, grid: float = GRID) -> bool:
    return abs(value / grid - round(value / grid)) < 1e-6
