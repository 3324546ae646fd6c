"""The Liberty's arcs and pin capacitances against the cells' functions and against benches
of their own (bench.py), in every Liberty file:

- every arc's timing_sense follows from the output's `function` (unate only where every
  sensitizing side state agrees), every `when` arc is one sensitizing state with a
  matching `sdf_cond`, and every combinational arc carries both output edges;
- every sensitizing side state and both input edges are simulated at three table points:
  the default table must hold the worst of them and each `when` table its own state, within
  TOL_DELAY (TOL_TRANSITION for transitions), and the output must move the way the sense says;
- every input's capacitance from every state of the other inputs and the stored value, for
  both edges: rise/fall_capacitance and their ranges must give the largest and the smallest
  within TOL_CAP, and `capacitance` the largest of all.

Damaged copies must fail: the arcs as the characterizer first wrote them (the first
sensitizing state only, its sense), a non-unate arc without a falling edge, and a pin
capacitance taken in one state."""
from __future__ import annotations

import functools
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import arcset
import bench
import libcheck
from omwell import sim

ROOT = Path(__file__).resolve().parent.parent.parent
LIBS = arcset.LIBS
CASES = {f"omwell_{c.name}_{b.name}": (c, b) for c in sim.CORNERS for b in sim.BIASES}
RUNS = ROOT / "build" / "checks" / "independent"
# Measured against the committed files (issue 16, every combinational edge from its
# operating point, the driver's edge sampled every 0.05 slew), at the first, middle and
# last points of every arc's every side state and input edge in the four files: the
# default tables agree within 0.12 % in delay and 0.34 % in transition. Before the
# characterizer started every edge from the operating point, the stacked cells' tables
# were up to 5 % fast (omw_aoi21_1 A1 -> Y rising at 20 ps: 48.4 against 51.1 ps). A
# factor 2, a swapped edge (omw_inv_1's rise and fall transitions differ by 29 %) or the
# fastest side state for the worst (the split arcs' states differ by more than 5 %) lie
# far outside.
TOL_DELAY = 0.01
TOL_TRANSITION = 0.02
TOL_CAP = 0.02
_s = libcheck._s


def _lib(name: str):
    return parse_liberty(LIBS[name].read_text())


def _cells(lib) -> dict[str, object]:
    return {_s(c.args[0]): c for c in lib.get_groups("cell")}


def _combinational(cell) -> list[tuple[str, str]]:
    """(output, function) of each output with a combinational function."""
    return [(_s(p.args[0]), _s(p["function"])) for p in cell.get_groups("pin")
            if _s(p["direction"]) == "output" and p["function"] is not None
            and _s(p["function"]) not in ("IQ", "IQN") and libcheck.names(_s(p["function"]))]


def _inputs(cell) -> list[str]:
    return [_s(p.args[0]) for p in cell.get_groups("pin")
            if _s(p["direction"]) == "input" and p["is_analog"] is None]


COMBINATIONAL = sorted(c for c, g in _cells(_lib(next(iter(LIBS)))).items() if _combinational(g))
WITH_INPUTS = sorted(c for c, g in _cells(_lib(next(iter(LIBS)))).items() if _inputs(g))


# --- structure: senses, edges, conditions from the function -----------------------------------

@pytest.mark.parametrize("name", list(LIBS))
def test_senses_edges_and_conditions_follow_the_function(name):
    assert libcheck.arc_faults(LIBS[name].read_text(), name) == []


def _module(cell: str) -> str:
    text = (ROOT / "verilog" / "omwell.v").read_text()
    start = text.index(f"module {cell} (")
    return text[start:text.index("endmodule", start)]


@pytest.mark.parametrize("name", list(LIBS))
def test_every_sdf_cond_has_its_conditional_path_in_the_verilog(name):
    """An SDF COND from the Liberty's sdf_cond annotates the model's path of that condition."""
    missing = []
    for cell, group in _cells(_lib(name)).items():
        for pin in group.get_groups("pin"):
            for t in pin.get_groups("timing"):
                if t["sdf_cond"] is not None:
                    path = f"if ({_s(t['sdf_cond'])}) ({_s(t['related_pin'])} => {_s(pin.args[0])})"
                    if path not in _module(cell):
                        missing.append(f"{cell}: {path}")
    assert missing == []


