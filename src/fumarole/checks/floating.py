"""Floating nets of a netlist."""

from __future__ import annotations

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from fumarole import arrays, descriptions
from fumarole import checks
from fumarole.checks import spice_netlist
from fumarole.checks.spice_netlist import Circuit, Element, InputError


@dataclass(frozen=True)
class String:
    """Two MiM units joined top plate to top plate at a net of their own."""
    node: str
    units: tuple[Element, Element]

    @property
    def plates(self) -> tuple[str, str]:
        """The nets of the two outer (met3) plates, sorted."""
        return tuple(sorted(unit.net("c1") for unit in self.units))


def terminals_by_net(circuit: Circuit) -> dict[str, list[tuple[Element, str]]]:
    """(element, terminal) of every terminal on each net."""
    found: dict[str, list[tuple[Element, str]]] = {net: [] for net in circuit.nets()}
    for element in circuit.elements:
        for terminal, net in element.terminals:
            found[net].append((element, terminal))
    return found


def strings(circuit: Circuit) -> list[String]:
    """Nets on exactly two MiM top plates (c0) and on no other device terminal.

    Parasitic capacitors (C elements) may touch the net; a net that is a port
    is no string's middle node.
    """
    found = []
    ports = set(circuit.ports)
    for net, touching in sorted(terminals_by_net(circuit).items()):
        if net in ports or net in spice_netlist.GROUNDS:
            continue
        devices = [(e, t) for e, t in touching if e.letter != "c"]
        if len(devices) == 2 and all(e.is_mim and t == "c0" for e, t in devices):
            found.append(String(net, (devices[0][0], devices[1][0])))
    return found


def dc_groups(circuit: Circuit) -> dict[str, str]:
    """Each net -> one net of its group of nets joined by DC paths."""
    parent = {net: net for net in circuit.nets()}

    def root(net: str) -> str:
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for element in circuit.elements:
        for net in element.joined[1:]:
            parent[root(net)] = root(element.joined[0])
    return {net: root(net) for net in parent}


def without_dc_path(circuit: Circuit) -> set[str]:
    """Nets joined to no port and no ground by any DC path."""
    group = dc_groups(circuit)
    anchored = {group[net] for net in circuit.ports}
    anchored |= {group[net] for net in spice_netlist.GROUNDS if net in group}
    return {net for net in group if group[net] not in anchored}


def describe(touching: list[tuple[Element, str]]) -> str:
    """The terminals on a net, as c3 (1), xm1 (g)."""
    if not touching:
        return "no terminal"
    shown = [f"{e.name} ({t})" for e, t in touching[:6]]
    more = f" and {len(touching) - 6} more" if len(touching) > 6 else ""
    return ", ".join(shown) + more


def dc_path(circuit: Circuit, net: str) -> str:
    """How a net reaches a port or ground: the elements that join it to others."""
    through = [e.name for e in circuit.elements if net in e.joined and len(set(e.joined)) > 1]
    if net in circuit.ports:
        return "is a port of the cell"
    if net in spice_netlist.GROUNDS:
        return "is the ground"
    return "is joined to a port or ground through " + ", ".join(through[:6])


def strings_of(count: int) -> str:
    return f"{count} string" + ("" if count == 1 else "s")


def check(circuit: Circuit, expected: dict[str, tuple[str, str]]) -> tuple[list[str], list[str]]:
    """(progress lines, misses) of one flattened cell against its middle nodes."""
    lines, misses = [], []
    touching = terminals_by_net(circuit)
    floating = without_dc_path(circuit)
    found = {s.node: s for s in strings(circuit) if s.node in floating}
    lines.append(f"{len(circuit.nets())} nets, {len(circuit.elements)} elements, "
                 f"{len(circuit.ports)} ports; {len(floating)} nets without a DC path")

    # every net without a DC path must be a string's middle node
    for net in sorted(floating - set(found)):
        misses.append(f"net {net} has no DC path and is no string's middle node: "
                      f"on {describe(touching[net])}")
    for node, string in sorted(found.items()):
        units = " and ".join(unit.name for unit in string.units)
        lines.append(f"middle node {node}: units {units}, outer plates on "
                     f"{' and '.join(string.plates)}")

    # compare the middle nodes with the description
    if len(found) != len(expected):
        misses.append(f"{len(found)} string middle nodes without a DC path, "
                      f"the description has {len(expected)}")
    kept_names = any(name in touching for name in expected)
    if kept_names:
        for name, plates in sorted(expected.items()):
            if name in found:
                if found[name].plates != tuple(sorted(plates)):
                    misses.append(f"middle node {name} joins {' and '.join(found[name].plates)}, "
                                  f"the description {' and '.join(sorted(plates))}")
            elif name not in touching:
                misses.append(f"middle node {name} of the description is not in the netlist")
            elif name not in floating:
                misses.append(f"middle node {name} has a DC path: it {dc_path(circuit, name)}")
            else:
                misses.append(f"middle node {name} is no string's middle node: "
                              f"on {describe(touching[name])}")
        for name in sorted(set(found) - set(expected)):
            misses.append(f"net {name} is a string's middle node, but none of the description")
    else:
        described = Counter(tuple(sorted(plates)) for plates in expected.values())
        drawn = Counter(string.plates for string in found.values())
        for plates in sorted(set(described) | set(drawn)):
            if described[plates] != drawn[plates]:
                misses.append(f"{strings_of(drawn[plates])} between {' and '.join(plates)}, "
                              f"the description has {described[plates]}")
    return lines, misses


def check_file(path: Path, cell: str, expected: dict[str, tuple[str, str]]) -> tuple[int, list[str]]:
    """(exit code, report lines) of one netlist."""
    print(f"floating: {cell}: reading {path}", flush=True)
    circuit = spice_netlist.read(path).flatten(cell)
    lines, misses = check(circuit, expected)
    return checks.verdict(f"floating: {cell}", lines, misses,
                          f"the {len(expected)} string middle nodes are the only nets without "
                          f"a DC path in {path}", where=str(path))


def description(root: Path, design: str, cell: str) -> arrays.MimArray:
    """The cell's description, loaded from the design's ARRAYS table."""
    try:
        module = descriptions.load_design(root, design)
    except descriptions.DesignError as error:
        raise InputError(f"floating: {error}") from None
    if cell not in module.ARRAYS:
        raise InputError(f"{design} has no array {cell} ({', '.join(module.ARRAYS)})")
    try:
        array = module.ARRAYS[cell]()
        array.validate()
    except arrays.DescriptionError as error:
        raise InputError(f"{design}: {error}") from None
    return array


def main(argv=None) -> int:
    # exit 0 when the middle nodes are the only floating nets, 1 on a miss,
    # 2 when the netlist or the description can't be read
    parser = argparse.ArgumentParser(prog="python -m fumarole.checks.floating",
                                     description="Check that the string middle nodes are the "
                                                 "only nets without a DC path.")
    parser.add_argument("netlist", type=Path, metavar="NETLIST")
    parser.add_argument("--design", required=True, help="description file or design name")
    parser.add_argument("--cell", required=True, help="array cell of the description")
    parser.add_argument("--root", type=Path, default=Path.cwd(), help="project root (default .)")
    args = parser.parse_args(argv)
    try:
        expected = arrays.middle_nodes(description(args.root, args.design, args.cell))
        print(f"floating: {args.cell}: {len(expected)} string middle nodes in {args.design}",
              flush=True)
        code, lines = check_file(args.netlist, args.cell, expected)
    except InputError as error:
        print(f"floating: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
