"""Command line: `fumarole build` writes every view of the designs into build/."""

from __future__ import annotations

import argparse
import importlib.util
import sys
from pathlib import Path

from . import arrays, layout, netlist, views


def load_design(root: Path, name: str):
    path = root / "designs" / f"{name}.py"
    if not path.is_file():
        raise SystemExit(f"fumarole: design {path} not found")
    spec = importlib.util.spec_from_file_location(f"designs.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_array(root: Path, out: Path, design: str, cell: str, module=None) -> None:
    module = module or load_design(root, design)
    description = module.ARRAYS[cell]()
    placement = arrays.place(description)
    drawing = layout.draw_mim_array(placement)
    generator = f"fumarole.arrays from designs/{design}.py"
    for sub in ("spice", "gds", "lef"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{cell}.spice").write_text(netlist.mim_array_spice(placement, generator))
    layout.write_gds(drawing, out / "gds" / f"{cell}.gds")
    (out / "lef" / f"{cell}.lef").write_text(views.lef_text(drawing, generator))
    units = len(placement.devices)
    x1, y1, x2, y2 = drawing.bbox()
    print(f"{cell}: {units} MiM devices, {placement.rows} x {placement.cols} core, "
          f"{x2 - x1:.2f} x {y2 - y1:.2f} um = {(x2 - x1) * (y2 - y1):.0f} um2")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="fumarole")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write every view into build/")
    b.add_argument("--root", default=".")
    b.add_argument("--out", default="build")
    b.add_argument("--design", default="integrator")
    b.add_argument("cells", nargs="*", help="cells to build (default: all of the design)")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    if args.command == "build":
        module = load_design(root, args.design)
        for cell in args.cells or list(module.ARRAYS):
            build_array(root, Path(args.out), args.design, cell, module)
    return 0


if __name__ == "__main__":
    sys.exit(main())
