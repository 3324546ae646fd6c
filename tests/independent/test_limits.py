"""The Liberty's transition and load limits (issue 16), in every Liberty file:

- every input and output pin has max_transition equal to the library's
  default_max_transition, every output max_capacitance;
- every timing and power table reaches them: its last input slew (index_1) at least
  max_transition, its last load (index_2) at least its pin's max_capacitance; every
  constraint table's two transition axes at least max_transition;
- max_capacitance is where it should be: the bench's own simulation of every arc into the
  output (every sensitizing side state and both input edges of a combinational arc; the
  flip-flop's CLK -> Q both edges and RESET_B -> Q; the latch's D -> Q with GATE high and
  GATE -> Q both edges; the sense latch's CLK -> Q and CLK -> QN, 20 uA into IBIAS, the
  inputs at the stated common mode +- half the stated smallest difference, both signs; the
  clock rising (the losing output falls) and falling (it precharges)), at input slew =
  max_transition and load = max_capacitance, must give a worst output transition within
  TOL_LIMIT of max_transition, on both sides: above it the limit is overstated (a router
  may load the pin until its edges exceed max_transition), below it understated (a router
  buffers nets it need not).

Damaged copies must fail: a load axis that stops short of max_capacitance, a slew axis that
stops short of max_transition, a constraint axis short of it (and a table whose last point
equals the limit passes); max_capacitance x 1.1 and x 0.9 (both simulated again at the
damaged load); and the tolerance has a case just past and just inside it, on each side."""
from __future__ import annotations

import functools

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

import arcset
import libcheck
import test_arcs
from bench import Arc

LIBS = arcset.LIBS
_s = libcheck._s
# Measured (see README.md) against the 7 x 7 trial files: with the bench's input edge made
# the characterizer's own, the worst output transition at max_capacitance came within
# 0.065 % of max_transition on all 68 outputs of the four files (with the driver's edge as
# simulated, 0.07 % on the 52 whose output stage the input does not drive directly); a
# 10 % error in max_capacitance moves it by 8 to 10 %.
TOL_LIMIT = 0.01


def _with_arcs(name: str) -> list[str]:
    lib = arcset.reading(LIBS[name].read_text())
    return sorted(c for c, g in arcset.cells(lib).items() if arcset.arcs_into(c, g))


CELLS = _with_arcs(next(iter(LIBS)))


# --- structure ----------------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(LIBS))
def test_limits_stated_and_every_table_reaches_them(name):
    assert libcheck.limit_faults(LIBS[name].read_text(), name) == []


def _table(lib, cell="omw_inv_1", out="Y", key="cell_rise"):
    group = arcset.cells(lib)[cell]
    pin = group.get_groups("pin", out)[0]
    timing = pin.get_groups("timing")[0]
    return pin, timing, timing.get_groups(key)[0]


def _limits_of(lib, pin) -> tuple[float, float]:
    mt = pin["max_transition"]
    mt = float(_s(mt)) if mt is not None else float(_s(lib["default_max_transition"]))
    return mt, float(_s(pin["max_capacitance"]))


def _set_axis(table, key: str, axis: list[float]) -> None:
    """The table's own axis (replacing or adding the attribute), printed to 10 digits."""
    table[key] = [EscapedString(", ".join(f"{x:.10g}" for x in axis))]


def _scaled(axis: list[float], last: float) -> list[float]:
    return [x * last / axis[-1] for x in axis]


def _faults_naming(faults: list[str], tag: str) -> list[str]:
    return [f for f in faults if tag in f]


def test_load_axis_short_of_max_capacitance_is_caught():
    lib = arcset.parse("omwell_tt_zero")
    pin, _, table = _table(lib)
    _, cap = _limits_of(lib, pin)
    i1, i2 = libcheck.axes(lib, table)
    _set_axis(table, "index_2", _scaled(i2, cap * 0.99))
    faults = libcheck.limit_faults(str(lib), "damaged")
    assert _faults_naming(faults, "omw_inv_1 Y <- A cell_rise: index_2 ends at"), faults


