"""The tables against a driven bench (issue 16, item 3): for every cell one arc, every
sensitizing side state of it (the default table holds the worst), at three input slews
(the first, middle and last of the table's index_1) and the middle load of its index_2,
with the input pin driven as a real driver drives it: a chain of three inverters ending in
omw_inv_<drive> (bench.chain_stages; the first driven by a linear 50 ps ramp), the last
stage's extra load tuned in ngspice (a step along the driver's table slope, then secant
steps, a fixed count) until the 20-80 % slew at the pin is the table's slew within 0.5 %.
The delay (the pin's 50 % to the output's 50 %) and the output transition must agree with
the table, interpolated at the slew reached, within TOL_DRIVEN; at tt, zero bias (one file:
the cost). Where the table's first slew is faster than the chain ending in omw_inv_8 can
make with no extra load, the pin is driven at that fastest edge (and the table read there).

The arc: a combinational cell's arc with the most sensitizing states (aoi21's B1, the mux's
S; where the arc is split by `when`, the states whose tables are the largest at these
points), the flip-flop's CLK -> Q, the latch's GATE -> Q, the sense latch's CLK -> Q as it
decides (rising_edge; the precharge would double its cost, already the largest). The drive: the weakest omw_inv whose own table (at the pin's capacitance) is at most
0.6 of the slew wanted.

The differences per cell are written to build/checks/independent/driven_<file>.md (the
figures of the closing note). The tolerance has a case just past and just inside it, on
each side, and a slew that missed its target fails."""
from __future__ import annotations

import functools

import pytest

import arcset
import bench
import libcheck
from bench import Arc

LIBS = arcset.LIBS
FILES = ["omwell_tt_zero"]  # a missing file fails (never an empty, skipped set)
_s = libcheck._s
# Measured (see README.md): driven bench against the tables.
TOL_DRIVEN = 0.05
DRIVES = bench.DRIVES


def _cells(name: str) -> list[str]:
    lib = arcset.reading(LIBS[name].read_text())
    return sorted(c for c, g in arcset.cells(lib).items() if arcset.arcs_into(c, g))


CELLS = _cells(FILES[0])


def _arcs(cell: str, group) -> list[Arc]:
    """The arc this bench drives, in every side state."""
    into = arcset.arcs_into(cell, group)
    every = [a for arcs in into.values() for a in arcs]
    for kind in ("ff_clock", "latch_enable", "sense"):
        found = [a for a in every if a.kind == kind]
        if found:
            return found[:1]
    by_pin: dict[tuple, list[Arc]] = {}
    for a in every:
        by_pin.setdefault((a.out, a.pin), []).append(a)
    return max(by_pin.values(), key=len)


def _table_of(lib, group, arc: Arc, key: str):
    for tt in (("rising_edge", "falling_edge") if arc.kind == "sense" else (arc.timing_type,)):
        t = arcset.default_group(group, arc, tt)
        if t is not None and t.get_groups(key):
            return t.get_groups(key)[0]
    return None


def _axes(lib, group, arc: Arc) -> tuple[list[float], list[float]]:
    for key in libcheck.TIMING_TABLES:
        table = _table_of(lib, group, arc, key)
        if table is not None:
            return libcheck.axes(lib, table)
    raise ValueError(f"{arc}: no table")


def _drive(lib, pin_cap: float, slew: float) -> tuple[int, float, float]:
    """(drive, a first guess of the extra load, F, the slew's slope against the load, s/F):
    the weakest omw_inv whose table, at the pin's capacitance and a 50 ps input, is at most
    0.6 of the slew; the guess and the slope from its table's slope over its last load
    interval."""
    cells = arcset.cells(lib)
    choice = None
    for d in DRIVES:
        g = cells[f"omw_inv_{d}"]
        t = g.get_groups("pin", "Y")[0].get_groups("timing")[0]
        est, slope = 0.0, 0.0
        for key in ("rise_transition", "fall_transition"):
            table = t.get_groups(key)[0]
            i1, i2 = libcheck.axes(lib, table)
            vals = libcheck.values(table)
            x = min(max(0.05, i1[0]), i1[-1])
            y = min(max(pin_cap * 1e12, i2[0]), i2[-1])
            est = max(est, libcheck.interpolate(i1, i2, vals, x, y) * 1e-9)
            hi = libcheck.interpolate(i1, i2, vals, x, i2[-1])
            lo = libcheck.interpolate(i1, i2, vals, x, i2[-2])
            slope = max(slope, (hi - lo) * 1e-9 / ((i2[-1] - i2[-2]) * 1e-12))
        choice = (d, max(0.5e-15, (slew - est) / slope), slope)
        if est <= 0.6 * slew:
            return choice
    return choice


