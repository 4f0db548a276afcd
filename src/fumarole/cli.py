"""fumarole command line."""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from . import arrays, descriptions, layout, netlist, views


def load_design(root: Path, design: str):
    try:
        return descriptions.load_design(root, design)
    except descriptions.DesignError as error:
        raise SystemExit(f"fumarole: {error}") from None


def array_generator(root: Path, design: str) -> str:
    path = descriptions.design_path(root, design)
    shown = path.relative_to(root) if path.is_relative_to(root) else path
    return f"fumarole.arrays from {shown}"


def compile_views(description, generator: str):
    """(drawing, SPICE text, report line) of one array description of any unit kind."""
    if isinstance(description, arrays.MimArray):
        placement = arrays.place(description)
        drawing = layout.draw_mim_array(placement)
        x1, y1, x2, y2 = drawing.bbox()
        line = (f"{description.cell}: {len(placement.devices)} MiM devices, {placement.rows} x "
                f"{placement.cols} core, unit {placement.a:.2f} um, {x2 - x1:.2f} x {y2 - y1:.2f} um "
                f"= {(x2 - x1) * (y2 - y1):.0f} um2")
        return drawing, netlist.mim_array_spice(placement, generator), line

    # take the other unit kinds from their own compilers
    from . import mos, mos_layout, resistors
    if isinstance(description, mos.MosArray):
        return mos_layout.views(description, generator)
    if isinstance(description, resistors.ResistorChain):
        return resistors.views(description, generator)
    raise arrays.DescriptionError(f"{description!r} is no array description")