def _first_state_only(lib, cell: str, out: str, pin: str) -> str:
    """The arc as the characterizer first wrote it: the first sensitizing state's tables
    and sense as the default, no `when` arcs."""
    group = _cells(lib)[cell]
    opin = group.get_groups("pin", out)[0]
    arcs = [t for t in opin.get_groups("timing") if _s(t["related_pin"]) == pin]
    first = next(t for t in arcs if t["when"] is not None)
    for t in arcs:
        if t is not first:
            opin.groups.remove(t)
    for key in ("when", "sdf_cond"):
        first.attributes = [a for a in first.attributes if a.name != key]
    return str(lib)


def test_mux_select_arc_as_first_written_is_caught():
    """omw_mux2_1 S -> X as positive_unate from its first state: the function says non-unate."""
    text = _first_state_only(_lib("omwell_ss_zero"), "omw_mux2_1", "X", "S")
    faults = libcheck.arc_faults(text, "damaged")
    assert any("omw_mux2_1 X <- S: timing_sense positive_unate, the function gives non_unate" in f
               for f in faults), faults


def test_non_unate_arc_without_a_falling_edge_is_caught():
    lib = _lib("omwell_tt_zero")
    default = libcheck.default_arc(_cells(lib)["omw_mux2_1"], "X", "S")
    assert _s(default["timing_sense"]) == "non_unate"
    for key in ("cell_fall", "fall_transition"):
        default.groups.remove(default.get_groups(key)[0])
    faults = libcheck.arc_faults(str(lib), "damaged")
    assert any("X <- S: non_unate arc without both output edges" in f for f in faults), faults


def test_wrong_sdf_cond_is_caught():
    lib = _lib("omwell_tt_zero")
    opin = _cells(lib)["omw_aoi21_1"].get_groups("pin", "Y")[0]
    arc = next(t for t in opin.get_groups("timing") if t["sdf_cond"] is not None)
    arc["sdf_cond"] = '"A1 == 1\'b1 && A2 == 1\'b1"'
    faults = libcheck.arc_faults(str(lib), "damaged")
    assert any("sdf_cond" in f and "does not match" in f for f in faults), faults


# --- every side state simulated ---------------------------------------------------------------

def _points(n1: int, n2: int) -> list[tuple[int, int]]:
    """(slew, load) table indices: both ends and the middle of each axis."""
    return [(0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1)]


def _cases(lib, cell) -> list[tuple[str, str, dict, float, float, tuple, int, int]]:
    """(input, output, side levels, slew, load, state, slew index, load index) of every
    sensitizing state of every arc at both ends and the middle of its axes (the default cell_rise
    table's own axes)."""
    out = []
    for o, func in _combinational(cell):
        ins = libcheck.names(func)
        for pin in ins:
            default = libcheck.default_arc(cell, o, pin)
            slews, loads = libcheck.axes(lib, default.get_groups("cell_rise")[0])
            for state in libcheck.states_of(func, pin, ins):
                for i, j in _points(len(slews), len(loads)):
                    out.append((pin, o, dict(state), slews[i] * 1e-9, loads[j] * 1e-12, state, i, j))
    return out


def _expect(lib, cell, case) -> tuple[float, float, float]:
    """The default table's largest delay and transition and its fastest transition at the
    case's point (s): to size the bench's window and choose its step only."""
    pin, out, _, slew, load = case[:5]
    arc = libcheck.default_arc(cell, out, pin)
    found = {}
    for key in libcheck.TIMING_TABLES:
        for table in arc.get_groups(key):
            i1, i2 = libcheck.axes(lib, table)
            found[key] = libcheck.interpolate(i1, i2, libcheck.values(table), slew * 1e9, load * 1e12) * 1e-9
    trans = [found[k] for k in ("rise_transition", "fall_transition") if k in found]
    return (max(found.get("cell_rise", 0), found.get("cell_fall", 0)), max(trans, default=0),
            min(trans, default=bench.STEP * bench.STEPS_PER_EDGE))


