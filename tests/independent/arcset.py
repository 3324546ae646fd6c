"""Which arcs lead into each output of a cell, read here (not from omwell): combinational
arcs from the output's Liberty `function` (every sensitizing side state, libcheck), the
flip-flop's and latch's from the Liberty's own `ff` and `latch` groups, the sense latch's
from its definition.json (`comparator` and `spec`). Also the Liberty files, their corners
and biases, and the Liberty group each measured edge belongs to."""
from __future__ import annotations

import functools
import json
import os
from pathlib import Path

from liberty.parser import parse_liberty

import bench
import libcheck
from bench import Arc
from omwell import sim

ROOT = Path(__file__).resolve().parent.parent.parent
# the committed files; OMWELL_LIB_DIR judges another set (a trial run of the characterizer)
LIB_DIR = Path(os.environ.get("OMWELL_LIB_DIR", ROOT / "lib"))
CASES = {f"omwell_{c.name}_{b.name}": (c, b) for c in sim.CORNERS for b in sim.BIASES}
# every corner and bias: a missing file fails its tests (a glob would leave it out)
LIBS = {name: LIB_DIR / f"{name}.lib" for name in sorted(CASES)}
RUNS = (ROOT / "build" / "checks" / "independent").resolve()
_s = libcheck._s


def parse(name: str):
    """The file parsed afresh: for a caller that changes it (a damaged copy)."""
    return parse_liberty(LIBS[name].read_text())


@functools.lru_cache(maxsize=16)
def reading(text: str):
    """A Liberty text parsed once, for reading only: every test reads the same few files
    (and damaged copies of them), at 0.3 CPU-seconds a parse. A caller that changes the
    file takes parse() or parse_liberty() of its own."""
    return parse_liberty(text)


def cells(lib) -> dict[str, object]:
    return {_s(c.args[0]): c for c in lib.get_groups("cell")}


def definition(cell: str) -> dict:
    return json.loads((ROOT / "cells" / cell / "definition.json").read_text())


def inputs(group) -> list[str]:
    return [_s(p.args[0]) for p in group.get_groups("pin")
            if _s(p["direction"]) == "input" and p["is_analog"] is None]


def outputs(group) -> list[str]:
    return [_s(p.args[0]) for p in group.get_groups("pin") if _s(p["direction"]) == "output"]


def kind(cell: str, group) -> dict:
    """The pins a sequence needs: a flip-flop's clock, data, clear (and its active level),
    a latch's enable and data, a sense latch's comparator pins."""
    ff, latch = group.get_groups("ff"), group.get_groups("latch")
    if ff:
        clock, clear = _s(ff[0]["clocked_on"]), _s(ff[0]["clear"])
        cpin, rpin = libcheck.names(clock)[0], libcheck.names(clear)[0]
        if not libcheck.boolean(clock, {cpin: 1}):
            raise NotImplementedError(f"{cell}: a falling-edge flip-flop")
        return {"clock": cpin, "data": libcheck.names(_s(ff[0]["next_state"]))[0], "clear": rpin,
                "clear_level": 0 if libcheck.boolean(clear, {rpin: 0}) else 1}
    if latch:
        enable = _s(latch[0]["enable"])
        epin = libcheck.names(enable)[0]
        if not libcheck.boolean(enable, {epin: 1}):
            raise NotImplementedError(f"{cell}: a latch transparent while its enable is low")
        return {"enable": epin, "data": libcheck.names(_s(latch[0]["data_in"]))[0]}
    comp = definition(cell).get("comparator")
    if comp:
        return {"comparator": comp}
    return {}


def arcs_into(cell: str, group) -> dict[str, list[Arc]]:
    """{output: [Arc, ...]} of every arc into each output that has any (an output whose
    arcs the bench does not know raises)."""
    k = kind(cell, group)
    out: dict[str, list[Arc]] = {}
    for pin in group.get_groups("pin"):
        if _s(pin["direction"]) != "output":
            continue
        o = _s(pin.args[0])
        func = _s(pin["function"]) if pin["function"] is not None else None
        if func in ("IQ",) and "clock" in k:
            out[o] = [Arc(k["clock"], o, "ff_clock", timing_type="rising_edge"),
                      Arc(k["clear"], o, "ff_clear", timing_type="clear")]
        elif func in ("IQ",) and "enable" in k:
            out[o] = [Arc(k["data"], o, "latch_data", ((k["enable"], 1),), "combinational"),
                      Arc(k["enable"], o, "latch_enable", timing_type="rising_edge")]
        elif func is None and "comparator" in k and o in (k["comparator"]["output"], k["comparator"]["output_b"]):
            out[o] = [Arc(k["comparator"]["clock"], o, "sense", timing_type="edges")]
        elif func is not None and libcheck.names(func):
            ins = libcheck.names(func)
            out[o] = [Arc(p, o, "comb", state, "combinational")
                      for p in ins for state in libcheck.states_of(func, p, ins)]
        elif func is not None:
            continue  # a tie: no arcs
        else:
            raise NotImplementedError(f"{cell} {o}: no function the bench knows")
    return out


def timing_type_of(arc: Arc, label: str) -> str:
    """The Liberty timing_type of the group a measured edge belongs to: the sense latch's
    rising clock (its outputs fall) is `rising_edge`, its falling clock `falling_edge`."""
    if arc.kind == "sense":
        return "rising_edge" if label == "fall" else "falling_edge"
    return arc.timing_type