def build_array(root: Path, out: Path, design: str, cell: str, module=None) -> None:
    module = module or load_design(root, design)
    if cell not in module.ARRAYS:
        raise SystemExit(f"fumarole: {design} has no array {cell} ({' '.join(module.ARRAYS)})")
    drawing, spice_text, line = compile_views(module.ARRAYS[cell](), array_generator(root, design))

    # write the three views
    for sub in ("spice", "gds", "lef"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{cell}.spice").write_text(spice_text)
    layout.write_gds(drawing, out / "gds" / f"{cell}.gds")
    (out / "lef" / f"{cell}.lef").write_text(views.lef_text(drawing, array_generator(root, design)))
    print(line)


def size(design: str, tables: Path, out: Path) -> int:
    """Size one OTA; write its description and report."""
    from . import devices, ota, ota_cell, simulate
    try:
        sizing = ota.size(design, tables)
        corners = simulate.corners()
        text = ota.report(sizing, corners)
    except (ota_cell.SizingError, devices.DeviceError, simulate.SimulationError) as error:
        raise SystemExit(f"fumarole: {error}") from None

    # add the gain spread of the integrator's drawn capacitor array
    if design == "integrator":
        from . import models, spread
        try:
            text += spread.report(load_design(Path(".").resolve(), "integrator").ARRAYS["cfb_array"]())
        except (arrays.DescriptionError, models.ModelError, ValueError) as error:
            raise SystemExit(f"fumarole: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    cell = sizing.description.cell
    (out / f"{cell}.json").write_text(ota_cell.to_json(sizing.description))
    (out / f"{cell}.txt").write_text(text)
    print(text, end="")
    print(f"wrote {out / (cell + '.json')} and {out / (cell + '.txt')}")
    return 0


def size_switches_of(module, cell, stem: str, tables: Path, out: Path) -> int:
    """Size a cell's switches with its sizing module; write its description
    (through its cell module) and report as build/sizing/STEM.json and STEM.txt."""
    from . import devices, simulate
    try:
        sizing = module.size(tables)
        text = module.report(sizing, simulate.corners())
    except (cell.SizingError, devices.DeviceError, simulate.SimulationError) as error:
        raise SystemExit(f"fumarole: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{stem}.json").write_text(cell.to_json(sizing.description))
    (out / f"{stem}.txt").write_text(text)
    print(text, end="")
    print(f"wrote {out / (stem + '.json')} and {out / (stem + '.txt')}")
    return 0


def described_cell(path: str) -> str | None:
    """The cell a description file names, or None where it names none."""
    try:
        data = json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None
    return data.get("cell") if isinstance(data, dict) else None


def netlist_cmfb(root: Path, description: str, out: Path) -> int:
    """The SC CMFB's netlist, its capacitor array placed from designs/integrator.py."""
    from . import cmfb_cell
    try:
        d, placement = cmfb_cell.netlist_file(description, out, root)
    except (cmfb_cell.SizingError, arrays.DescriptionError) as error:
        raise SystemExit(f"fumarole: {error}") from None
    print(f"{d.cell}: {len(d.transistors)} transistors, {d.caps} with "
          f"{len(placement.devices)} MiM -> {out}")
    return 0


def netlist_integrator(root: Path, description: str, out: Path) -> int:
    """The integrator's netlist from designs/integrator.py and its switches' sizes."""
    from . import integrator, switches
    try:
        sizes = switches.from_json(description)
        text = integrator.spice(load_design(root, "integrator"), sizes,
                                "fumarole netlist (src/fumarole/integrator.py) from "
                                "designs/integrator.py and designs/cds_switches.json")
    except (switches.SizingError, integrator.NetlistError, arrays.DescriptionError) as error:
        raise SystemExit(f"fumarole: {error}") from None
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{sizes.cell}: {text.count(chr(10) + 'x')} instances -> {out}")
    return 0


def draw_cell(root: Path, description: str, out: Path) -> int:
    """The drawn netlist, GDS and LEF of the OTA or the CMFB."""
    from . import cmfb_cell, cmfb_layout, ota_cell, ota_layout
    cell = described_cell(description)
    try:
        if cell == "cmfb":
            d = cmfb_cell.from_json(description)
            paths = cmfb_layout.write(d, out, root)
        else:
            d = ota_cell.from_json(description)
            paths = ota_layout.write(d, out)
    except (ota_cell.SizingError, cmfb_cell.SizingError, arrays.DescriptionError,
            layout.LayoutError) as error:
        raise SystemExit(f"fumarole: {error}") from None
    x1, y1, x2, y2 = layout_size(paths[1])
    print(f"{d.cell}: {x2 - x1:.2f} x {y2 - y1:.2f} um = {(x2 - x1) * (y2 - y1):.0f} um2 -> "
          f"{', '.join(str(p) for p in paths)}")
    return 0


def layout_size(path: Path) -> tuple[float, float, float, float]:
    import klayout.db as db
    drawn = db.Layout()
    drawn.read(str(path))
    box = drawn.top_cell().bbox()
    return box.left * drawn.dbu, box.bottom * drawn.dbu, box.right * drawn.dbu, box.top * drawn.dbu


def main(argv=None) -> int:
    # hand agree its own options
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["agree"]:
        from .checks import agree
        return agree.main(argv[1:])

    parser = argparse.ArgumentParser(prog="fumarole")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write every view into build/")
    b.add_argument("--root", default=".")
    b.add_argument("--out", default="build")
    b.add_argument("--design", default="integrator",
                   help="a design of designs/, or a description file (*.py)")
    b.add_argument("cells", nargs="*", help="cells to build (default: all of the design)")
    s = sub.add_parser("size", help="size an OTA or the CMFB and print its report")
    s.add_argument("design", help="integrator, ota2, cmfb, switches, or an OTA specification "
                   "(*.toml) of specs/ota2.toml's form")
    s.add_argument("--tables", default="build/devices")
    s.add_argument("--out", default="build/sizing")
    sub.add_parser("agree", help="the engine's predictions against ngspice, as one table "
                   "(its options: fumarole agree --help)", add_help=False)
    p = sub.add_parser("predict", help="predict an OTA's figures at every corner from its description")
    p.add_argument("description")
    p.add_argument("--pair-fingers", type=int, help="predict with the input pair at this finger count")
    p.add_argument("--spec", help="the OTA specification (*.toml) of a description sized from a file")
    n = sub.add_parser("netlist", help="write an OTA's or the CMFB's subcircuit from its description")
    n.add_argument("description")
    n.add_argument("--out", required=True)
    d = sub.add_parser("layout", help="draw the OTA or the CMFB from its description: the drawn "
                       "netlist, GDS and LEF under --out")
    d.add_argument("description")
    d.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    if args.command == "layout":
        return draw_cell(Path(".").resolve(), args.description, Path(args.out))
    if args.command == "size" and args.design == "switches":
        from . import switches
        return size_switches_of(switches, switches, "cds_switches", Path(args.tables), Path(args.out))
    if args.command == "size" and args.design == "cmfb":
        from . import cmfb, cmfb_cell
        return size_switches_of(cmfb, cmfb_cell, "cmfb", Path(args.tables), Path(args.out))
    if args.command == "size":
        return size(args.design, Path(args.tables), Path(args.out))
    if args.command == "predict":
        from . import devices, ota, ota_cell, ota_prediction, simulate
        try:
            description = ota_cell.from_json(args.description)
            if args.pair_fingers is not None:
                description = ota_cell.with_pair_fingers(description, args.pair_fingers)
                ota_cell.validate(description)
            print(f"{description.cell}: input pair at {description.transistor('pair_p').fingers} fingers")
            found = ota.predictions(description, simulate.corners(), spec=args.spec)
            print(ota_prediction.prediction_table(description, found), end="")
        except (ota_cell.SizingError, devices.DeviceError, simulate.SimulationError) as error:
            raise SystemExit(f"fumarole: {error}") from None
        return 0
    if args.command == "netlist" and described_cell(args.description) == "cds_integrator":
        return netlist_integrator(Path(".").resolve(), args.description, Path(args.out))
    if args.command == "netlist" and described_cell(args.description) == "cmfb":
        return netlist_cmfb(Path(".").resolve(), args.description, Path(args.out))
    if args.command == "netlist":
        from . import ota_cell
        try:
            description = ota_cell.from_json(args.description)
        except ota_cell.SizingError as error:
            raise SystemExit(f"fumarole: {error}") from None
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(ota_cell.spice(description))
        print(f"{description.cell}: {len(description.transistors)} transistors, "
              f"{len(description.capacitors)} MiM, {len(description.resistors)} resistors -> {args.out}")
        return 0
    root = Path(args.root).resolve()
    if args.command == "build":
        module = load_design(root, args.design)
        try:
            for cell in args.cells or list(module.ARRAYS):
                build_array(root, Path(args.out), args.design, cell, module)
        except (arrays.DescriptionError, layout.LayoutError) as error:
            raise SystemExit(f"fumarole: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
