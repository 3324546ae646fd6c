"""Between the table points (issue 16): an STA tool interpolates the NLDM tables bilinearly,
so the tables must be dense enough that the interpolation stays close to the cell. For every
cell, every default arc (the worst of its side states and input edges, as the table holds)
is simulated by the bench at points between the axis points, and the table's bilinear
interpolation (libcheck.interpolate, our own) must agree within TOL_INTERP_DELAY and
TOL_INTERP_TRANSITION, at tt, zero bias (one file: the cost).

The points: the centres of table cells (geometric midpoints of a slew interval and a load
interval), those of `_centres`, chosen from a full 6 x 6 scan on five cells (see
README.md): the largest errors lie at small loads and the middle slews.

Damaged copies must fail: one table value moved (so that the interpolation at a simulated
point next to it moves past the tolerance), and a sparse grid (every other axis point
dropped); each tolerance has a case just past and just inside it, on each side."""
from __future__ import annotations

import functools
import math

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

import arcset
import libcheck

LIBS = arcset.LIBS
FILES = ["omwell_tt_zero"]  # a missing file fails (never an empty, skipped set)
_s = libcheck._s
# Measured (see README.md): bilinear interpolation of the 7 x 7 tables is below the cell
# by up to 4.1 % in delay (omw_inv_4, tt, the 0.2-0.4 ns slews) and 2.9 % in transition
# (omw_inv_4), the bench's own scan of 7 x 7 tables found 3.7 % and 2.7 %; a table with
# every other point dropped is off by 6.9 to 10.7 % in the single-stage cells, 4.0 to
# 4.9 % in the two-stage ones (buffers, omw_mux2_1: the damaged grid is tried on
# omw_inv_1 and omw_nand2_1).
TOL_INTERP_DELAY = 0.05
TOL_INTERP_TRANSITION = 0.04


def _centres(n1: int, n2: int) -> list[tuple[int, int]]:
    """(slew interval, load interval) of the simulated centres: the slew intervals but the
    first and the last, the two smallest load intervals. A scan of all 36 centres of 7 x 7
    tables of the bench's own (tt, zero bias; omw_inv_1, omw_inv_8, omw_nand2_1, omw_buf_1,
    omw_dfrtp_1 CLK -> Q) found its largest interpolation errors there (delay 3.7 % at the
    0.2-0.4 ns slews, transition 2.7 %); outside this block at most 3.5 % and 2.1 %, at a
    quarter of the cost."""
    rows = range(1, n1 - 2) if n1 > 4 else range(n1 - 1)
    return [(i, j) for i in rows for j in range(min(2, n2 - 1))]


def _cells(name: str) -> list[str]:
    """The combinational cells: the flip-flop's, latch's and sense latch's benches cost
    376, 116 and 156 CPU-seconds (their clocked stimuli), and their outputs are the same
    inverter stages on the same kind of axes. Run once against lib/ (tt, zero bias) they
    were within the tolerances: largest errors 1.2 % (omw_dfrtp_1 RESET_B -> Q), 2.0 %
    (omw_dlhq_1 D -> Q) and 1.6 % (omw_senselatch_1 CLK -> Q)."""
    lib = arcset.reading(LIBS[name].read_text())
    return sorted(c for c, g in arcset.cells(lib).items() if arcset.arcs_into(c, g)
                  and all(a.kind == "comb" for arcs in arcset.arcs_into(c, g).values() for a in arcs))


CELLS = _cells(FILES[0])


def _axes_of(lib, group, arcs) -> tuple[list[float], list[float]]:
    for arc in arcs:
        for tt in (("rising_edge", "falling_edge") if arc.kind == "sense" else (arc.timing_type,)):
            t = arcset.default_group(group, arc, tt)
            for key in libcheck.TIMING_TABLES:
                if t is not None and t.get_groups(key):
                    return libcheck.axes(lib, t.get_groups(key)[0])
    raise ValueError("no table")


def _mid(axis: list[float], k: int) -> float:
    return math.sqrt(axis[k] * axis[k + 1])


