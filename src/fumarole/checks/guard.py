"""Guard rings around device arrays."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from fumarole import kit

# Units of one MiM array lie 1.48 um apart in a row (capm.2b plus two capm.3)
# and up to 4.6 um across a channel (a rectangle's row), so shapes closer than
# this belong to one array, unless a tap runs between them.
GROUP_DISTANCE = 6.0
# Every part of a ring lies within this distance of a licon on it.
CONTACT_REACH = 1.0
# Ring-layer shapes this close to a region count as lying around it.
AROUND_SEARCH = 10.0
CIRCLE_POINTS = 64

GDS_HEADER = b"\x00\x06\x00\x02"      # first record of a GDS stream: HEADER, INT2

# (via, conductors under it, conductor over it).  Taps are split by implant,
# so an abutting tap of the other type is no joint.  licon also lands on device
# diffusion (sd) and poly, which join li shapes as well.  via3 is split by capm.
CONDUCTORS = ["ptap", "ntap", "tap", "sd", "poly", "li", "met1", "met2", "met3", "capm", "met4", "met5"]
VIAS = [
    ("licon", ("ptap", "ntap", "tap", "sd", "poly"), "li"),
    ("mcon", ("li",), "met1"),
    ("via1", ("met1",), "met2"),
    ("via2", ("met2",), "met3"),
    ("via3_off_capm", ("met3",), "met4"),   # via3 NOT capm joins met3 and met4
    ("via3_on_capm", ("capm",), "met4"),    # via3 over capm lands on the top plate
    ("via4", ("met4",), "met5"),
]


class InputError(Exception):
    """The file can't be checked at all (exit 2)."""


@dataclass
class DeviceRegion:
    kind: str                 # "MiM", "n-device", "p-device" or "resistor"
    shapes: db.Region         # dbu

    @property
    def ring_type(self) -> str:
        return "n+" if self.kind == "p-device" else "p+"


@dataclass
class Verdict:
    region: DeviceRegion
    misses: list[str] = field(default_factory=list)
    summary: str = ""


