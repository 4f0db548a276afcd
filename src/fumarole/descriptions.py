"""Design description files."""

from __future__ import annotations

import importlib.util
from pathlib import Path
from types import ModuleType


def load(path: str | Path) -> ModuleType:
    """A description file of designs/ (or any *.py) as a module."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: design not found")
    found = importlib.util.spec_from_file_location(f"designs.{path.stem}", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


class DesignError(ValueError):
    """A design that can't be found or has no table of arrays."""


def design_path(root: Path, design: str) -> Path:
    """A design's name in designs/, or the path of a description file."""
    if design.endswith(".py"):
        return (root / design).resolve()
    return root / "designs" / f"{design}.py"


def load_design(root: Path, design: str) -> ModuleType:
    """A design with its ARRAYS table of array descriptions."""
    path = design_path(root, design)
    try:
        module = load(path)
    except FileNotFoundError as error:
        raise DesignError(str(error)) from None
    if not isinstance(getattr(module, "ARRAYS", None), dict):
        raise DesignError(f"{path} has no ARRAYS table of descriptions")
    return module