def _at(lib, table, slew: float, load: float) -> float:
    """A table's value (s) at a simulated point, from its own axes (an axis point itself
    when the tables of an arc share their axes, as they do)."""
    i1, i2 = libcheck.axes(lib, table)
    return libcheck.interpolate(i1, i2, libcheck.values(table), slew * 1e9, load * 1e12) * 1e-9


@functools.lru_cache(maxsize=None)
def _arc_sims(name: str, cell: str) -> tuple:
    """One transient per table point (each with a window to fit its slew and load)."""
    lib = arcset.reading(LIBS[name].read_text())
    points = sorted({(c[6], c[7]) for c in _cases(lib, _cells(lib)[cell])})
    return tuple(row for point in points for row in point_sims(name, cell, point))


@functools.lru_cache(maxsize=None)
def point_sims(name: str, cell: str, point: tuple[int, int]) -> tuple:
    """((case, {input edge: (output edge, delay, transition)}), ...) of every case at one
    table point (slew index, load index), one transient. test_limits takes the last point's
    where the tables end at the limits (the same cases: every arc, side state and edge)."""
    corner, bias = CASES[name]
    lib = arcset.reading(LIBS[name].read_text())
    group = _cells(lib)[cell]
    cases = [c for c in _cases(lib, group) if (c[6], c[7]) == point]
    expect = [_expect(lib, group, c) for c in cases]
    # the step follows the fastest edge the table expects; again finer if one came faster
    step = bench.step_for(min(e[2] for e in expect))
    while True:
        res = bench.arc_runs(cell, [c[:5] for c in cases], corner, bias, (RUNS / cell).resolve(),
                             f"arcs_{cell}_{name}_{point[0]}_{point[1]}",
                             expect=[e[:2] for e in expect], step=step)
        quickest = min(r[e][2] for r in res for e in r)
        if step <= bench.step_for(quickest):
            return tuple(zip(cases, res))
        step = bench.step_for(quickest)


def arc_value_faults(text: str, name: str, cell: str, sims) -> list[str]:
    """The default and `when` tables at the simulated points against the simulations."""
    lib = arcset.reading(text)
    group = _cells(lib)[cell]
    funcs = dict(_combinational(group))
    faults = []
    seen: dict[tuple, list] = {}
    points = {}
    for (pin, out, _, slew, load, state, i, j), result in sims:
        points[(pin, out, i, j)] = (slew, load)
        for in_edge, (out_edge, delay, trans) in result.items():
            seen.setdefault((pin, out, i, j, out_edge), []).append((state, in_edge, delay, trans))
    moved: dict[tuple, set] = {}
    for (pin, out, _, _, _, state, _, _), result in sims:
        out_edge = result["rise"][0]
        moved.setdefault((pin, out), set()).add("positive_unate" if out_edge == "rise" else "negative_unate")
    for (pin, out), kinds in sorted(moved.items()):
        simulated = next(iter(kinds)) if len(kinds) == 1 else "non_unate"
        got = _s(libcheck.default_arc(group, out, pin)["timing_sense"])
        if got != simulated:
            faults.append(f"{name} {cell} {pin} -> {out}: timing_sense {got}, simulated {simulated}")
    for (pin, out, i, j, edge), rows in sorted(seen.items()):
        where = f"{name} {cell} {pin} -> {out} {edge} at slew {i}, load {j}"
        slew, load = points[(pin, out, i, j)]
        default = libcheck.default_arc(group, out, pin)
        senses = {st: ("positive_unate" if in_edge == edge else "negative_unate") for st, in_edge, _, _ in rows}
        for key, k, tol in ((f"cell_{edge}", 2, TOL_DELAY), (f"{edge}_transition", 3, TOL_TRANSITION)):
            worst = max(r[k] for r in rows)
            tables = default.get_groups(key)
            if not tables:
                faults.append(f"{where}: no default {key}")
                continue
            value = _at(lib, tables[0], slew, load)
            if libcheck.outside(value, worst, tol):
                faults.append(f"{where}: default {key} {value * 1e12:.1f} ps, worst simulated state "
                              f"{worst * 1e12:.1f} ps")
            for state, in_edge, *measured in rows:
                arc = libcheck.when_arc(group, out, pin, state, libcheck.names(funcs[out]))
                if arc is None:
                    continue
                mine = _at(lib, arc.get_groups(key)[0], slew, load)
                if libcheck.outside(mine, measured[k - 2], tol):
                    faults.append(f"{where} when {state}: {key} {mine * 1e12:.1f} ps, simulated "
                                  f"{measured[k - 2] * 1e12:.1f} ps")
                if _s(arc["timing_sense"]) != senses[state]:
                    faults.append(f"{where} when {state}: timing_sense {_s(arc['timing_sense'])}, "
                                  f"simulated {senses[state]}")
    return faults