@functools.lru_cache(maxsize=None)
def _interp_sims(name: str, cell: str) -> tuple:
    """(arc, label, slew s, load F, measured) at every centre of every arc into every
    output (the worst side states, `arcset.worst_states`); one run per output and slew interval
    (its points share a window)."""
    lib = arcset.reading(LIBS[name].read_text())
    group = arcset.cells(lib)[cell]
    rows = []
    for out, arcs in arcset.arcs_into(cell, group).items():
        i1, i2 = _axes_of(lib, group, arcs)
        centres = _centres(len(i1), len(i2))
        every = [(_mid(i1, i) * 1e-9, _mid(i2, j) * 1e-12) for i, j in centres]
        arcs = arcset.worst_states(lib, group, arcs, every)
        for i in sorted({c[0] for c in centres}):
            points = [(_mid(i1, i) * 1e-9, _mid(i2, j) * 1e-12) for ii, j in centres if ii == i]
            found = arcset.sweep(name, cell, arcs, points, f"interp_{out}_{i}")
            rows += [(arc, label, slew, load, m) for (arc, slew, load), res in found.items()
                     for label, m in res.items()]
    return tuple(rows)


def errors(text: str, name: str, cell: str, rows) -> list[tuple]:
    """(where, quantity, table, simulated, relative error, table group, key) per simulated
    point, output edge and quantity: the worst over the side states and input edges."""
    lib = arcset.reading(text)
    group = arcset.cells(lib)[cell]
    worst: dict[tuple, tuple] = {}
    for arc, label, slew, load, m in rows:
        tt = arcset.timing_type_of(arc, label)
        edge = m["edge"]
        for key, value in ((f"cell_{edge}", m["delay"]), (f"{edge}_transition", m["transition"])):
            k = (arc.pin, arc.out, tt, key, slew, load)
            if k not in worst or value > worst[k][0]:
                worst[k] = (value, arc)
    out = []
    for (pin, o, tt, key, slew, load), (value, arc) in sorted(worst.items(), key=lambda kv: str(kv[0])):
        t = arcset.default_group(group, arc, tt)
        where = f"{name} {cell} {pin} -> {o} ({tt}) {key} at {slew * 1e12:.1f} ps, {load * 1e15:.3f} fF"
        tables = t.get_groups(key) if t is not None else []
        if not tables:
            out.append((where, key, None, value, None, t, key))
            continue
        i1, i2 = libcheck.axes(lib, tables[0])
        table = libcheck.interpolate(i1, i2, libcheck.values(tables[0]), slew * 1e9, load * 1e12) * 1e-9
        out.append((where, key, table, value, (table - value) / value, t, key))
    return out


def interp_faults(text: str, name: str, cell: str, rows) -> list[str]:
    faults = []
    for where, key, table, value, err, *_ in errors(text, name, cell, rows):
        tol = TOL_INTERP_DELAY if key.startswith("cell") else TOL_INTERP_TRANSITION
        if table is None:
            faults.append(f"{where}: no table")
        elif libcheck.outside(table, value, tol):
            faults.append(f"{where}: interpolated {table * 1e12:.2f} ps, simulated {value * 1e12:.2f} ps "
                          f"({err * 100:+.2f} %)")
    return faults


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("cell", CELLS)
def test_interpolation_between_table_points(cell, name):
    assert interp_faults(LIBS[name].read_text(), name, cell, _interp_sims(name, cell)) == []


def _worst_point(name: str, cell: str):
    rows = _interp_sims(name, cell)
    errs = [e for e in errors(LIBS[name].read_text(), name, cell, rows) if e[2] is not None]
    return rows, max(errs, key=lambda e: abs(e[4]))


