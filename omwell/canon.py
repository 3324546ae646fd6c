"""One canonical form of an extracted netlist, so that every simulation of a cell reads the
same text whatever form klayout-pex returned it in.

klayout-pex returns one layout's netlist in several forms: its elements in another order,
its unnamed nets under other numbers (`$10`, `VSS.$9.Metal2`), a transistor's source and
drain (with their areas and perimeters) swapped, the subckt's ports in another order.
ngspice's results follow the netlist's order in their last digits, which is enough to move
a printed Liberty value. The canonical form:

- ports in the order of the cell's CDL;
- every other node named from the circuit itself: the nets are told apart by colour
  refinement from the ports outward (a node's colour is its schematic net's name, then again
  and again the multiset of the elements it touches, each with its model, its values and the
  colours at its other terminals); where nodes still tie, each is tried in turn and the
  smallest text kept. A node is then named `<schematic net>.<k>` (`n.<k>` for nets the
  schematic does not name), k counted in colour order;
- a transistor's source and drain, and a resistor's or capacitor's two ends, in node order
  (the areas and perimeters go with their terminal); elements sorted and numbered per kind.

    python -m omwell.canon NETLIST.spice CELL.cdl [--out FILE]
"""
from __future__ import annotations

import argparse
import hashlib
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bounds

# per device kind: which node positions may be exchanged, and the parameters that travel
# with each of them (kpex's MOSFETs: drain gate source bulk; as/ps with the source)
MOS_PAIR = (0, 2)
MOS_SIDE = {0: ("ad", "pd"), 2: ("as", "ps")}


class CanonError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    kind: str  # the name's first letter: X, R or C
    nodes: tuple[str, ...]
    model: str  # X: the device model; R and C: ""
    values: tuple[str, ...]  # X: key=value words; R and C: the value


