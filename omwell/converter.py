"""The converter: a CDL subckt to a column placement on the Omwell canvas.

Stages, each a function a test can call on its own:
  scale    metres -> micrometres (one explicit step) -> nm integers
  map      each device model to NMOS/PMOS fingers (ng splits, NMOS folds
           across the two p-well halves, PMOS is one tall device per finger)
  order    pair N and P fingers by gate and search the column order that
           shares the most diffusion (an Euler-path search by depth first)
The layout stage (omwell.layout) draws the placement.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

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
    w: int  # nm; per half for NMOS, whole for PMOS

    def flipped(self) -> "Finger":
        return Finger(self.device, self.gate, self.right, self.left, self.w)


@dataclass(frozen=True)
class Column:
    """One gate column: an NMOS finger in each p-well half and a PMOS finger between."""
    gate: str
    nmos: Finger
    pmos: Finger


@dataclass
class Placement:
    name: str
    ports: tuple[str, ...]
    columns: list[Column]
    breaks: list[int]  # column indices that start a new diffusion run
    pin_dirs: dict[str, str]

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
        if kind == "nmos":
            # every NMOS finger is folded into both p-well halves
            half_um = w_um / fingers / 2
            low, high = cv.cont + 2 * cv.cont_act_enc, cv.max_nmos_w
            if not low <= half_um * 1000 <= high:
                raise ConversionError(path, dev.line, f"{dev.name}: w = {w_um:g} um gives "
                                      f"{half_um:g} um per half finger; the canvas fits "
                                      f"{low / 1000:g} to {high / 1000:g} um (raise or lower ng)")
            half = _grid(half_um, "width per half finger", dev, path, cv)
            nfingers += [Finger(dev.name, dev.gate, dev.source, dev.drain, half)] * fingers
        else:
            width_um = w_um / fingers
            low, high = cv.min_pmos_w, cv.max_pmos_w
            if not low <= width_um * 1000 <= high:
                raise ConversionError(path, dev.line, f"{dev.name}: w = {w_um:g} um gives "
                                      f"{width_um:g} um per finger; the canvas fits "
                                      f"{low / 1000:g} to {high / 1000:g} um (raise or lower ng)")
            width = _grid(width_um, "width per finger", dev, path, cv)
            pfingers += [Finger(dev.name, dev.gate, dev.source, dev.drain, width)] * fingers
    return nfingers, pfingers


def order_columns(sub: Subckt, nfingers: list[Finger], pfingers: list[Finger]
                  ) -> tuple[list[Column], list[int]]:
    """Pair fingers by gate and order columns for the fewest diffusion breaks."""
    gates_n = sorted(f.gate for f in nfingers)
    gates_p = sorted(f.gate for f in pfingers)
    if gates_n != gates_p:
        raise ConversionError(sub.path, sub.line, f"{sub.name}: every gate needs as many NMOS as "
                              f"PMOS fingers (NMOS gates {gates_n}, PMOS gates {gates_p})")
    if not nfingers:
        return [], []
    best: dict = {"cost": None, "cols": None}

    def search(cols: list[Column], n_left: list[Finger], p_left: list[Finger], cost: int):
        if best["cost"] is not None and cost >= best["cost"]:
            return
        if not n_left:
            best["cost"], best["cols"] = cost, list(cols)
            return
        tried = set()
        for i, nf in enumerate(n_left):
            for j, pf in enumerate(p_left):
                if pf.gate != nf.gate:
                    continue
                for n_or in (nf, nf.flipped()):
                    for p_or in (pf, pf.flipped()):
                        key = (n_or.gate, n_or.left, n_or.right, n_or.w, p_or.left, p_or.right, p_or.w)
                        if key in tried:
                            continue
                        tried.add(key)
                        step = 0
                        if cols:
                            prev = cols[-1]
                            shares = prev.nmos.right == n_or.left and prev.pmos.right == p_or.left
                            step = 0 if shares else 1
                        cols.append(Column(nf.gate, n_or, p_or))
                        search(cols, n_left[:i] + n_left[i + 1:], p_left[:j] + p_left[j + 1:],
                               cost + step)
                        cols.pop()

    search([], nfingers, pfingers, 0)
    cols = best["cols"]
    breaks = [i for i in range(1, len(cols))
              if not (cols[i - 1].nmos.right == cols[i].nmos.left
                      and cols[i - 1].pmos.right == cols[i].pmos.left)]
    return cols, breaks


def convert(sub: Subckt, cv: OmwellCanvas = default_canvas,
            scale: Callable[[float], float] = metres_to_micrometres) -> Placement:
    nfingers, pfingers = map_fingers(sub, cv, scale)
    cols, breaks = order_columns(sub, nfingers, pfingers)
    return Placement(sub.name, sub.ports, cols, breaks, dict(sub.pin_dirs))
