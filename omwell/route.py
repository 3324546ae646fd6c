"""Routing inside a cell: Metal1 in both halves, poly and PMOS diffusion as bridges
between them, and Metal2 where nothing else will do.

The graph:
  grid nodes   Metal1 wire positions in the lower ("L") and upper ("U") half: columns at
               every contact, gate contact and Metal2 track; rows at the NMOS contacts,
               the gate-contact rows and the PMOS contacts of each half
  hubs         what a net must reach: a source/drain contact, a gate's poly, a pin. A hub
               is entered from a grid node by an option edge (a contact with its pads);
               poly and PMOS diffusion hubs conduct, so a net may pass through them from
               one half to the other
  Metal2       (when enabled) nodes on the Metal2 tracks in every row, a lane over each
               bias track, vias to Metal1, and a crossing over the VDD rail
Nets are routed by negotiated congestion (PathFinder): each net takes its cheapest tree,
shapes of other nets cost more every round, until no two nets clash. Every edge keeps
each layer's space to fixed obstacles, so what the router accepts is legal by
construction; the kit's DRC judges it again.
"""
from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as kdb

from . import bounds

WIRE = "Metal1"
M2 = "M2"  # first element of a Metal2 grid node
VIA_COST = 6000  # Metal2 only where Metal1, poly and diffusion cannot do
GRID = 5  # nm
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
    used: list = field(default_factory=list)  # (kind, data) of the option and via edges taken
    keyed: list = field(default_factory=list)  # (edge key, shapes) for congestion accounting

    def boxes(self, layer: str = WIRE) -> list[kdb.Box]:
        return [b for lay, b in self.shapes if lay == layer]


class RoutingError(Exception):
    pass