@pytest.mark.parametrize("name", list(LIBS))
@pytest.mark.parametrize("cell", COMBINATIONAL)
def test_every_side_state_simulated_against_the_tables(cell, name):
    assert arc_value_faults(LIBS[name].read_text(), name, cell, _arc_sims(name, cell)) == []


def test_arcs_from_the_first_state_only_are_caught():
    """The mux's S arc and the AOI21's B1 arc as first written: each state's table, as
    default, is faster than a simulated state, and the mux's sense is contradicted."""
    name = "omwell_ss_zero"
    for cell, out, pin in (("omw_mux2_1", "X", "S"), ("omw_aoi21_1", "Y", "B1")):
        text = _first_state_only(_lib(name), cell, out, pin)
        faults = arc_value_faults(text, name, cell, _arc_sims(name, cell))
        assert any(f"{pin} -> {out}" in f and "worst simulated state" in f for f in faults), (cell, faults)
    assert any("timing_sense positive_unate, simulated non_unate" in f for f in arc_value_faults(
        _first_state_only(_lib(name), "omw_mux2_1", "X", "S"), name, "omw_mux2_1", _arc_sims(name, "omw_mux2_1")))


@pytest.mark.parametrize("tol", [TOL_DELAY, TOL_TRANSITION, TOL_CAP], ids=["delay", "transition", "cap"])
def test_tolerances_just_past_and_just_inside_on_both_sides(tol):
    ref, eps = 100e-12, 1e-4
    for side in (-1, 1):
        assert libcheck.outside(ref * (1 + side * (tol + eps)), ref, tol)
        assert not libcheck.outside(ref * (1 + side * (tol - eps)), ref, tol)


# --- pin capacitance --------------------------------------------------------------------------

def _kind(cell) -> dict:
    ff, latch = cell.get_groups("ff"), cell.get_groups("latch")
    out = next((_s(p.args[0]) for p in cell.get_groups("pin") if p["function"] is not None
                and _s(p["function"]) == "IQ"), None)
    if ff:
        clear = _s(ff[0]["clear"])
        pin = libcheck.names(clear)[0]
        return {"clock": libcheck.names(_s(ff[0]["clocked_on"]))[0],
                "data": libcheck.names(_s(ff[0]["next_state"]))[0],
                "clear": pin, "clear_level": 0 if libcheck.boolean(clear, {pin: 0}) else 1, "output": out}
    if latch:
        return {"enable": libcheck.names(_s(latch[0]["enable"]))[0],
                "data": libcheck.names(_s(latch[0]["data_in"]))[0], "output": out}
    return {"last": [_s(p.args[0]) for p in cell.get_groups("pin") if p["clock"] is not None]}


@functools.lru_cache(maxsize=None)
def _cap_sims(name: str, cell: str) -> tuple:
    corner, bias = CASES[name]
    group = _cells(arcset.reading(LIBS[name].read_text()))[cell]
    return tuple(bench.cap_runs(cell, _inputs(group), _kind(group), corner, bias, (RUNS / cell).resolve(),
                                f"caps_{cell}_{name}"))