def default_group(group, arc: Arc, timing_type: str):
    """The timing group without `when` of this arc and type, or None."""
    pin = group.get_groups("pin", arc.out)[0]
    for t in pin.get_groups("timing"):
        tt = _s(t["timing_type"]) if t["timing_type"] is not None else "combinational"
        if _s(t["related_pin"]) == arc.pin and t["when"] is None and tt == timing_type:
            return t
    return None


def estimate(lib, group, arc: Arc, slew: float, load: float) -> tuple[float, float]:
    """The Liberty's largest delay and transition (s) of an arc near a point, only to size
    a bench's window (beyond the table, scaled with the load); (2 ns, 2 ns) without tables."""
    found = []
    types = ("rising_edge", "falling_edge") if arc.kind == "sense" else (arc.timing_type,)
    for tt in types:
        t = default_group(group, arc, tt)
        if t is None:
            continue
        for key in libcheck.TIMING_TABLES:
            for table in t.get_groups(key):
                i1, i2 = libcheck.axes(lib, table)
                x = min(max(slew * 1e9, i1[0]), i1[-1])
                y = min(max(load * 1e12, i2[0]), i2[-1])
                scale = max(1.0, load * 1e12 / i2[-1])
                v = libcheck.interpolate(i1, i2, libcheck.values(table), x, y) * 1e-9 * scale
                found.append((key, v))
    if not found:
        return 2e-9, 2e-9
    return (max((v for k, v in found if k.startswith("cell")), default=2e-9),
            max((v for k, v in found if k.endswith("transition")), default=2e-9))


def fastest(lib, group, arc: Arc, slew: float, load: float) -> float:
    """The Liberty's fastest output transition (s) of an arc near a point (to choose a step)."""
    found = []
    types = ("rising_edge", "falling_edge") if arc.kind == "sense" else (arc.timing_type,)
    for tt in types:
        t = default_group(group, arc, tt)
        for key in ("rise_transition", "fall_transition"):
            for table in (t.get_groups(key) if t is not None else []):
                i1, i2 = libcheck.axes(lib, table)
                x = min(max(slew * 1e9, i1[0]), i1[-1])
                y = min(max(load * 1e12, i2[0]), i2[-1])
                found.append(libcheck.interpolate(i1, i2, libcheck.values(table), x, y) * 1e-9)
    return min(found, default=bench.STEP * bench.STEPS_PER_EDGE)


@functools.lru_cache(maxsize=None)
def sense_spec(cell: str) -> dict | None:
    return definition(cell).get("spec")


def sweep(name: str, cell: str, arcs: list[Arc], points: list[tuple[float, float]], tag: str,
          text: str | None = None) -> dict:
    """The bench at every (slew, load) point (s, F) of every arc: {(arc, slew, load):
    {label: measured}}, one transient per slew (`<tag>_<cell>_<file>`, then `_s<k>` where
    there are several: a slow slew's edges do not run at a fast one's step); the windows
    sized from the Liberty `text` (the file's own by default). The step follows the fastest
    output edge the Liberty expects (bench.step_for), and a run whose fastest measured edge
    had fewer steps than that asks for runs again at the step it needs."""
    corner, bias = CASES[name]
    lib = reading(text if text is not None else LIBS[name].read_text())
    group = cells(lib)[cell]
    slews = sorted({slew for slew, _ in points})
    found: dict = {}
    for k, slew in enumerate(slews):
        pts = []
        for s, load in points:
            if s == slew:
                est = [estimate(lib, group, a, slew, load) for a in arcs]
                delay, trans = max(e[0] for e in est), max(e[1] for e in est)
                pts.append((slew, load, bench.settle_window(delay, trans)))
        step = bench.step_for(min(fastest(lib, group, a, slew, load) for a in arcs for _, load, _ in pts))
        run = f"{tag}_{cell}_{name}" + (f"_s{k}" if len(slews) > 1 else "")
        while True:
            part = bench.arc_sweep(cell, arcs, kind(cell, group), pts, corner, bias, RUNS / cell, run, step,
                                   sense_spec(cell))
            quickest = min(m["transition"] for res in part.values() for m in res.values())
            if step <= bench.step_for(quickest):
                break
            step = bench.step_for(quickest)
        found.update(part)
    return found


def worst_states(lib, group, arcs, points) -> list:
    """The side states worth simulating for the default tables at these points: where an
    arc has a `when` table per state, the states whose tables are the largest (any table,
    any point; test_arcs holds each `when` table to its state and the default to the
    worst); every state where it has none (its states lie within 5 % of each other)."""
    keep = []
    by_pin: dict[tuple, list] = {}
    for arc in arcs:
        by_pin.setdefault((arc.pin, arc.out, arc.kind), []).append(arc)
    for (pin, out, kind), states in by_pin.items():
        if kind != "comb" or len(states) == 1:
            keep += states
            continue
        inputs = sorted({p for a in states for p, _ in a.side} | {pin})
        whens = {a: libcheck.when_arc(group, out, pin, a.side, inputs) for a in states}
        if any(w is None for w in whens.values()):
            keep += states
            continue
        chosen = set()
        for key in libcheck.TIMING_TABLES:
            for slew, load in points:
                value = {}
                for a, w in whens.items():
                    if w.get_groups(key):
                        t = w.get_groups(key)[0]
                        i1, i2 = libcheck.axes(lib, t)
                        value[a] = libcheck.interpolate(i1, i2, libcheck.values(t), slew * 1e9, load * 1e12)
                if value:
                    chosen.add(max(value, key=value.get))
        keep += [a for a in states if a in chosen]
    return keep