class Router:
    def __init__(self, xs, rows: dict[str, list[int]], wire: int, spaces: dict[str, int],
                 fixed=(), tracks=(), m2: dict | None = None):
        """tracks: x of the Metal2 tracks; m2: Metal2 width and the via geometry
        (via, m1_pad (w, h), m2_pad (w, h)); without them the router stays on Metal1."""
        self.xs = sorted(set(xs))
        self.track_index = sorted(self.xs.index(t) for t in tracks)
        self.m2 = m2
        self.rows = rows  # half -> y of each row, absolute
        self.w, self.spaces = wire, spaces
        self.fixed = list(fixed)  # (layer, box, owner net or None)
        self.hubs: dict[str, Hub] = {}
        # shapes that hold a place for their net and are never drawn (the Metal2 over a
        # pin bar, where a block router lands its via)
        self.keepouts: set = set()

    @property
    def space(self) -> int:
        return self.spaces[WIRE]

    def node(self, half: str, x: int, row: int):
        return (half, self.xs.index(x), row)

    def node_box(self, node) -> kdb.Box:
        if node[0] == M2:
            _, half, i, j = node
            h = self.m2["width"] // 2
        else:
            half, i, j = node
            h = self.w // 2
        x, y = self.xs[i], self._y(half, j)
        return kdb.Box(x - h, y - h, x + h, y + h)

    def _y(self, half: str, j: int) -> int:
        """Row j of a half; row -1 is the half's Metal2 lane over its bias track."""
        return self.m2["lanes"][half] if j < 0 else self.rows[half][j]

    def node_shape(self, node) -> Shape:
        return ("Metal2" if node[0] == M2 else WIRE, self.node_box(node))

    def _via_shapes(self, x: int, y: int) -> list[Shape]:
        v = self.m2["via"] // 2
        (w1, h1), (w2, h2) = self.m2["m1_pad"], self.m2["m2_pad"]
        return [(WIRE, kdb.Box(x - w1 // 2, y - h1 // 2, x + w1 // 2, y + h1 // 2)),
                ("Via1", kdb.Box(x - v, y - v, x + v, y + v)),
                ("Metal2", kdb.Box(x - w2 // 2, y - h2 // 2, x + w2 // 2, y + h2 // 2))]

    def m2_neighbours(self, node):
        _, half, i, j = node
        k = self.track_index.index(i)
        for kk in (k - 1, k + 1):
            if 0 <= kk < len(self.track_index):
                yield (M2, half, self.track_index[kk], j)
        last = len(self.rows[half]) - 1
        first = -1 if "lanes" in self.m2 else 0
        for jj in (j - 1, j + 1):
            if first <= jj <= last:
                yield (M2, half, i, jj)
        if j == last:  # across the VDD rail to the other half
            yield (M2, "U" if half == "L" else "L", i, last)

    def clear(self, layer: str, box: kdb.Box, others) -> bool:
        """True if box keeps the layer's space to every shape in others (a ShapeIndex or list)."""
        if isinstance(others, ShapeIndex):
            return not others.hits(layer, box, self.spaces[layer])
        s = self.spaces[layer] - 1
        grown = box.enlarged(s, s)
        return not any(lay == layer and grown.overlaps(o) for lay, o in others)

    def all_clear(self, shapes: list[Shape], others) -> bool:
        return all(self.clear(lay, b, others) for lay, b in shapes)

    def add_hub(self, hub: Hub) -> None:
        self.hubs[hub.name] = hub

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
    def _index(self, net: str) -> None:
        self._hubs_at: dict = {}
        for hub in self.hubs.values():
            if hub.net != net:
                continue
            for grid, shapes, tag in hub.options:
                self._hubs_at.setdefault(grid, []).append(hub.name)

    def _moves(self, node):
        """(next node, shapes, cost, record) leaving a grid node or a hub."""
        if isinstance(node, str):
            for grid, shapes, tag in self.hubs[node].options:
                yield grid, [(WIRE, self.node_box(grid))] + shapes, 100, ("option", (node, grid, tag))
            return
        if node[0] == M2:
            for nb in self.m2_neighbours(node):
                box = self.node_box(node) + self.node_box(nb)
                yield nb, [("Metal2", box)], 4 * (box.width() + box.height()), None
            _, half, i, j = node
            if j >= 0:  # no via on the lane: the bias track lies under it
                x, y = self.xs[i], self.rows[half][j]
                yield (half, i, j), self._via_shapes(x, y), VIA_COST, ("via", (x, y))
            return
        for nb in self.grid_neighbours(node):
            box = self.node_box(node) + self.node_box(nb)
            dx = abs(self.xs[nb[1]] - self.xs[node[1]])
            dy = abs(self.rows[nb[0]][nb[2]] - self.rows[node[0]][node[2]])
            yield nb, [(WIRE, box)], dx + dy, None
        for name in self._hubs_at.get(node, ()):
            for grid, shapes, tag in self.hubs[name].options:
                if grid == node:
                    yield name, shapes, 100, ("option", (name, grid, tag))
        half, i, j = node
        if self.m2 and i in self.track_index:
            x, y = self.xs[i], self.rows[half][j]
            up = (M2, half, i, j)
            yield up, self._via_shapes(x, y) + [self.node_shape(up)], VIA_COST, ("via", (x, y))

    def _search(self, sources: set, target: str, hard: "ShapeIndex", soft: "ShapeIndex",
                penalty: float, history: dict):
        heap, best = [], {}
        counter = itertools.count()
        for s in sorted(sources, key=str):  # a fixed order keeps the result reproducible
            heapq.heappush(heap, (0.0, next(counter), s, ()))
        while heap:
            cost, _, node, path = heapq.heappop(heap)
            if node == target:
                return path
            if node in best and best[node] <= cost:
                continue
            best[node] = cost
            if isinstance(node, str) and path and not self.hubs[node].conducts:
                continue  # a pin or a single contact is an end, not a way through
            for nb, shapes, step, record in self._moves(node):
                if nb in sources or (nb in best and best[nb] <= cost):
                    continue
                if not self.all_clear(shapes, hard):
                    continue
                crowd = sum(soft.nets_hit(lay, b, self.spaces[lay]) for lay, b in shapes)
                key = _key(node, nb, record)
                extra = crowd * penalty + history.get(key, 0.0)
                heapq.heappush(heap, (cost + step + extra, next(counter), nb,
                                      path + ((nb, shapes, record, key),)))
        return None

    # --- nets: negotiated congestion ----------------------------------------------
    def route(self, terminals: dict[str, list[str]], iterations: int = bounds.ROUTE_ROUNDS) -> dict[str, Routed]:
        """terminals: net -> hubs it must join. Nets may overlap at a rising price until
        none does (PathFinder-style negotiation)."""
        nets = sorted(terminals, key=lambda n: (-len(terminals[n]), n))
        hard_base = [(lay, b, owner) for lay, b, owner in self.fixed]
        for net, hubs in terminals.items():  # single-option contacts are fixed places
            for name in hubs:
                opts = self.hubs[name].options
                if len(opts) == 1:
                    for lay, b in [(WIRE, self.node_box(opts[0][0]))] + opts[0][1]:
                        hard_base.append((lay, b, net))
        routes: dict[str, Routed] = {}
        history: dict = {}
        penalty = 400.0
        fewest, stalled = float("inf"), 0
        for round_ in range(iterations):
            # alternate the order so that no net always comes last
            for net in (nets if round_ % 2 == 0 else nets[::-1]):
                routes.pop(net, None)
                hard = ShapeIndex([(lay, b, o) for lay, b, o in hard_base if o != net])
                soft = ShapeIndex([(lay, b, n) for n, r in routes.items() for lay, b in r.shapes])
                routes[net] = self._route_net(net, terminals[net], hard, soft, penalty, history)
            clashes = self._clashes(routes)
            if not clashes:
                return routes
            stalled = stalled + 1 if len(clashes) >= fewest else 0
            fewest = min(fewest, len(clashes))
            if stalled > bounds.ROUTE_STALL_ROUNDS:
                break
            for key in clashes:
                history[key] = history.get(key, 0.0) + 1000.0
            penalty *= 1.6
        raise RoutingError(f"no legal routing found: {len(clashes)} clashes remain")

    def _clashes(self, routes: dict[str, Routed]) -> set:
        index = ShapeIndex([(lay, b, n) for n, r in routes.items() for lay, b in r.shapes])
        clashes = set()
        for net, r in routes.items():
            for key, shapes in r.keyed:
                if any(index.nets_hit(lay, b, self.spaces[lay], exclude=net) for lay, b in shapes):
                    clashes.add(key)
        return clashes

    def _route_net(self, net: str, hubs: list[str], hard, soft, penalty, history) -> Routed:
        self._index(net)
        r = Routed(net)
        hubs = sorted(hubs, key=lambda h: len(self.hubs[h].options))
        first = hubs[0]
        if len(hubs) == 1:
            opts = [o for o in self.hubs[first].options
                    if self.all_clear([(WIRE, self.node_box(o[0]))] + o[1], hard)]
            if not opts:
                raise RoutingError(f"net {net}: no free place for {first}")
            grid, shapes, tag = min(opts, key=lambda o: sum(
                soft.nets_hit(lay, b, self.spaces[lay]) for lay, b in [(WIRE, self.node_box(o[0]))] + o[1]))
            r.nodes.update((first, grid))
            r.shapes += [(WIRE, self.node_box(grid))] + shapes
            r.used.append(("option", (first, grid, tag)))
            r.keyed.append((("option", first, grid), [(WIRE, self.node_box(grid))] + shapes))
            return r
        r.nodes.add(first)
        for hub in hubs[1:]:
            if hub in r.nodes:
                continue
            sources = {n for n in r.nodes if not (isinstance(n, str) and not self.hubs[n].conducts)}
            sources = sources or {first}
            path = self._search(sources, hub, hard, soft, penalty, history)
            if path is None:
                raise RoutingError(f"net {net}: cannot reach {hub}")
            for node, shapes, record, key in path:
                r.nodes.add(node)
                full = list(shapes)
                if not isinstance(node, str):
                    full.append(self.node_shape(node))
                r.shapes += full
                r.keyed.append((key, full))
                if record is not None:
                    r.used.append(record)
        return r


def _key(node, nb, record):
    if record is not None:
        kind, data = record
        return (kind, data[0], data[1]) if kind == "option" else (kind, data)
    return ("move",) + tuple(sorted([node, nb], key=str))


class ShapeIndex:
    """Shapes binned on a coarse grid for fast spacing look-ups."""
    BIN = 1000

    def __init__(self, shapes):
        self.bins: dict = {}
        for lay, box, net in shapes:
            for key in self._keys(box, 0):
                self.bins.setdefault((lay,) + key, []).append((box, net))

    def _keys(self, box: kdb.Box, margin: int):
        b = self.BIN
        for i in range((box.left - margin) // b, (box.right + margin) // b + 1):
            for j in range((box.bottom - margin) // b, (box.top + margin) // b + 1):
                yield (i, j)

    def _near(self, layer, box, space):
        grown = box.enlarged(space - 1, space - 1)
        seen = set()
        for key in self._keys(box, space):
            for other, net in self.bins.get((layer,) + key, ()):
                if id(other) in seen:
                    continue
                seen.add(id(other))
                if grown.overlaps(other):
                    yield net

    def hits(self, layer, box, space) -> bool:
        return any(True for _ in self._near(layer, box, space))

    def nets_hit(self, layer, box, space, exclude=None) -> int:
        return len({n for n in self._near(layer, box, space) if n != exclude})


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
            region = _widen_necks(_fill_gaps(region.merged().sized(space // 2).sized(-(space // 2)),
                                             space), router.w)
            pieces = list(region.each())
            small = [p for p in pieces if p.area() < min_area]
            if not small:
                region = kdb.Region(pieces)
                break
            others = router.obstacles(net, routed, {})
            grown = None
            for node in sorted(n for n in r.nodes if not isinstance(n, str) and n[0] != M2):
                if not any(p.bbox().overlaps(router.node_box(node)) for p in small):
                    continue
                # a vertical step first (a bar), else a horizontal one
                for nb in sorted(router.grid_neighbours(node), key=lambda n: n[1] != node[1]):
                    if nb not in r.nodes:
                        box = router.node_box(node) + router.node_box(nb)
                        if router.clear(WIRE, box, others):
                            grown = (nb, box)
                            break
                if grown:
                    break
            if grown is None:
                # no free grid step: stretch a node of the piece by a little instead
                for node in sorted(n for n in r.nodes if not isinstance(n, str) and n[0] != M2):
                    b = router.node_box(node)
                    if not any(p.bbox().overlaps(b) for p in small):
                        continue
                    for dl, db, dr, dt in ((0, 0, 0, 200), (0, 200, 0, 0), (200, 0, 0, 0), (0, 0, 200, 0)):
                        box = kdb.Box(b.left - dl, b.bottom - db, b.right + dr, b.top + dt)
                        if router.clear(WIRE, box, others):
                            grown = (node, box)
                            break
                    if grown:
                        break
            if grown is None:
                raise RoutingError(f"net {net}: no room to reach the Metal1 minimum area")
            r.nodes.add(grown[0])
            r.shapes.append((WIRE, grown[1]))
        others = kdb.Region([b for lay, b in router.obstacles(net, routed, {}) if lay == WIRE])
        if not region.separation_check(others, space).is_empty():
            raise RoutingError(f"net {net}: widening a narrow neck broke Metal1 space")
        metal2 = kdb.Region([b for lay, b in r.shapes
                             if lay == "Metal2" and (lay, b) not in router.keepouts]).merged()
        if not metal2.is_empty():
            m2_space = router.spaces["Metal2"]
            metal2 = metal2.sized(m2_space // 2).sized(-(m2_space // 2))
        shapes[net] = {WIRE: region, "Metal2": metal2}
    return shapes


def _fill_gaps(region: kdb.Region, space: int) -> kdb.Region:
    """Shapes of one net whose corners face each other closer than the space rule (two
    gate pads on one poly, offset on the diagonal: the closing above does not join them)
    are joined by the box between the facing edges."""
    for _ in range(bounds.ROUTE_SHAPE_PASSES):
        gaps = region.space_check(space)
        if gaps.is_empty():
            return region
        for pair in gaps.each():
            region.insert(_outward_on_grid(pair.bbox()))
        region.merge()
    return region


def _outward_on_grid(box: kdb.Box) -> kdb.Box:
    g = GRID
    return kdb.Box(box.left // g * g, box.bottom // g * g, -(-box.right // g) * g, -(-box.top // g) * g)


def _widen_necks(region: kdb.Region, width: int) -> kdb.Region:
    """Shapes of one net that overlap only at a corner leave a neck under the minimum
    width; cover each such neck with a box of the minimum width."""
    for _ in range(bounds.ROUTE_SHAPE_PASSES):
        necks = region.width_check(width)
        if necks.is_empty():
            return region
        for pair in necks.each():
            box = pair.bbox()
            grow_x = max(0, (width - box.width() + 1) // 2)
            grow_y = max(0, (width - box.height() + 1) // 2)
            region.insert(_outward_on_grid(box.enlarged(grow_x, grow_y)))
        region.merge()
    return region
