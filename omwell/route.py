"""Routing inside a cell: Metal1 in both halves, poly and PMOS diffusion as bridges
between them, and Metal2 straps where nothing else joins the halves.

The graph:
  grid nodes   Metal1 wire positions in the lower ("L") and upper ("U") half: columns at
               every contact, gate contact and Metal2 track; rows at the NMOS contacts,
               the gate-contact rows and the PMOS contacts of each half
  hubs         what a net must reach: a source/drain contact, a gate's poly, a pin. A hub
               is entered from a grid node by an option edge (a contact with its pads);
               poly and PMOS diffusion hubs conduct, so a net may pass through them from
               one half to the other
  straps       Metal2 from a node of the lower half to a node of the upper half
Each net grows a tree terminal by terminal with a shortest-path search; every edge
keeps each layer's space to the other nets' shapes, so what the router accepts is
legal by construction. The kit's DRC judges it again.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as kdb

WIRE = "Metal1"
Shape = tuple[str, kdb.Box]


@dataclass
class Hub:
    name: str
    net: str
    conducts: bool  # poly and diffusion carry a net between their options
    options: list = field(default_factory=list)  # (grid node, [shapes], tag)


@dataclass
class Routed:
    net: str
    shapes: list[Shape] = field(default_factory=list)
    nodes: set = field(default_factory=set)
    used: list = field(default_factory=list)  # (kind, data) of option and strap edges taken

    def boxes(self, layer: str = WIRE) -> list[kdb.Box]:
        return [b for lay, b in self.shapes if lay == layer]


class RoutingError(Exception):
    pass


class Router:
    def __init__(self, xs, rows: dict[str, list[int]], wire: int, spaces: dict[str, int],
                 fixed=()):
        self.xs = sorted(set(xs))
        self.rows = rows  # half -> y of each row, absolute
        self.w, self.spaces = wire, spaces
        self.fixed = list(fixed)  # (layer, box, owner net or None)
        self.hubs: dict[str, Hub] = {}
        self.straps: list = []  # (node_l, node_u, [shapes], tag)

    @property
    def space(self) -> int:
        return self.spaces[WIRE]

    def node(self, half: str, x: int, row: int):
        return (half, self.xs.index(x), row)

    def node_box(self, node) -> kdb.Box:
        half, i, j = node
        x, y, h = self.xs[i], self.rows[half][j], self.w // 2
        return kdb.Box(x - h, y - h, x + h, y + h)

    def clear(self, layer: str, box: kdb.Box, others: list[Shape]) -> bool:
        s = self.spaces[layer] - 1
        grown = box.enlarged(s, s)
        return not any(lay == layer and grown.overlaps(o) for lay, o in others)

    def all_clear(self, shapes: list[Shape], others: list[Shape]) -> bool:
        return all(self.clear(lay, b, others) for lay, b in shapes)

    def add_hub(self, hub: Hub) -> None:
        self.hubs[hub.name] = hub

    def add_strap(self, node_l, node_u, shapes, tag) -> None:
        self.straps.append((node_l, node_u, shapes, tag))

    def grid_neighbours(self, node):
        half, i, j = node
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            ni, nj = i + di, j + dj
            if 0 <= ni < len(self.xs) and 0 <= nj < len(self.rows[half]):
                yield (half, ni, nj)

    def obstacles(self, net: str, routed: dict[str, Routed], reserved) -> list[Shape]:
        out = [(lay, b) for lay, b, owner in self.fixed if owner != net]
        for other, shapes in reserved.items():
            if other != net:
                out += shapes
        for other, r in routed.items():
            if other != net:
                out += r.shapes
        return out

    # --- search -----------------------------------------------------------------
    def _edges(self, node, tree_nodes):
        """(next node, shapes, cost, used-record) from a grid node or a hub."""
        if isinstance(node, str):  # a hub: leave by any option
            hub = self.hubs[node]
            for grid, shapes, tag in hub.options:
                yield grid, [(WIRE, self.node_box(grid))] + shapes, 100, ("option", (node, grid, tag))
            return
        for nb in self.grid_neighbours(node):
            box = self.node_box(node) + self.node_box(nb)
            x0, x1 = self.xs[node[1]], self.xs[nb[1]]
            y0, y1 = self.rows[node[0]][node[2]], self.rows[nb[0]][nb[2]]
            yield nb, [(WIRE, box)], abs(x1 - x0) + abs(y1 - y0), None
        for name in self._hubs_at.get(node, ()):
            yield name, [], 100, None  # the option record is kept when the hub is entered
        for node_l, node_u, shapes, tag in self._straps_at.get(node, ()):
            other = node_u if node == node_l else node_l
            yield other, [(WIRE, self.node_box(other))] + shapes, 3000, ("strap", tag)

    def _index(self, net: str) -> None:
        self._hubs_at: dict = {}
        for hub in self.hubs.values():
            if hub.net != net:
                continue
            for grid, shapes, tag in hub.options:
                self._hubs_at.setdefault(grid, []).append(hub.name)
        self._straps_at: dict = {}
        for strap in self.straps:
            self._straps_at.setdefault(strap[0], []).append(strap)
            self._straps_at.setdefault(strap[1], []).append(strap)

    def _search(self, sources: set, target: str, others: list[Shape]):
        heap, best = [], {}
        counter = itertools.count()
        for s in sources:
            heapq.heappush(heap, (0, next(counter), s, ()))
        while heap:
            cost, _, node, path = heapq.heappop(heap)
            if node == target:
                return path
            if node in best and best[node] <= cost:
                continue
            best[node] = cost
            if isinstance(node, str) and path and not self.hubs[node].conducts:
                continue  # a pin or a single contact is an end, not a way through
            for nb, shapes, step, record in self._edges(node, sources):
                if nb in sources:
                    continue
                if isinstance(nb, str):
                    # entering a hub uses the option at this grid node
                    hub = self.hubs[nb]
                    opts = [o for o in hub.options if o[0] == node]
                    opt = next((o for o in opts if self.all_clear(o[1], others)), None)
                    if opt is None:
                        continue
                    shapes, record = opt[1], ("option", (nb, node, opt[2]))
                elif not self.all_clear(shapes, others):
                    continue
                heapq.heappush(heap, (cost + step, next(counter), nb, path + ((nb, shapes, record),)))
        return None

    # --- nets ---------------------------------------------------------------------
    def route(self, terminals: dict[str, list[str]], tries: int = 60) -> dict[str, Routed]:
        """terminals: net -> hub names it must join."""
        nets = sorted(terminals)
        size = {n: sum(len(self.hubs[h].options) for h in terminals[n]) for n in nets}
        base = sorted(nets, key=lambda n: (size[n] / max(1, len(terminals[n])), n))
        last = None
        for order in itertools.islice(_orders(base), tries):
            try:
                return self._route_order(order, terminals)
            except RoutingError as err:
                last = err
        raise RoutingError(f"no legal routing found ({last})")

    def _route_order(self, order, terminals) -> dict[str, Routed]:
        done: dict[str, Routed] = {}
        reserved = {}
        for net, hubs in terminals.items():
            shapes = []
            for name in hubs:
                opts = self.hubs[name].options
                if len(opts) == 1:
                    shapes += [(WIRE, self.node_box(opts[0][0]))] + opts[0][1]
            reserved[net] = shapes
        for net in order:
            others = self.obstacles(net, done, reserved)
            done[net] = self._route_net(net, terminals[net], others)
        return done

    def _route_net(self, net: str, hubs: list[str], others: list[Shape]) -> Routed:
        self._index(net)
        r = Routed(net)
        hubs = sorted(hubs, key=lambda h: len(self.hubs[h].options))
        first = hubs[0]
        if not self.hubs[first].conducts and len(hubs) > 1:
            # start from the first hub through one of its options
            path = self._search({first}, hubs[1], others)
            if path is None:
                raise RoutingError(f"net {net}: cannot join {first} and {hubs[1]}")
            self._take(r, path, first)
            rest = hubs[2:]
        else:
            r.nodes.add(first)
            rest = hubs[1:]
            if len(hubs) == 1:
                opt = next((o for o in self.hubs[first].options
                            if self.all_clear([(WIRE, self.node_box(o[0]))] + o[1], others)), None)
                if opt is None:
                    raise RoutingError(f"net {net}: no free place for {first}")
                r.nodes.add(opt[0])
                r.shapes += [(WIRE, self.node_box(opt[0]))] + opt[1]
                r.used.append(("option", (first, opt[0], opt[2])))
        for hub in rest:
            if hub in r.nodes:
                continue
            sources = {n for n in r.nodes if not (isinstance(n, str) and not self.hubs[n].conducts)}
            path = self._search(sources, hub, others)
            if path is None:
                raise RoutingError(f"net {net}: cannot reach {hub}")
            self._take(r, path, None)
        return r

    def _take(self, r: Routed, path, start) -> None:
        if start is not None:
            r.nodes.add(start)
        for node, shapes, record in path:
            r.nodes.add(node)
            r.shapes += shapes
            if not isinstance(node, str):
                r.shapes.append((WIRE, self.node_box(node)))
            if record is not None:
                r.used.append(record)


def finish(router: Router, routed: dict[str, Routed], min_area: int) -> dict[str, kdb.Region]:
    """Each net's Metal1 with notches under the space rule filled, grown to the minimum area.

    Filling a notch narrower than the space rule cannot bring a net closer to another
    one: no other net fits in such a gap. Growth extends a wire along a grid column.
    """
    space = router.space
    shapes: dict[str, kdb.Region] = {}
    for net, r in routed.items():
        while True:
            region = kdb.Region()
            for box in r.boxes():
                region.insert(box)
            # each connected piece must meet the minimum area on its own
            pieces = list(region.merged().sized(space // 2).sized(-(space // 2)).each())
            small = [p for p in pieces if p.area() < min_area]
            if not small:
                region = kdb.Region(pieces)
                break
            others = router.obstacles(net, routed, {})
            grown = None
            for node in sorted(n for n in r.nodes if not isinstance(n, str)):
                if not any(p.bbox().overlaps(router.node_box(node)) for p in small):
                    continue
                for nb in router.grid_neighbours(node):
                    if nb not in r.nodes and nb[1] == node[1]:
                        box = router.node_box(node) + router.node_box(nb)
                        if router.clear(WIRE, box, others):
                            grown = (nb, box)
                            break
                if grown:
                    break
            if grown is None:
                raise RoutingError(f"net {net}: no room to reach the Metal1 minimum area")
            r.nodes.add(grown[0])
            r.shapes.append((WIRE, grown[1]))
        shapes[net] = region
    return shapes


def _orders(base: list[str]):
    """The given order, then each net moved to the front, then other permutations."""
    yield list(base)
    for i in range(1, len(base)):
        yield [base[i]] + base[:i] + base[i + 1:]
    for perm in itertools.permutations(base):
        yield list(perm)
