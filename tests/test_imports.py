"""Imports among the engine's files."""

from __future__ import annotations

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "src" / "fumarole"


def module_names(package: Path) -> dict[str, Path]:
    """Every module of the package by its dotted name."""
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def imports_of(name: str, path: Path, known: dict[str, Path]) -> set[str]:
    """The package's modules that one module imports, inside functions too."""
    tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base
                       for alias in node.names]
        else:
            continue
        found |= {target for target in targets if target in known and target != name}
    return found


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Each circle of the graph once, from its least name."""
    found = []

    # walk from every node, keeping only paths back to a start that is the least name
    def walk(start: str, node: str, path: list[str]) -> None:
        for after in sorted(graph.get(node, ())):
            if after == start:
                found.append(path + [start])
            elif after > start and after not in path:
                walk(start, after, path + [after])

    for start in sorted(graph):
        walk(start, start, [start])
    return found


def package_graph() -> dict[str, set[str]]:
    known = module_names(PACKAGE)
    return {name: imports_of(name, path, known) for name, path in known.items()}


def test_no_circle_among_the_engines_files():
    graph = package_graph()
    print(f"{len(graph)} modules, {sum(len(v) for v in graph.values())} imports among them")
    found = circles(graph)
    for circle in found:
        print("circle: " + " -> ".join(circle))
    assert not found


def test_benches_and_ota_stay_apart():
    graph = package_graph()
    assert "fumarole.cli" not in graph["fumarole.benches"]
    assert "fumarole.benches" not in graph["fumarole.ota"]


def test_a_circle_of_three_is_found_once():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert circles(graph) == [["a", "b", "c", "a"]]


def test_a_chain_has_no_circle():
    assert circles({"a": {"b"}, "b": {"c"}, "c": set()}) == []


def test_a_function_local_import_counts(tmp_path):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "one.py").write_text("def f():\n    from . import two\n")
    (package / "two.py").write_text("from pkg import one\n")
    known = module_names(package)
    graph = {name: imports_of(name, path, known) for name, path in known.items()}
    print(graph)
    assert circles(graph) == [["pkg.one", "pkg.two", "pkg.one"]]


def test_a_garbled_module_fails(tmp_path):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "broken.py").write_text("def f(:\n")
    known = module_names(package)
    with pytest.raises(SyntaxError):
        imports_of("pkg.broken", known["pkg.broken"], known)