def test_slew_axis_short_of_max_transition_is_caught():
    lib = arcset.parse("omwell_tt_zero")
    pin, _, table = _table(lib, key="fall_transition")
    mt, _ = _limits_of(lib, pin)
    i1, _ = libcheck.axes(lib, table)
    _set_axis(table, "index_1", _scaled(i1, mt * 0.99))
    faults = libcheck.limit_faults(str(lib), "damaged")
    assert _faults_naming(faults, "omw_inv_1 Y <- A fall_transition: index_1 ends at"), faults


def test_power_axis_short_of_max_capacitance_is_caught():
    lib = arcset.parse("omwell_tt_zero")
    pin = arcset.cells(lib)["omw_inv_1"].get_groups("pin", "Y")[0]
    table = pin.get_groups("internal_power")[0].get_groups("rise_power")[0]
    _, cap = _limits_of(lib, pin)
    i1, i2 = libcheck.axes(lib, table)
    _set_axis(table, "index_2", _scaled(i2, cap * 0.99))
    faults = libcheck.limit_faults(str(lib), "damaged")
    assert _faults_naming(faults, "omw_inv_1 Y <- A rise_power: index_2 ends at"), faults


def test_constraint_axis_short_of_max_transition_is_caught():
    lib = arcset.parse("omwell_tt_zero")
    pin = arcset.cells(lib)["omw_dfrtp_1"].get_groups("pin", "D")[0]
    timing = next(t for t in pin.get_groups("timing") if _s(t["timing_type"]) == "setup_rising")
    table = timing.get_groups("rise_constraint")[0]
    mt = float(_s(lib["default_max_transition"]))
    i1, i2 = libcheck.axes(lib, table)
    _set_axis(table, "index_2", _scaled(i2, mt * 0.99))
    faults = libcheck.limit_faults(str(lib), "damaged")
    assert _faults_naming(faults, "omw_dfrtp_1 D <- CLK rise_constraint: index_2 ends at"), faults


def test_axes_that_end_at_the_limits_pass():
    lib = arcset.parse("omwell_tt_zero")
    pin, _, table = _table(lib)
    mt, cap = _limits_of(lib, pin)
    i1, i2 = libcheck.axes(lib, table)
    _set_axis(table, "index_1", _scaled(i1, mt))
    _set_axis(table, "index_2", _scaled(i2, cap))
    # the values as printed: the same numbers the check reads back
    assert libcheck.axes(parse_liberty(str(lib)), _table(parse_liberty(str(lib)))[2])[1][-1] == cap
    faults = libcheck.limit_faults(str(lib), "at the limits")
    assert _faults_naming(faults, "omw_inv_1 Y <- A cell_rise") == [], faults


# --- max_capacitance simulated ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _limit_sims(name: str, cell: str, out: str, slew: float, load: float) -> tuple:
    """(arc, label, measured) of every arc into `out` at this slew and load, one transient;
    where every arc into `out` is combinational and its tables end at this slew and load,
    test_arcs's transient at their last point, which simulates the same cases (every arc,
    side state and input edge)."""
    lib = arcset.reading(LIBS[name].read_text())
    group = arcset.cells(lib)[cell]
    arcs = arcset.arcs_into(cell, group)[out]
    last = _last_point(lib, group, arcs, slew, load)
    if last is not None:
        rows = test_arcs.point_sims(name, cell, last)
        found = tuple((Arc(pin, o, "comb", state, "combinational"), label, {"edge": e, "delay": d, "transition": t})
                      for (pin, o, _, _, _, state, _, _), res in rows if o == out
                      for label, (e, d, t) in res.items())
        want = {(a, label) for a in arcs for label in ("rise", "fall")}
        if len(found) == len(want) and {(a, label) for a, label, _ in found} == want:
            return found
    found = arcset.sweep(name, cell, arcs, [(slew, load)], f"limit_{out}_{load * 1e15:.4g}fF")
    return tuple((arc, label, m) for (arc, _, _), res in found.items() for label, m in res.items())