class Layers:
    """Flat, merged shapes and texts of the top cell, by kit layer name."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self._regions: dict[str, db.Region] = {}

    def region(self, name: str) -> db.Region:
        if name not in self._regions:
            index = self.layout.find_layer(*kit.LAYERS[name])
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.top.begin_shapes_rec(index)).merged()
            self._regions[name] = region
        return self._regions[name]

    def texts(self, metal: str) -> db.Texts:
        texts = db.Texts()
        for table in (kit.PIN_LAYERS, kit.LABEL_LAYERS):
            index = self.layout.find_layer(*table[metal])
            if index is not None:
                texts += db.Texts(self.top.begin_shapes_rec(index))
        return texts

    def to_dbu(self, um: float) -> int:
        return round(um / self.dbu)

    def where(self, box: db.Box) -> str:
        c = box.center()
        return f"({c.x * self.dbu:.2f}, {c.y * self.dbu:.2f}) um"


def read_top(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        with path.open("rb") as f:
            head = f.read(4)
    except OSError as e:
        raise InputError(f"{path}: can't be read: {e}") from None
    if head != GDS_HEADER:
        raise InputError(f"{path}: not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise InputError(f"{path}: unreadable as GDS: {e}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise InputError(f"{path}: needs one top cell, has {len(tops)} ({names})")
    return layout, tops[0]


def group(shapes: db.Region, distance: int, taps: db.Region) -> list[db.Region]:
    """Shapes closer than `distance` (dbu) to each other, as one region each.

    The grouping never reaches across a tap, so two arrays in rings of their
    own stay two regions however close they lie.
    """
    shapes = shapes.merged()
    clusters = (shapes.sized(distance // 2 + 1) - taps).merged()
    groups: list[db.Region] = []
    for cluster in clusters.each():
        members = shapes.overlapping(db.Region(cluster))
        if members.is_empty():
            continue
        # a shape cut by a tap lies in two clusters: they are one group
        for other in [g for g in groups if g.overlapping(members).count()]:
            groups.remove(other)
            members = (members + other).merged()
        groups.append(members)
    return sorted(groups, key=lambda g: (g.bbox().left, g.bbox().bottom))


# Device regions are capm (MiM), diff AND poly (MOS gates: n-type outside
# nwell, p-type inside) and poly under the resistor marker (res_xhigh_po
# bodies), each grouped into arrays by GROUP_DISTANCE.
def device_regions(layers: Layers) -> list[DeviceRegion]:
    distance = layers.to_dbu(GROUP_DISTANCE)
    taps = layers.region("tap")
    found = [DeviceRegion("MiM", g) for g in group(layers.region("capm"), distance, taps)]
    gates = layers.region("diff") & layers.region("poly")
    nwell = layers.region("nwell")
    for kind, typed in (("n-device", gates - nwell), ("p-device", gates & nwell)):
        for g in group(typed, distance, taps):
            # the region is the gates with their diffusions
            found.append(DeviceRegion(kind, (g + layers.region("diff").overlapping(g)).merged()))
    bodies = layers.region("poly") & layers.region("polyres")
    found += [DeviceRegion("resistor", g) for g in group(bodies, distance, taps)]
    return found


# A region is guarded when a merged polygon of its ring layer has a hole
# holding the whole region, the innermost such ring being its own.  p+ tap is
# tap AND psdm NOT nwell, n+ tap is tap AND nsdm AND nwell.
def ring_layers(layers: Layers) -> dict[str, db.Region]:
    tap, nwell = layers.region("tap"), layers.region("nwell")
    return {
        "p+": ((tap & layers.region("psdm")) - nwell).merged(),
        "n+": (tap & layers.region("nsdm") & nwell).merged(),
    }


def holding_rings(region: DeviceRegion, ring_layer: db.Region) -> list[tuple[float, db.Polygon]]:
    """(hole area, ring polygon) of every ring-layer polygon with a hole holding the region."""
    bbox = region.shapes.bbox()
    held = []
    for polygon in ring_layer.each():
        if not bbox.inside(polygon.bbox()):
            continue
        for i in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(i)))
            if (region.shapes - db.Region(hole)).is_empty():
                held.append((hole.area(), polygon))
    return held


def lies_around(region: DeviceRegion, ring_layer: db.Region, search: int) -> bool:
    """Ring-layer shapes near the region reach past it on all four sides."""
    bbox = region.shapes.bbox()
    near = ring_layer.interacting(db.Region(bbox.enlarged(search, search)))
    if near.is_empty():
        return False
    if any(bbox.inside(p.bbox()) for p in near.each()):
        return True
    span = near.bbox()
    return (span.left < bbox.left and span.right > bbox.right
            and span.bottom < bbox.bottom and span.top > bbox.top)


def uncovered_by_contacts(ring: db.Region, licon: db.Region, reach: int) -> db.Region:
    """The parts of the ring farther than `reach` (dbu) from every licon on it."""
    on_ring = licon.overlapping(ring)
    if on_ring.is_empty():
        return ring.dup()
    # a polygon inscribed in the circle: what it covers is within reach
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), CIRCLE_POINTS)
    covered = on_ring.minkowski_sum(circle).merged()
    return ring - covered


def flood_texts(layers: Layers, ring: db.Region) -> set[str]:
    """Texts on the pin and label layers of every metal the ring's tap reaches."""
    tap, psdm, nsdm = layers.region("tap"), layers.region("psdm"), layers.region("nsdm")
    conductors = {
        "ptap": (tap & psdm).merged(),
        "ntap": ((tap & nsdm) - psdm).merged(),
        "tap": (tap - psdm - nsdm).merged(),
        "sd": (layers.region("diff") - layers.region("poly")).merged(),
        # a poly resistor's body, under its marker, joins no nets
        "poly": layers.region("poly") - layers.region("polyres"),
        **{name: layers.region(name)
           for name in ("li", "met1", "met2", "met3", "capm", "met4", "met5")},
    }
    via3, capm = layers.region("via3"), layers.region("capm")
    vias = {
        "licon": layers.region("licon"),
        "mcon": layers.region("mcon"),
        "via1": layers.region("via1"),
        "via2": layers.region("via2"),
        "via3_off_capm": via3 - capm,
        "via3_on_capm": via3 & capm,
        "via4": layers.region("via4"),
    }
    reached = {name: conductors[name].overlapping(ring) for name in ("ptap", "ntap", "tap")}
    reached.update({name: db.Region() for name in CONDUCTORS if name not in reached})
    changed = True
    while changed:
        changed = False
        for via_name, under, over in VIAS:
            joined = under + (over,)
            landed = db.Region()
            for name in joined:
                if not reached[name].is_empty():
                    landed += vias[via_name].overlapping(reached[name])
            if landed.is_empty():
                continue
            for name in joined:
                grown = conductors[name].overlapping(reached[name] + landed)
                if grown.count() > reached[name].count():
                    reached[name] = grown
                    changed = True
    names = set()
    for metal in kit.METALS:
        if reached[metal].is_empty():
            continue
        for text in layers.texts(metal).interacting(reached[metal]).each():
            names.add(text.string)
    return names