def test_one_table_value_moved_is_caught():
    """The grid value of the worst point's table cell with the most weight there, moved so
    that the interpolation at that point moves by twice the tolerance the way its error
    already leans (a value weighs about a quarter at a cell's centre: a single value is
    caught once it moves an interpolated point past the tolerance)."""
    name, cell = FILES[0], "omw_inv_1"
    rows, (where, key, table, value, err, timing, _) = _worst_point(name, cell)
    lib = arcset.parse(name)
    group = arcset.cells(lib)[cell]
    # the same table in the fresh copy
    tgroup = next(t for p in group.get_groups("pin") for t in p.get_groups("timing")
                  if str(t) == str(timing))
    tab = tgroup.get_groups(key)[0]
    i1, i2 = libcheck.axes(lib, tab)
    vals = libcheck.values(tab)
    slew, load = (float(x) for x in _point_of(where))
    i, f = libcheck._bracket(i1, slew)
    j, g = libcheck._bracket(i2, load)
    weights = {(i, j): (1 - f) * (1 - g), (i + 1, j): f * (1 - g), (i, j + 1): (1 - f) * g, (i + 1, j + 1): f * g}
    (a, b), w = max(weights.items(), key=lambda kv: kv[1])
    tol = TOL_INTERP_DELAY if key.startswith("cell") else TOL_INTERP_TRANSITION
    sign = 1 if err >= 0 else -1
    vals[a][b] += sign * 2 * tol * value * 1e9 / w
    tab["values"] = [EscapedString(", ".join(f"{x:.6f}" for x in row)) for row in vals]
    faults = interp_faults(str(lib), name, cell, rows)
    assert any(where.split(" at ")[0] in f for f in faults), faults


def _point_of(where: str) -> tuple[float, float]:
    at = where.split(" at ")[1]
    slew, load = at.split(", ")
    return float(slew.split()[0]) * 1e-3, float(load.split()[0]) * 1e-3


def _sparse(text: str) -> str:
    """Every timing table with every other axis point (the first and last kept)."""
    lib = parse_liberty(text)
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                for key in libcheck.TIMING_TABLES:
                    for tab in t.get_groups(key):
                        i1, i2 = libcheck.axes(lib, tab)
                        vals = libcheck.values(tab)
                        keep1 = sorted(set(range(0, len(i1), 2)) | {len(i1) - 1})
                        keep2 = sorted(set(range(0, len(i2), 2)) | {len(i2) - 1})
                        tab["index_1"] = [EscapedString(", ".join(f"{i1[k]:.6g}" for k in keep1))]
                        tab["index_2"] = [EscapedString(", ".join(f"{i2[k]:.6g}" for k in keep2))]
                        tab["values"] = [EscapedString(", ".join(f"{vals[a][b]:.6f}" for b in keep2))
                                         for a in keep1]
    return str(lib)


@pytest.mark.parametrize("cell", ["omw_inv_1", "omw_nand2_1"])
def test_sparse_grid_is_caught(cell):
    name = FILES[0]
    faults = interp_faults(_sparse(LIBS[name].read_text()), name, cell, _interp_sims(name, cell))
    assert faults, "every other axis point dropped, and the interpolation still agrees"


@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_interp_tolerance_just_past_and_just_inside(side, quantity):
    """The simulated values moved so that the interpolated table lies just past / just
    inside the tolerance of them, at every point."""
    name, cell, eps = FILES[0], "omw_inv_1", 1e-4
    text = LIBS[name].read_text()
    rows = _interp_sims(name, cell)
    table_at = {(w.split(" at ")[1], k): t for w, k, t, *_ in errors(text, name, cell, rows)}
    tol = TOL_INTERP_DELAY if quantity == "delay" else TOL_INTERP_TRANSITION

    def moved(margin):
        out = []
        for arc, label, slew, load, m in rows:
            m = dict(m)
            key = f"cell_{m['edge']}" if quantity == "delay" else f"{m['edge']}_transition"
            at = f"{slew * 1e12:.1f} ps, {load * 1e15:.3f} fF"
            m[quantity] = table_at[(at, key)] / (1 + side * margin)
            out.append((arc, label, slew, load, m))
        return out

    def of_quantity(faults):
        return [f for f in faults if (" cell_" in f) == (quantity == "delay")]

    assert of_quantity(interp_faults(text, name, cell, moved(tol + eps))) != []
    assert of_quantity(interp_faults(text, name, cell, moved(tol - eps))) == []
