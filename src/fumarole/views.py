"""LEF views."""

from __future__ import annotations

from collections import defaultdict
from pathlib import Path

import jinja2

from . import kit
from .layout import Drawing

TEMPLATES = Path(__file__).with_name("templates")

GROUND_NETS = {"vssa", "vss", "gnd"}
POWER_NETS = {"vdda", "vdd"}


def _rects(region, dbu):
    return [(b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
            for b in sorted((p.bbox() for p in region.decompose_trapezoids_to_region().each()),
                            key=lambda b: (b.bottom, b.left))]


def lef_text(drawing: Drawing, generator: str) -> str:
    """Pins are the pin boxes of the drawing; every other piece of metal on a
    routing layer is an obstruction, so all metal is under a PIN or OBS."""
    import klayout.db as db
    scale = round(1 / kit.DBU)

    def box(x1, y1, x2, y2):
        return db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))

    pin_regions: dict[str, db.Region] = defaultdict(db.Region)
    pins: dict[str, dict[str, db.Region]] = defaultdict(lambda: defaultdict(db.Region))
    for p in drawing.pins:
        pins[p.net][p.layer].insert(box(p.x1, p.y1, p.x2, p.y2))
        pin_regions[p.layer].insert(box(p.x1, p.y1, p.x2, p.y2))
    obs = []
    for layer in kit.METALS:
        region = db.Region()
        for s in drawing.shapes:
            if s.layer == layer:
                region.insert(box(s.x1, s.y1, s.x2, s.y2))
        region.merge()
        rest = region - pin_regions[layer]
        if not rest.is_empty():
            obs.append((kit.LEF_LAYER_NAMES[layer], _rects(rest, kit.DBU)))
    pin_list = []
    for net in sorted(pins):
        layers = [(kit.LEF_LAYER_NAMES[layer], _rects(region.merged(), kit.DBU))
                  for layer, region in sorted(pins[net].items())]
        use = "GROUND" if net in GROUND_NETS else "POWER" if net in POWER_NETS else "SIGNAL"
        pin_list.append({"net": net, "use": use, "layers": layers})
    x1, y1, x2, y2 = drawing.bbox()
    if abs(x1) > 1e-9 or abs(y1) > 1e-9:
        raise ValueError(f"{drawing.cell}: drawing not at the origin ({x1}, {y1})")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), keep_trailing_newline=True)
    return env.get_template("macro.lef.j2").render(
        cell=drawing.cell, generator=generator, width=x2, height=y2, pins=pin_list, obs=obs)