def judge(region: DeviceRegion, layers: Layers, rings: dict[str, db.Region], nets: dict[str, str]) -> Verdict:
    verdict = Verdict(region)
    bbox = region.shapes.bbox()
    where = layers.where(bbox)
    ring_type = region.ring_type
    held = holding_rings(region, rings[ring_type])
    if not held:
        if lies_around(region, rings[ring_type], layers.to_dbu(AROUND_SEARCH)):
            verdict.misses.append(f"guard ring open around {region.kind} region at {where}")
        else:
            hint = ""
            if holding_rings(region, layers.region("tap")):
                needed = "an n+ tap ring in n-well" if ring_type == "n+" else "a p+ tap ring outside n-well"
                hint = f" (a tap ring lies around it, but not {needed})"
            verdict.misses.append(f"guard ring missing around {region.kind} region at {where}{hint}")
        return verdict
    _, polygon = min(held, key=lambda h: h[0])
    ring = db.Region(polygon)
    bare = uncovered_by_contacts(ring, layers.region("licon"), layers.to_dbu(CONTACT_REACH))
    if not bare.is_empty():
        worst = max(bare.each(), key=lambda p: p.area())
        verdict.misses.append(
            f"guard ring without contacts along its whole length around {region.kind} region at "
            f"{where}: no licon within {CONTACT_REACH} um near {layers.where(worst.bbox())}")
    expected = nets[ring_type]
    names = flood_texts(layers, ring)
    if names != {expected}:
        if not names:
            on = "on no labelled net"
        elif len(names) == 1:
            on = f"on net {next(iter(names))}, not {expected}"
        else:
            on = f"on nets {', '.join(sorted(names))} (shorted), not {expected} alone"
        verdict.misses.append(f"guard ring {on}, around {region.kind} region at {where}")
    if not verdict.misses:
        w, h = bbox.width() * layers.dbu, bbox.height() * layers.dbu
        verdict.summary = (f"{region.kind} region at {where}, {w:.2f} x {h:.2f} um: "
                           f"closed {ring_type} ring on {expected}, contacts along")
    return verdict


def _count(n: int) -> str:
    return f"{n} device region{'' if n == 1 else 's'}"


def check_file(path: Path, p_net: str = "vssa", n_net: str = "vdda") -> tuple[int, list[str]]:
    """(exit code, report lines) of one GDS file."""
    layout, top = read_top(path)
    layers = Layers(layout, top)
    regions = device_regions(layers)
    cell = top.name
    if not regions:
        return 1, [f"guard: {cell}: no device region (capm, or diff AND poly) in {path}: "
                   f"nothing to guard means a wrong input"]
    rings = ring_layers(layers)
    nets = {"p+": p_net, "n+": n_net}
    lines, failed = [], 0
    for region in regions:
        verdict = judge(region, layers, rings, nets)
        if verdict.misses:
            failed += 1
            lines += [f"guard: {cell}: {miss}" for miss in verdict.misses]
        else:
            lines.append(f"guard: {cell}: {verdict.summary}")
    if failed:
        lines.append(f"guard: {cell}: FAIL: {failed} of {_count(len(regions))} not guarded")
        return 1, lines
    lines.append(f"guard: {cell}: PASS: {_count(len(regions))} guarded")
    return 0, lines


def main(argv=None) -> int:
    # exit 0 when every region is guarded, 1 on a miss (a file with no device
    # region is one), 2 when a file is missing or is no GDS
    parser = argparse.ArgumentParser(prog="python -m fumarole.checks.guard",
                                     description="Check the guard ring around every device "
                                                 "array of GDS files.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    parser.add_argument("--p-net", default="vssa", help="net of the p+ tap rings (default vssa)")
    parser.add_argument("--n-net", default="vdda", help="net of the n+ tap rings (default vdda)")
    args = parser.parse_args(argv)
    status = 0
    for path in args.files:
        try:
            code, lines = check_file(path, args.p_net, args.n_net)
        except InputError as e:
            print(f"guard: {e}", file=sys.stderr)
            status = 2
            continue
        print("\n".join(lines))
        status = max(status, code)
    return status


if __name__ == "__main__":
    sys.exit(main())