def _last_point(lib, group, arcs, slew: float, load: float) -> tuple[int, int] | None:
    """The (slew, load) index of the last point of test_arcs's tables (each arc's default
    cell_rise) where every arc is combinational and that point is this slew and load."""
    if not all(a.kind == "comb" for a in arcs):
        return None
    found = set()
    for a in arcs:
        i1, i2 = libcheck.axes(lib, libcheck.default_arc(group, a.out, a.pin).get_groups("cell_rise")[0])
        if (i1[-1] * 1e-9, i2[-1] * 1e-12) != (slew, load):
            return None
        found.add((len(i1) - 1, len(i2) - 1))
    return found.pop() if len(found) == 1 else None


def limit_sim_faults(text: str, name: str, cell: str, simulate) -> list[str]:
    """Each output's worst simulated transition (simulate(out, slew s, load F)) at the
    file's max_transition and max_capacitance against max_transition."""
    lib = arcset.reading(text)
    group = arcset.cells(lib)[cell]
    faults = []
    for out in arcset.arcs_into(cell, group):
        pin = group.get_groups("pin", out)[0]
        where = f"{name} {cell} {out}"
        mt = pin["max_transition"]
        mt = float(_s(mt)) if mt is not None else float(_s(lib["default_max_transition"]))
        if pin["max_capacitance"] is None:
            faults.append(f"{where}: no max_capacitance")
            continue
        cap = float(_s(pin["max_capacitance"]))
        rows = simulate(out, mt * 1e-9, cap * 1e-12)
        arc, label, worst = max(rows, key=lambda r: r[2]["transition"])
        value = worst["transition"] * 1e9
        if libcheck.outside(value, mt, TOL_LIMIT):
            side = "overstated" if value > mt else "understated"
            state = f" {dict(arc.side)}" if arc.side else ""
            faults.append(f"{where}: max_capacitance {cap} pF {side}: worst transition {value * 1e3:.1f} ps "
                          f"({arc.pin}{state} {label} edge, {arc.kind}), max_transition {mt * 1e3:.0f} ps "
                          f"({(value / mt - 1) * 100:+.2f} %)")
    return faults


def _simulate(name: str, cell: str):
    return lambda out, slew, load: _limit_sims(name, cell, out, slew, load)


@pytest.mark.parametrize("name", list(LIBS))
@pytest.mark.parametrize("cell", CELLS)
def test_max_capacitance_gives_max_transition(cell, name):
    assert limit_sim_faults(LIBS[name].read_text(), name, cell, _simulate(name, cell)) == []


def _scaled_capacitance(name: str, cell: str, factor: float) -> str:
    lib = arcset.parse(name)
    for pin in arcset.cells(lib)[cell].get_groups("pin"):
        if pin["max_capacitance"] is not None:
            pin["max_capacitance"] = f"{float(_s(pin['max_capacitance'])) * factor:.6g}"
    return str(lib)


@pytest.mark.parametrize("factor", [1.1, 0.9])
@pytest.mark.parametrize("cell", ["omw_inv_1", "omw_dlhq_1"])
def test_max_capacitance_off_by_ten_percent_is_caught(cell, factor):
    name = "omwell_tt_zero"
    faults = limit_sim_faults(_scaled_capacitance(name, cell, factor), name, cell, _simulate(name, cell))
    side = "overstated" if factor > 1 else "understated"
    assert any(side in f for f in faults), faults


@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_limit_tolerance_just_past_and_just_inside(side):
    """The simulated transitions scaled so that the worst lies just past / just inside
    TOL_LIMIT of max_transition."""
    name, cell, eps = "omwell_tt_zero", "omw_inv_1", 1e-3
    text = LIBS[name].read_text()
    real = _simulate(name, cell)

    def scaled(margin):
        def simulate(out, slew, load):
            rows = real(out, slew, load)
            worst = max(r[2]["transition"] for r in rows)
            k = slew * (1 + side * margin) / worst
            return [(a, label, dict(m, transition=m["transition"] * k)) for a, label, m in rows]
        return simulate

    assert limit_sim_faults(text, name, cell, scaled(TOL_LIMIT + eps)) != []
    assert limit_sim_faults(text, name, cell, scaled(TOL_LIMIT - eps)) == []