def _statements(text: str, path: Path) -> list[tuple[int, str]]:
    """(line number, statement) with continuation lines joined; comments dropped."""
    out: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise CanonError(f"{path}:{number}: a continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:].strip())
        else:
            out.append((number, stripped))
    return out


def parse(text: str, path: Path, cell: str) -> tuple[list[str], list[Element]]:
    """The subckt's ports and elements. Anything else than X (a MOSFET: four nodes, a model
    and key=value words), R and C (two nodes and a value) inside it is an error."""
    ports: list[str] | None = None
    elements: list[Element] = []
    ended = False
    for number, statement in _statements(text, path):
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None or len(words) < 2 or words[1] != cell:
                raise CanonError(f"{path}:{number}: expected one .SUBCKT {cell}, found {statement[:60]!r}")
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif ports is None or ended:
            raise CanonError(f"{path}:{number}: {statement[:60]!r} outside .SUBCKT {cell}")
        elif head[0] == "x":
            keys = [i for i, w in enumerate(words) if "=" in w]
            first = keys[0] if keys else len(words)
            if first != 6 or keys != list(range(6, len(words))):
                raise CanonError(f"{path}:{number}: a device is four nodes, a model and key=value "
                                 f"words: {statement[:80]!r}")
            elements.append(Element("X", tuple(words[1:5]), words[5], tuple(words[6:])))
        elif head[0] in "rc":
            if len(words) != 4:
                raise CanonError(f"{path}:{number}: a resistor or capacitor is two nodes and a value: "
                                 f"{statement[:80]!r}")
            elements.append(Element(head[0].upper(), tuple(words[1:3]), "", (words[3],)))
        else:
            raise CanonError(f"{path}:{number}: an element of a kind this form does not know: {statement[:60]!r}")
    if ports is None or not ended:
        raise CanonError(f"{path}: no complete .SUBCKT {cell} ... .ENDS")
    return ports, elements


def _hash(*parts) -> str:
    return hashlib.blake2b(repr(parts).encode(), digest_size=12).hexdigest()


def _params(element: Element) -> dict[str, str]:
    return dict(w.split("=", 1) for w in element.values)


def _roles(element: Element) -> tuple[str, tuple[str, ...]]:
    """The element's own signature and each terminal's role. Terminals that may be
    exchanged share a role but for the values that travel with them."""
    if element.kind == "X":
        params = _params(element)
        side = {k for keys in MOS_SIDE.values() for k in keys}
        own = _hash("X", element.model, sorted((k, v) for k, v in params.items() if k not in side))
        # a side's role: its area and perimeter, not their names (which change with the side)
        roles = tuple("sd " + " ".join(params.get(k, "") for k in MOS_SIDE[i]) if i in MOS_SIDE
                      else ("g", "", "", "b")[i] for i in range(4))
        return own, roles
    return _hash(element.kind, element.values), ("t", "t")


def _base(node: str) -> str:
    """The schematic net a kpex node belongs to ('A.P0.GatPoly' -> 'A'); '' when unnamed."""
    base = node.split(".")[0]
    return "" if base.lstrip("\\").startswith("$") else base


class _Graph:
    def __init__(self, ports: list[str], elements: list[Element]):
        self.ports = ports
        self.nodes = sorted({n for e in elements for n in e.nodes} | set(ports))
        self.index = {n: i for i, n in enumerate(self.nodes)}
        self.signatures = [_roles(e) for e in elements]
        self.terminals = [[self.index[n] for n in e.nodes] for e in elements]
        self.incident: list[list[tuple[int, int]]] = [[] for _ in self.nodes]
        for k, nodes in enumerate(self.terminals):
            for t, n in enumerate(nodes):
                self.incident[n].append((k, t))

    def initial(self) -> list[str]:
        return [_hash("port", n) if n in self.ports else _hash("net", _base(n)) for n in self.nodes]

    def refine(self, colours: list[str]) -> list[str]:
        """Colour refinement until the number of colours stops growing."""
        count = len(set(colours))
        while True:
            elements = [_hash(own, sorted(zip(roles, (colours[n] for n in nodes))))
                        for (own, roles), nodes in zip(self.signatures, self.terminals)]
            colours = [_hash(colours[i], sorted((self.signatures[k][1][t], elements[k]) for k, t in self.incident[i]))
                       for i in range(len(self.nodes))]
            new = len(set(colours))
            if new == count:
                return colours
            count = new


def _tied(colours: list[str]) -> list[int]:
    """The members of the first colour (in colour order) that more than one node holds."""
    members: dict[str, list[int]] = {}
    for i, c in enumerate(colours):
        members.setdefault(c, []).append(i)
    ties = sorted((c, m) for c, m in members.items() if len(m) > 1)
    return ties[0][1] if ties else []


def _names(graph: _Graph, colours: list[str]) -> dict[str, str]:
    names = {p: p for p in graph.ports}
    count: dict[str, int] = {}
    for i in sorted(range(len(graph.nodes)), key=lambda i: (_base(graph.nodes[i]), colours[i])):
        node = graph.nodes[i]
        if node in names:
            continue
        base = _base(node) or "n"
        names[node] = f"{base}.{count.get(base, 0)}"
        count[base] = count.get(base, 0) + 1
    return names


def _order(graph: _Graph, colours: list[str]) -> dict[str, int]:
    """Each node's rank: ports first in their order, then the others by colour."""
    rank = {p: i for i, p in enumerate(graph.ports)}
    for i in sorted(range(len(graph.nodes)), key=lambda i: colours[i]):
        rank.setdefault(graph.nodes[i], len(rank))
    return rank


def _lines(elements: list[Element], names: dict[str, str], rank: dict[str, int]) -> list[str]:
    rows = []
    for e in elements:
        nodes = list(e.nodes)
        values = list(e.values)
        if e.kind == "X":
            a, b = MOS_PAIR
            if rank[nodes[b]] < rank[nodes[a]]:
                nodes[a], nodes[b] = nodes[b], nodes[a]
                swap = {x: y for pa, pb in zip(MOS_SIDE[a], MOS_SIDE[b]) for x, y in ((pa, pb), (pb, pa))}
                values = [f"{swap.get(w.split('=', 1)[0], w.split('=', 1)[0])}={w.split('=', 1)[1]}" for w in values]
            values = sorted(values)
        elif rank[nodes[1]] < rank[nodes[0]]:
            nodes.reverse()
        rows.append(("XRC".index(e.kind), [rank[n] for n in nodes], e.model, values, e.kind, nodes))
    rows.sort(key=lambda r: r[:4])
    count: dict[str, int] = {}
    out = []
    for *_, model, values, kind, nodes in rows:
        count[kind] = count.get(kind, 0) + 1
        words = [f"{kind}{count[kind]}"] + [names[n] for n in nodes] + ([model] if model else []) + values
        out.append(" ".join(words))
    return out


def _leaves(graph: _Graph, colours: list[str], budget: list[int]):
    """Every discrete colouring reached by trying each tied node in turn (individualize and
    refine), within the budget of bounds.CANON_LEAVES."""
    colours = graph.refine(colours)
    tied = _tied(colours)
    if not tied:
        budget[0] -= 1
        if budget[0] < 0:
            raise CanonError(f"more than {bounds.CANON_LEAVES} tied namings")
        yield colours
        return
    for i in tied:
        trial = list(colours)
        trial[i] = _hash(colours[i], "chosen")
        yield from _leaves(graph, trial, budget)


def canonical(text: str, path: Path, cell: str, ports: list[str]) -> str:
    """The netlist in canonical form; `ports` in the CDL's order (the same set as kpex's)."""
    found, elements = parse(text, path, cell)
    if sorted(found) != sorted(ports):
        raise CanonError(f"{path}: ports {found} are not the CDL's {ports}")
    graph = _Graph(list(ports), elements)
    best = None
    for colours in _leaves(graph, graph.initial(), [bounds.CANON_LEAVES]):
        body = _lines(elements, _names(graph, colours), _order(graph, colours))
        if best is None or body < best:
            best = body
    head = [f"* {cell}: klayout-pex's netlist in canonical form (omwell/canon.py)",
            f".SUBCKT {cell} {' '.join(ports)}"]
    return "\n".join(head + best + [f".ENDS {cell}", ""])


def cdl_ports(path: Path, cell: str) -> list[str]:
    """The ports of `.SUBCKT cell` in a CDL file (ours or the kit's), in their order."""
    for number, statement in _statements(path.read_text(), path):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise CanonError(f"{path}: no .SUBCKT {cell}")


def write(netlist: Path, cdl_path: Path, cell: str, out: Path) -> Path:
    """The canonical form of `netlist` into `out` (written whole, then moved into place)."""
    try:
        text = netlist.read_text()
    except UnicodeDecodeError as err:
        raise CanonError(f"{netlist}: not UTF-8 text ({err.reason} at byte {err.start})") from None
    form = canonical(text, netlist, cell, cdl_ports(cdl_path, cell))
    tmp = out.with_name(f".{out.name}.{os.getpid()}")
    tmp.write_text(form)
    tmp.replace(out)
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cdl", type=Path, help="the cell's CDL: its name and port order")
    parser.add_argument("--out", type=Path, help="else the canonical text goes to stdout")
    args = parser.parse_args(argv)
    cell = args.cdl.stem
    try:
        if args.out:
            write(args.netlist, args.cdl, cell, args.out)
        else:
            sys.stdout.write(canonical(args.netlist.read_text(), args.netlist, cell, cdl_ports(args.cdl, cell)))
    except (CanonError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
