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