def _holds(group, sim: dict) -> int:
    """What a flip-flop or latch holds after its preamble wrote `written` and its inputs
    moved to `levels` (clock first: a rising clock stores D, which still holds the value)."""
    kind, levels = _kind(group), sim["levels"]
    if "clock" in kind:
        return 0 if levels[kind["clear"]] == kind["clear_level"] else sim["written"]
    return levels[kind["data"]] if levels[kind["enable"]] else sim["written"]


def cap_faults(text: str, name: str, cell: str, sims) -> list[str]:
    group = _cells(arcset.reading(text))[cell]
    faults = []
    for pin in _inputs(group):
        where = f"{name} {cell} {pin}"
        p = group.get_groups("pin", pin)[0]
        caps = {e: [s["cap"] for s in sims if s["pin"] == pin and s["edge"] == e] for e in ("rise", "fall")}
        stored = {s["stored"] for s in sims if s["pin"] == pin}
        if stored != {None} and stored != {0, 1}:
            faults.append(f"{where}: the bench reached stored values {stored} only")
        # each case must hold what its preamble wrote (0 where its levels clear it, D's level
        # where they open a latch)
        for s in sims:
            if s["pin"] == pin and s["stored"] is not None and s["stored"] != _holds(group, s):
                faults.append(f"{where}: the bench stored {s['stored']}, not {_holds(group, s)}, "
                              f"in {s['levels']} after writing {s['written']}")
        checks = [("capacitance", p["capacitance"], max(caps["rise"] + caps["fall"]))]
        for e in ("rise", "fall"):
            rng = p[f"{e}_capacitance_range"]
            lo_hi = [float(x) for x in rng] if rng is not None else [None, None]
            checks += [(f"{e}_capacitance", p[f"{e}_capacitance"], max(caps[e])),
                       (f"{e}_capacitance_range max", lo_hi[1], max(caps[e])),
                       (f"{e}_capacitance_range min", lo_hi[0], min(caps[e]))]
        for label, value, want in checks:
            if value is None:
                faults.append(f"{where}: no {label}")
            elif libcheck.outside(float(value) * 1e-12, want, TOL_CAP):
                faults.append(f"{where}: {label} {float(value) * 1e3:.3f} fF, simulated {want * 1e15:.3f} fF")
    return faults


@pytest.mark.parametrize("name", list(LIBS))
@pytest.mark.parametrize("cell", WITH_INPUTS)
def test_pin_capacitance_is_the_most_over_every_state(cell, name):
    assert cap_faults(LIBS[name].read_text(), name, cell, _cap_sims(name, cell)) == []


def test_a_state_that_did_not_store_its_value_is_caught():
    """The flip-flop's caps at ss, zero bias, with one case's stored value the other one (as
    when its preamble moved D 0.3 ns before the clock edge, inside the setup there)."""
    name = "omwell_ss_zero"
    sims = [dict(s) for s in _cap_sims(name, "omw_dfrtp_1")]
    assert cap_faults(LIBS[name].read_text(), name, "omw_dfrtp_1", sims) == []
    wrong = next(s for s in sims if s["written"] == 1 and s["stored"] == 1)
    wrong["stored"] = 0
    faults = cap_faults(LIBS[name].read_text(), name, "omw_dfrtp_1", sims)
    assert any("the bench stored 0, not 1" in f for f in faults), faults


def test_pin_capacitance_of_one_state_is_caught():
    """omw_nand2_1 A as first characterized: the other input low (the least it shows)."""
    name = "omwell_tt_zero"
    sims = _cap_sims(name, "omw_nand2_1")
    least = min(s["cap"] for s in sims if s["pin"] == "A" and s["edge"] == "rise" and s["levels"]["B"] == 0)
    lib = _lib(name)
    pin = _cells(lib)["omw_nand2_1"].get_groups("pin", "A")[0]
    pin["capacitance"] = f"{least * 1e12:.5f}"
    faults = cap_faults(str(lib), name, "omw_nand2_1", sims)
    assert any("omw_nand2_1 A: capacitance" in f for f in faults), faults
