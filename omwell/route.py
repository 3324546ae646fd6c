"""Metal1 routing inside one half of a cell (the other half is its mirror).

A grid of candidate wire positions: columns at every source/drain contact, every gate
contact position and every Metal2 track; rows at the NMOS contacts, the gate-contact rows
and the PMOS contacts. Each net grows a tree from one terminal to the next by a
shortest-path search whose every step keeps the layer's space to other nets' shapes
(Metal1 wires and pads, GatPoly pads of gate contacts), so what the router accepts is
legal by construction; the kit's DRC judges it again.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as kdb

WIRE_LAYER = "Metal1"
Shape = tuple[str, kdb.Box]  # (layer, box)


@dataclass
class Terminal:
    """A place a net must reach: one of several options (grid node, extra shapes)."""
    net: str
    options: list[tuple[tuple[int, int], list[Shape]]]
    kind: str  # "sd", "gate", "pin"


@dataclass
class Routed:
    net: str
    shapes: list[Shape] = field(default_factory=list)
    nodes: set = field(default_factory=set)
    chosen: dict = field(default_factory=dict)  # id(terminal) -> option

    def boxes(self, layer: str = WIRE_LAYER) -> list[kdb.Box]:
        return [b for lay, b in self.shapes if lay == layer]


class RoutingError(Exception):
    pass


class Router:
    def __init__(self, xs: list[int], ys: list[int], wire: int, spaces: dict[str, int],
                 fixed: list[tuple[str, kdb.Box, str | None]] = ()):
        self.xs, self.ys, self.w, self.spaces = sorted(set(xs)), list(ys), wire, spaces
        self.fixed = list(fixed)  # (layer, box, owner net or None for everyone's obstacle)

    @property
    def space(self) -> int:
        return self.spaces[WIRE_LAYER]

    def node_box(self, node) -> kdb.Box:
        x, y, h = self.xs[node[0]], self.ys[node[1]], self.w // 2
        return kdb.Box(x - h, y - h, x + h, y + h)

    def edge_box(self, a, b) -> kdb.Box:
        return self.node_box(a) + self.node_box(b)

    def clear(self, layer: str, box: kdb.Box, others: list[Shape]) -> bool:
        s = self.spaces[layer] - 1
        grown = box.enlarged(s, s)
        return not any(lay == layer and grown.overlaps(o) for lay, o in others)

    def neighbours(self, node):
        i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.ys):
                yield (ni, nj)

    def obstacles(self, net: str, routed: dict[str, Routed], reserved: dict[str, list[Shape]]
                  ) -> list[Shape]:
        out = [(lay, b) for lay, b, owner in self.fixed if owner != net]
        for other, shapes in reserved.items():
            if other != net:
                out += shapes
        for other, r in routed.items():
            if other != net:
                out += r.shapes
        return out

    def route(self, terminals: list[Terminal], order_tries: int = 60) -> dict[str, Routed]:
        nets = sorted({t.net for t in terminals})
        by_net = {n: [t for t in terminals if t.net == n] for n in nets}
        base = sorted(nets, key=lambda n: (min(len(t.options) for t in by_net[n]), -len(by_net[n])))
        last_error = None
        for order in itertools.islice(_orders(base), order_tries):
            try:
                return self._route_order(order, by_net)
            except RoutingError as err:
                last_error = err
        raise RoutingError(f"no legal Metal1 routing found ({last_error})")

    def _route_order(self, order, by_net) -> dict[str, Routed]:
        done: dict[str, Routed] = {}
        # single-option terminals are reserved for their nets up front
        reserved = {n: [s for t in ts if len(t.options) == 1
                        for s in [(WIRE_LAYER, self.node_box(t.options[0][0]))] + t.options[0][1]]
                    for n, ts in by_net.items()}
        for net in order:
            done[net] = self._route_net(net, by_net[net], self.obstacles(net, done, reserved))
        return done

    def _legal(self, option, others) -> bool:
        node, shapes = option
        return self.clear(WIRE_LAYER, self.node_box(node), others) and all(
            self.clear(lay, b, others) for lay, b in shapes)

    def _route_net(self, net: str, terms: list[Terminal], others: list[Shape]) -> Routed:
        r = Routed(net)
        terms = sorted(terms, key=lambda t: len(t.options))
        first = next((o for o in terms[0].options if self._legal(o, others)), None)
        if first is None:
            raise RoutingError(f"net {net}: no free place for its {terms[0].kind} terminal")
        self._take(r, terms[0], first)
        for term in terms[1:]:
            targets: dict = {}
            for o in term.options:
                if o[0] not in targets and self._legal(o, others):
                    targets[o[0]] = o
            if not targets:
                raise RoutingError(f"net {net}: no free place for its {term.kind} terminal")
            hit = next((n for n in targets if n in r.nodes), None)
            if hit is not None:
                self._take(r, term, targets[hit])
                continue
            path = self._search(r.nodes, set(targets), others)
            if path is None:
                raise RoutingError(f"net {net}: cannot reach its {term.kind} terminal")
            for a, b in zip(path, path[1:]):
                r.shapes.append((WIRE_LAYER, self.edge_box(a, b)))
                r.nodes.update((a, b))
            self._take(r, term, targets[path[-1]])
        return r

    def _take(self, r: Routed, term: Terminal, option) -> None:
        node, shapes = option
        r.nodes.add(node)
        r.shapes.append((WIRE_LAYER, self.node_box(node)))
        r.shapes += shapes
        r.chosen[id(term)] = option

    def _search(self, sources: set, targets: set, others: list[Shape]):
        """Dijkstra on the grid; cost = length plus a penalty per bend."""
        bend = 200
        heap, seen = [], {}
        counter = itertools.count()
        for s in sources:
            heapq.heappush(heap, (0, next(counter), s, None, (s,)))
        while heap:
            cost, _, node, direction, path = heapq.heappop(heap)
            if node in targets:
                return list(path)
            key = (node, direction)
            if key in seen and seen[key] <= cost:
                continue
            seen[key] = cost
            for nb in self.neighbours(node):
                if nb in sources:
                    continue
                if not self.clear(WIRE_LAYER, self.edge_box(node, nb), others):
                    continue
                d = (nb[0] - node[0], nb[1] - node[1])
                step = abs(self.xs[nb[0]] - self.xs[node[0]]) + abs(self.ys[nb[1]] - self.ys[node[1]])
                extra = bend if direction is not None and d != direction else 0
                heapq.heappush(heap, (cost + step + extra, next(counter), nb, d, path + (nb,)))
        return None


def finish(router: Router, routed: dict[str, Routed], min_area: int) -> dict[str, kdb.Region]:
    """Each net's Metal1: notches under the space rule filled, then grown to the minimum area.

    Filling a notch narrower than the space rule cannot bring a net closer to another
    one: no other net fits in such a gap. Growth extends a wire vertically along the grid.
    """
    space = router.space
    shapes: dict[str, kdb.Region] = {}
    for net, r in routed.items():
        while True:
            region = kdb.Region()
            for box in r.boxes():
                region.insert(box)
            region = region.merged().sized(space // 2).sized(-(space // 2))
            if region.area() >= min_area:
                break
            others = router.obstacles(net, routed, {})
            grown = None
            for node in sorted(r.nodes):
                for nb in router.neighbours(node):
                    if nb not in r.nodes and nb[0] == node[0]:
                        box = router.edge_box(node, nb)
                        if router.clear(WIRE_LAYER, box, others):
                            grown = (nb, box)
                            break
                if grown:
                    break
            if grown is None:
                raise RoutingError(f"net {net}: no room to reach the Metal1 minimum area")
            r.nodes.add(grown[0])
            r.shapes.append((WIRE_LAYER, grown[1]))
        shapes[net] = region
    return shapes


def _orders(base: list[str]):
    """The given order, then each net moved to the front, then other permutations."""
    yield list(base)
    for i in range(1, len(base)):
        yield [base[i]] + base[:i] + base[i + 1:]
    for perm in itertools.permutations(base):
        yield list(perm)