def _slews(i1: list[float]) -> tuple[int, int, int]:
    return (0, len(i1) // 2, len(i1) - 1)


@functools.lru_cache(maxsize=None)
def _driven(name: str, cell: str) -> tuple:
    """Rows of (arc, label, slew index, target slew, load, drive, extra load, slew reached,
    measured), one ngspice run per slew."""
    corner, bias = arcset.CASES[name]
    lib = arcset.reading(LIBS[name].read_text())
    group = arcset.cells(lib)[cell]
    arcs = _arcs(cell, group)
    i1, i2 = _axes(lib, group, arcs[0])
    load = i2[len(i2) // 2] * 1e-12
    arcs = arcset.worst_states(lib, group, arcs, [(i1[n] * 1e-9, load) for n in _slews(i1)])
    kind = dict(arcset.kind(cell, group), shape=bench.driver_shape(corner, bias))
    pin = group.get_groups("pin", arcs[0].pin)[0]
    pin_cap = float(_s(pin["capacitance"])) * 1e-12 if pin["capacitance"] is not None else 10e-15
    rows = []
    for n in _slews(i1):
        slew = i1[n] * 1e-9
        drive, guess, slope = _drive(lib, pin_cap, slew)
        est = [arcset.estimate(lib, group, a, slew, load) for a in arcs]
        settle = bench.settle_window(max(e[0] for e in est), max(e[1] for e in est))
        copies, targets, keys = [], [], []
        for arc in arcs:
            for c, level in bench.driven_copies(arc, kind, slew, load, corner, settle, drive,
                                                arcset.sense_spec(cell)):
                if arc.kind == "sense" and level == 0:
                    continue  # the sense latch's arc here is the decision (rising_edge)
                copies.append(c)
                targets.append((arc.pin, level, slew, guess, slope))
                keys.append(arc)
        # the step follows the fastest edge expected at the pin and the output (the chain's
        # first stages are not measured); again finer if one came faster
        step = bench.step_for(min([slew] + [arcset.fastest(lib, group, a, slew, load) for a in arcs]))
        while True:
            found, tuned = bench.driven_transient(cell, copies, targets, corner, bias, arcset.RUNS / cell,
                                                  f"driven_{cell}_{name}_{n}", step)
            quickest = min([m["transition"] for res in found for m in res.values()] + [t[1] for t in tuned])
            if step <= bench.step_for(quickest):
                break
            step = bench.step_for(quickest)
        for arc, res, (cx, reached) in zip(keys, found, tuned):
            for label, m in res.items():
                rows.append((arc, label, n, slew, load, drive, cx, reached, m))
    return tuple(rows)


@functools.lru_cache(maxsize=None)
def _shaped(name: str, cell: str) -> dict:
    """The bench's shaped edges at the same points (for the figures only): {(arc, label,
    slew): measured}."""
    lib = arcset.reading(LIBS[name].read_text())
    group = arcset.cells(lib)[cell]
    arcs = sorted({r[0] for r in _driven(name, cell)}, key=str)
    points = sorted({(r[3], r[4]) for r in _driven(name, cell)})
    found = arcset.sweep(name, cell, arcs, points, "shaped")
    return {(arc, label, slew): m for (arc, slew, _), res in found.items() for label, m in res.items()}


def fastest_chain(row) -> bool:
    """The slew wanted lies below the fastest edge the chain ending in omw_inv_8 makes (no
    extra load, and still slower): the bench drives the pin at that edge, and the table is
    read at the slew reached."""
    arc, _, _, target, _, drive, cx, reached, _ = row
    return drive == max(DRIVES) and cx <= 0 and reached > target


def slew_faults(name: str, cell: str, rows) -> list[str]:
    return [f"{name} {cell} {arc.pin}{dict(arc.side) or ''} slew {target * 1e12:.0f} ps: the chain "
            f"(omw_inv_{drive}, {cx * 1e15:.2f} fF) reached {reached * 1e12:.2f} ps"
            for arc, _, _, target, _, drive, cx, reached, _ in rows
            if libcheck.outside(reached, target, bench.DRIVEN_TOL)
            and not fastest_chain((arc, 0, 0, target, 0, drive, cx, reached, 0))]


def comparison(text: str, name: str, cell: str, rows) -> list[dict]:
    """Per slew, output edge and quantity, the worst over the side states (as the default
    table holds) against the table interpolated at the slew the pin reached: dicts of
    where, key, n (slew index), table, value, diff (table against value, relative), drive, cx."""
    lib = arcset.reading(text)
    group = arcset.cells(lib)[cell]
    worst: dict[tuple, list] = {}
    for arc, label, n, target, load, drive, cx, reached, m in rows:
        tt = arcset.timing_type_of(arc, label)
        edge = m["edge"]
        for key, value in ((f"cell_{edge}", m["delay"]), (f"{edge}_transition", m["transition"])):
            k = (arc.pin, arc.out, tt, key, n)
            if k not in worst or value > worst[k][0]:
                worst[k] = [value, reached, load, drive, cx, arc]
    out = []
    for (pin, o, tt, key, n), (value, reached, load, drive, cx, arc) in sorted(worst.items()):
        t = arcset.default_group(group, arc, tt)
        tables = t.get_groups(key) if t is not None else []
        row = {"where": f"{name} {cell} {pin} -> {o} ({tt}) {key} slew {reached * 1e12:.1f} ps, "
                        f"{load * 1e15:.2f} fF", "arc": f"{pin} -> {o} ({tt}) {key}", "key": key, "n": n,
               "table": None, "value": value, "diff": None, "drive": drive, "cx": cx}
        if tables:
            i1, i2 = libcheck.axes(lib, tables[0])
            table = libcheck.interpolate(i1, i2, libcheck.values(tables[0]), reached * 1e9, load * 1e12) * 1e-9
            row.update(table=table, diff=(table - value) / value)
        out.append(row)
    return out


def driven_faults(text: str, name: str, cell: str, rows) -> list[str]:
    faults = []
    for r in comparison(text, name, cell, rows):
        if r["table"] is None:
            faults.append(f"{r['where']}: no table")
        elif libcheck.outside(r["table"], r["value"], TOL_DRIVEN):
            faults.append(f"{r['where']}: table {r['table'] * 1e12:.1f} ps, driven (omw_inv_{r['drive']} + "
                          f"{r['cx'] * 1e15:.1f} fF) {r['value'] * 1e12:.1f} ps ({r['diff'] * 100:+.2f} %)")
    return faults


def _report(name: str, cell: str, rows) -> None:
    """One line per point into build/checks/independent/driven_<file>.md: the table, the
    driven bench, the bench's shaped edge at the same slew, and their differences."""
    text = LIBS[name].read_text()
    found = _shaped(name, cell)
    shaped_rows = [(arc, label, n, target, load, drive, cx, target, found[(arc, label, target)])
                   for arc, label, n, target, load, drive, cx, reached, _ in rows]
    shaped = {(r["arc"], r["n"]): r["value"] for r in comparison(text, name, cell, shaped_rows)}
    lines = []
    for r in comparison(text, name, cell, rows):
        if r["table"] is None:
            continue
        sv = shaped[(r["arc"], r["n"])]
        lines.append(f"| {cell} | {r['where'].split(' ', 2)[2]} | {r['table'] * 1e12:.1f} | {r['value'] * 1e12:.1f} | "
                     f"{sv * 1e12:.1f} | {r['diff'] * 100:+.2f} | {(sv - r['value']) / r['value'] * 100:+.2f} | "
                     f"omw_inv_{r['drive']} + {r['cx'] * 1e15:.1f} fF |")
    arcset.RUNS.mkdir(parents=True, exist_ok=True)
    (arcset.RUNS / f".driven_{name}_{cell}.md").write_text("\n".join(lines) + "\n")
    parts = sorted(arcset.RUNS.glob(f".driven_{name}_*.md"))
    head = ["| cell | arc, point | table (ps) | driven (ps) | shaped (ps) | table - driven (%) | "
            "shaped - driven (%) | driver |", "|---|---|---|---|---|---|---|---|"]
    (arcset.RUNS / f"driven_{name}.md").write_text("\n".join(head) + "\n" + "".join(p.read_text() for p in parts))


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("cell", CELLS)
def test_driven_bench_against_the_table(cell, name):
    rows = _driven(name, cell)
    _report(name, cell, rows)
    assert slew_faults(name, cell, rows) + driven_faults(LIBS[name].read_text(), name, cell, rows) == []


def test_a_slew_off_its_target_is_caught():
    name, cell = FILES[0], "omw_inv_1"
    rows = _driven(name, cell)
    for factor in (1 + bench.DRIVEN_TOL + 1e-3, 1 - bench.DRIVEN_TOL - 1e-3):
        off = [r[:7] + (r[3] * factor,) + r[8:] for r in rows]
        assert slew_faults(name, cell, off) != []
    for factor in (1 + bench.DRIVEN_TOL - 1e-3, 1 - bench.DRIVEN_TOL + 1e-3):
        near = [r[:7] + (r[3] * factor,) + r[8:] for r in rows]
        assert slew_faults(name, cell, near) == []


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_driven_tolerance_just_past_and_just_inside(side):
    """The driven delays and transitions moved so that the table lies just past / just
    inside TOL_DRIVEN of them."""
    name, cell, eps = FILES[0], "omw_inv_1", 1e-4
    text = LIBS[name].read_text()
    rows = _driven(name, cell)
    table = {(r["key"], r["n"]): r["table"] for r in comparison(text, name, cell, rows)}

    def moved(margin):
        out = []
        for r in rows:
            m = dict(r[8])
            for key, q in ((f"cell_{m['edge']}", "delay"), (f"{m['edge']}_transition", "transition")):
                # the table = value x (1 + side x margin)
                m[q] = table[(key, r[2])] / (1 + side * margin)
            out.append(r[:8] + (m,))
        return out

    assert driven_faults(text, name, cell, moved(TOL_DRIVEN + eps)) != []
    assert driven_faults(text, name, cell, moved(TOL_DRIVEN - eps)) == []
