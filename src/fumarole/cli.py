"""fumarole command line."""

from __future__ import annotations

import argparse
import importlib.util
import sys
from pathlib import Path

from . import arrays, layout, netlist, views


def design_path(root: Path, design: str) -> Path:
    """A design's name in designs/, or the path of a description file."""
    if design.endswith(".py"):
        return (root / design).resolve()
    return root / "designs" / f"{design}.py"


def load_design(root: Path, design: str):
    path = design_path(root, design)
    if not path.is_file():
        raise SystemExit(f"fumarole: design {path} not found")
    spec = importlib.util.spec_from_file_location(f"designs.{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not isinstance(getattr(module, "ARRAYS", None), dict):
        raise SystemExit(f"fumarole: {path} has no ARRAYS table of descriptions")
    return module


def build_array(root: Path, out: Path, design: str, cell: str, module=None) -> None:
    module = module or load_design(root, design)
    if cell not in module.ARRAYS:
        raise SystemExit(f"fumarole: {design} has no array {cell} ({' '.join(module.ARRAYS)})")
    description = module.ARRAYS[cell]()
    placement = arrays.place(description)
    drawing = layout.draw_mim_array(placement)
    path = design_path(root, design)
    shown = path.relative_to(root) if path.is_relative_to(root) else path
    generator = f"fumarole.arrays from {shown}"

    # write the three views
    for sub in ("spice", "gds", "lef"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{cell}.spice").write_text(netlist.mim_array_spice(placement, generator))
    layout.write_gds(drawing, out / "gds" / f"{cell}.gds")
    (out / "lef" / f"{cell}.lef").write_text(views.lef_text(drawing, generator))

    # report the array
    x1, y1, x2, y2 = drawing.bbox()
    print(f"{cell}: {len(placement.devices)} MiM devices, {placement.rows} x {placement.cols} core, "
          f"unit {placement.a:.2f} um, {x2 - x1:.2f} x {y2 - y1:.2f} um = {(x2 - x1) * (y2 - y1):.0f} um2")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="fumarole")
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("build", help="write every view into build/")
    b.add_argument("--root", default=".")
    b.add_argument("--out", default="build")
    b.add_argument("--design", default="integrator",
                   help="a design of designs/, or a description file (*.py)")
    b.add_argument("cells", nargs="*", help="cells to build (default: all of the design)")
    args = parser.parse_args(argv)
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
