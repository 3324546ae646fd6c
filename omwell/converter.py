"""The converter: a CDL subckt to a column placement on the Omwell canvas.

Stages, each a function a test can call on its own:
  scale    metres -> micrometres (one explicit step) -> nm integers
  map      each device model to NMOS/PMOS fingers (ng splits; NMOS fingers pair
           across the two p-well halves; a PMOS finger is one tall device)
  order    pair N and P fingers by gate and search the column order that
           shares the most diffusion (an Euler-path search by depth first)
The layout stage (omwell.layout) draws the placement.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from . import bounds
from .canvas import OmwellCanvas, canvas as default_canvas
from .cdl import CdlError, Device, Subckt

METRES_PER_MICROMETRE = 1e-6
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
BODY = {"nmos": "VPW", "pmos": "VNW"}
FRAME_NETS = ("VDD", "VSS", "VPW", "VNW")


class ConversionError(CdlError):
    pass


def metres_to_micrometres(value_m: float) -> float:
    return value_m / METRES_PER_MICROMETRE


@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    w: int  # nm
    twin: str = ""  # NMOS: the device of the upper-half finger paired with this one

    def flipped(self) -> "Finger":
        return Finger(self.device, self.gate, self.right, self.left, self.w, self.twin)


@dataclass(frozen=True)
class Column:
    """One gate column: an NMOS finger in each p-well half and a PMOS finger between.

    When the NMOS and PMOS gates differ (a transmission gate, a clocked inverter) the
    poly is split between them and each piece gets its own contact.
    """
    nmos: Finger
    pmos: Finger

    @property
    def split(self) -> bool:
        return self.nmos.gate != self.pmos.gate


@dataclass
class Placement:
    name: str
    ports: tuple[str, ...]
    columns: list[Column]
    breaks: list[int]  # column indices that start a new diffusion run
    pin_dirs: dict[str, str]
    path: str = "<netlist>"
    line: int = 0
    upper_net: dict[str, str] = field(default_factory=dict)  # series nodes of the upper half

    def upper(self, net: str) -> str:
        return self.upper_net.get(net, net)

    @property
    def signal_ports(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in FRAME_NETS)


def _grid(value_um: float, what: str, dev: Device, path: str, cv: OmwellCanvas) -> int:
    value_nm = value_um * 1000
    snapped = int(round(value_nm / cv.grid)) * cv.grid
    if abs(value_nm - snapped) > 1e-6:
        raise ConversionError(path, dev.line, f"{dev.name}: {what} {value_um:g} um is off the "
                              f"{cv.grid} nm grid")
    return snapped


def map_fingers(sub: Subckt, cv: OmwellCanvas = default_canvas,
                scale: Callable[[float], float] = metres_to_micrometres
                ) -> tuple[list[Finger], list[Finger]]:
    """Devices -> (NMOS fingers, PMOS fingers), all widths checked against the canvas."""
    path = sub.path
    for net in FRAME_NETS:
        if net not in sub.ports:
            raise ConversionError(path, sub.line, f"subckt {sub.name} lacks port {net}")
    nfingers: list[Finger] = []
    pfingers: list[Finger] = []
    for dev in sub.devices:
        if not dev.model.startswith("sg13_lv_"):
            raise ConversionError(path, dev.line, f"{dev.name}: model {dev.model} is not "
                                  "supported yet (only sg13_lv_nmos and sg13_lv_pmos)")
        kind = dev.kind
        if dev.bulk != BODY[kind]:
            raise ConversionError(path, dev.line, f"{dev.name}: {kind} bulk is {dev.bulk!r}; "
                                  f"Omwell puts every {kind} body on {BODY[kind]}")
        other = SUPPLY["pmos" if kind == "nmos" else "nmos"]
        if other in (dev.drain, dev.source):
            raise ConversionError(path, dev.line, f"{dev.name}: {kind} connects to {other}")
        if abs(scale(dev.l) * 1000 - cv.gate_l) > 0.5:
            raise ConversionError(path, dev.line, f"{dev.name}: l = {scale(dev.l):g} um; the "
                                  f"canvas draws l = {cv.gate_l / 1000:g} um")
        w_um = scale(dev.w)
        fingers = dev.ng * dev.m
        # an NMOS finger fits one p-well half; a PMOS finger is one tall device
        low, high, place = ((cv.cont + 2 * cv.cont_act_enc, cv.max_nmos_w, "a p-well half")
                            if kind == "nmos" else (cv.min_pmos_w, cv.max_pmos_w, "the canvas"))
        width_um = w_um / fingers
        # on the grid first: 3.36 um / 3 must compare as 1.12 um, not 1.1199999
        width = _grid(width_um, "width per finger", dev, path, cv)
        if not low <= width <= high:
            raise ConversionError(path, dev.line, f"{dev.name}: w = {w_um:g} um gives "
                                  f"{width_um:g} um per finger; {place} fits "
                                  f"{low / 1000:g} to {high / 1000:g} um (raise or lower ng)")
        finger = Finger(dev.name, dev.gate, dev.source, dev.drain, width)
        (nfingers if kind == "nmos" else pfingers).extend([finger] * fingers)
    return nfingers, pfingers


def pair_halves(sub: Subckt, nfingers: list[Finger], pfingers: list[Finger],
                upper_of: dict[str, str] | None = None) -> list[Finger]:
    """Pair NMOS fingers across the two p-well halves: one finger below VDD, its twin above.

    Twins share gate and width; their source/drain nets are equal, or are series nodes
    of the NMOS network alone (no contact), which each half keeps for itself — so a
    stacked NMOS network is written twice in the CDL, once per half.
    """
    gates = {f.gate for f in nfingers + pfingers}
    pnets = {n for f in pfingers for n in (f.left, f.right)}
    internal = {n for f in nfingers for n in (f.left, f.right)
                if n not in sub.ports and n not in gates and n not in pnets}
    upper_of = {} if upper_of is None else upper_of  # lower-half net -> its upper-half twin

    def fits(a: str, b: str) -> bool:
        if a == b:
            return True
        return a in internal and b in internal and upper_of.get(a, b) == b

    remaining = list(nfingers)
    pairs: list[Finger] = []
    while remaining:
        f = remaining.pop(0)
        for k, g in enumerate(remaining):
            match = next((o for o in (g, g.flipped()) if o.gate == f.gate and o.w == f.w
                          and fits(f.left, o.left) and fits(f.right, o.right)), None)
            if match is not None:
                for a, b in ((f.left, match.left), (f.right, match.right)):
                    if a != b:
                        upper_of[a] = b
                pairs.append(Finger(f.device, f.gate, f.left, f.right, f.w, match.device))
                remaining.pop(k)
                break
        else:
            line = next(d.line for d in sub.devices if d.name == f.device)
            raise ConversionError(sub.path, line, f"{f.device}: NMOS fingers pair across the two "
                                  "p-well halves, and this one has no twin (same gate and width); "
                                  "give it an even ng, or write its upper-half twin")
    return pairs




def order_columns(sub: Subckt, nfingers: list[Finger], pfingers: list[Finger]
                  ) -> tuple[list[Column], list[int]]:
    """Pair N and P fingers and order the columns for the fewest diffusion breaks.

    Any NMOS pair may stand over any PMOS finger; different gates make a split column.
    Cost: 2 per diffusion break, 1 per split column.
    """
    if len(nfingers) != len(pfingers):
        raise ConversionError(sub.path, sub.line, f"{sub.name}: {len(nfingers)} NMOS fingers but "
                              f"{len(pfingers)} PMOS fingers; the canvas pairs them in columns")
    if not nfingers:
        return [], []
    best: dict = {"cost": None, "cols": None}
    steps = [0]

    def search(cols: list[Column], n_left: list[Finger], p_left: list[Finger], cost: int):
        steps[0] += 1
        if steps[0] > bounds.COLUMN_SEARCH_STEPS and best["cols"] is not None:
            return
        if best["cost"] is not None and cost >= best["cost"]:
            return
        if not n_left:
            best["cost"], best["cols"] = cost, list(cols)
            return
        tried = set()
        options = []
        for i, nf in enumerate(n_left):
            for j, pf in enumerate(p_left):
                for n_or in (nf, nf.flipped()):
                    for p_or in (pf, pf.flipped()):
                        key = (n_or, p_or)
                        if key in tried:
                            continue
                        tried.add(key)
                        step = 0 if nf.gate == pf.gate else 1
                        if cols:
                            prev = cols[-1]
                            if not (prev.nmos.right == n_or.left and prev.pmos.right == p_or.left):
                                step += 2
                        options.append((step, i, j, n_or, p_or))
        for step, i, j, n_or, p_or in sorted(options, key=lambda o: o[0]):
            cols.append(Column(n_or, p_or))
            search(cols, n_left[:i] + n_left[i + 1:], p_left[:j] + p_left[j + 1:], cost + step)
            cols.pop()

    search([], nfingers, pfingers, 0)
    cols = best["cols"]
    if cols is None:
        raise ConversionError(sub.path, sub.line, f"{sub.name}: no pairing of NMOS and PMOS fingers")
    cols = improve_order(cols)
    breaks = [i for i in range(1, len(cols))
              if not (cols[i - 1].nmos.right == cols[i].nmos.left
                      and cols[i - 1].pmos.right == cols[i].pmos.left)]
    return cols, breaks


def _flip(col: Column) -> Column:
    return Column(col.nmos.flipped(), col.pmos.flipped())


def order_cost(cols: list[Column]) -> float:
    """Diffusion breaks, then how far each signal net spreads over the columns (its
    Metal1 must cross everything in between)."""
    breaks = sum(1 for a, b in zip(cols, cols[1:])
                 if not (a.nmos.right == b.nmos.left and a.pmos.right == b.pmos.left))
    where: dict[str, list[float]] = {}
    for i, col in enumerate(cols):
        for net in {col.nmos.gate, col.pmos.gate}:
            where.setdefault(net, []).append(i)
        for net in {col.nmos.left, col.pmos.left}:
            where.setdefault(net, []).append(i - 0.5)
        for net in {col.nmos.right, col.pmos.right}:
            where.setdefault(net, []).append(i + 0.5)
    span = sum(max(v) - min(v) for net, v in where.items() if net not in SUPPLY.values())
    return 4 * breaks + 0.5 * span


def improve_order(cols: list[Column]) -> list[Column]:
    """Local search over the column order: reverse a run of columns, or move one."""
    best, best_cost = list(cols), order_cost(cols)
    improved, rounds = True, 0
    while improved and rounds < bounds.ORDER_ROUNDS:
        improved, rounds = False, rounds + 1
        n = len(best)
        for i in range(n):
            for j in range(i + 1, n + 1):
                trial = best[:i] + [_flip(c) for c in reversed(best[i:j])] + best[j:]
                cost = order_cost(trial)
                if cost < best_cost - 1e-9:
                    best, best_cost, improved = trial, cost, True
            for j in range(n):
                if j == i:
                    continue
                # both trials from one order: once the first improves, best[i] is
                # another column, and moving the stale one would duplicate it
                base = best
                for col in (base[i], _flip(base[i])):
                    rest = base[:i] + base[i + 1:]
                    trial = rest[:j] + [col] + rest[j:]
                    cost = order_cost(trial)
                    if cost < best_cost - 1e-9:
                        best, best_cost, improved = trial, cost, True
    if sorted(map(_key_of, best)) != sorted(map(_key_of, cols)):
        raise AssertionError("improve_order lost or duplicated a column")
    return best


def _key_of(col: Column) -> tuple:
    """A column up to its orientation."""
    return min(col.nmos.device, col.nmos.twin), col.pmos.device, col.nmos.gate, col.pmos.gate, col.nmos.w


def convert(sub: Subckt, cv: OmwellCanvas = default_canvas,
            scale: Callable[[float], float] = metres_to_micrometres) -> Placement:
    nfingers, pfingers = map_fingers(sub, cv, scale)
    upper_of: dict[str, str] = {}
    cols, breaks = order_columns(sub, pair_halves(sub, nfingers, pfingers, upper_of), pfingers)
    return Placement(sub.name, sub.ports, cols, breaks, dict(sub.pin_dirs), sub.path, sub.line,
                     upper_of)
