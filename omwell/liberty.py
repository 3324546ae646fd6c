"""The characterizer: every cell's runs, scheduled, and the Liberty files written.

Every ngspice run is a batch: all table points of an arc's output edge in one run
(`alterparam`, `reset`, `tran` in a `.control` loop), every pin capacitance of a cell (of a
storing cell's state) in one run, every leakage state of a cell in one run, and each
constraint's search in one run (the search is ngspice control code). The runs of all cells,
corners and biases go in stages, each one pool of `jobs` workers, the costliest first.

Storing cells (the flip-flop, the latch, the sense latch) start every run from a held state
(omwell/held.py): the cell after a preamble that writes a value into it and moves its inputs
to their levels, simulated once per corner and bias, whose node voltages become the `.ic` of
the runs that follow. A run then simulates only the edges it measures; each checks that its
output starts at the level its edge leaves, so a run from the opposite stored value fails.

- Combinational arcs (input -> output) in every side state that sensitizes them (from the
  function: omwell/function.py, which also gives the timing sense), each input edge in a
  run of its own from the operating point; clock (enable) -> Q of the flip-flop (latch), one
  run per Q edge from the state before the clock edge that makes it; the latch's D -> Q while
  transparent and the flip-flop's RESET_B -> Q (clear); the sense latch's decision from the
  precharged operating point and its precharge from the decided state held SENSE_HOLD:
  cell_rise/cell_fall and rise/fall transition over 7 input slews (to MAX_TRANSITION) x 7
  output loads (to the output's measured max_capacitance), the input edges shaped as a
  real driver's. The default table is the worst state at every point; states that differ by more
  than SPLIT get `when`/`sdf_cond` arcs of their own. Internal energy per transition over
  the same points (the mean over the states by default), rise_power /
  fall_power = (charge drawn from VDD, VNW and VPW times their voltages) minus, for a
  rising output, the load's charge C x VDD times VDD.
- Setup and hold of the flip-flop's D against the rising CLK and of the latch's D against
  the falling GATE, recovery and removal of RESET_B against CLK: 3 clock slews x 3 data
  slews, 4 fF x drive on Q. A check passes when Q still crosses 50 % no later than 10 %
  after its crossing with the data far from the edge (clock-to-Q push-out of 10 %; for the
  latch's setup, the D -> Q delay) and ends at the right level; hold of the latch and
  removal pass when Q never moves more than 10 % of VDD off its held level. A failing run
  stops once its verdict is known. Each value is the passing end of a bracket no wider than
  the search's resolution (its range / 2^9: 2.4 ps at the fastest slews, 7 ps at the
  slowest), found from its neighbouring points' values by secant and regula falsi steps on
  the logarithm of Q's push-out, at most MAX_RUNS runs a point (`search`).
- Minimum pulse widths (CLK high and low, GATE high, RESET_B low; 20 ps edges): the
  narrowest pulse after which Q still makes its transition with at most 10 % push-out and
  ends at the right level, found the same way.
- Input pin capacitance from the charge an input draws (returns) on its rising (falling)
  edge, in every state of the other inputs and of the stored value (a storing cell's from
  its held state): the largest, and the ranges per edge. Leakage per input state (including
  the well-bias currents); for the flip-flop the states in reset, for the latch the
  transparent ones (an operating point of a holding cell would pick its content at random).

Thresholds: delays at 50 % of VDD, slews 20-80 %. Values are printed rounded (delays to
10 fs, constraints to 0.1 ps, leakage to 1 pW, about the operating point's absolute current
tolerance of 1 pA), and the runs repeat bit for bit, so the files regenerate
byte for byte.

This module lists every cell's runs, schedules them (the task pool), spot-checks a table
and is the command; the measurements are modules of their own: omwell/stimulus.py (the
driver's edge shape, the sources, the held states' preambles, RUNS), omwell/tables.py
(tables and max_capacitance), omwell/sequential.py (the storing cells' benches, constraint
and pulse-width searches), omwell/pins.py (pin capacitances, leakages) and
omwell/libwriter.py (the Liberty file).

    python -m omwell.liberty [--out DIR] [--jobs N] [--profile FILE]   # lib/ (make lib)
"""
from __future__ import annotations

import argparse
import itertools
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import build, extract, held, report, sim, stimulus, tool, verilog
from .function import arcs
from .libwriter import split_arcs, worst, write_lib
from .pins import CAP_EDGE, leakages, pin_capacitances
from .sequential import (PROBE_TSTEP, PULSE_SLEW, SETTLE, _constraint_points, comparator_benches, search,
                         sequential_probes, storing_benches)
from .stimulus import MAX_TRANSITION, _bracket, _lead, driver_shape, holding
from .tables import LIMIT_ITERATIONS, LIMIT_REACH, SLEWS, _timing, arc_bench, limit, output_loads, paced, tables

ROOT = build.ROOT


def _netlist_size(netlist: Path) -> int:
    return sum(1 for line in netlist.read_text().splitlines() if line[:1] in "RCXMrcxm")


def _inputs(cell: str, spec: dict) -> list[str]:
    sub = build.cdl.read(ROOT / "cells" / cell / f"{cell}.cdl")[cell]
    analog = {spec["comparator"]["bias"]} if "comparator" in spec else set()
    return [p for p in sub.ports if sub.pin_dirs.get(p) == "input" and p not in analog]


def benches(cell: str, netlist: Path, corner: sim.Corner, shape: dict) -> list[tuple[tuple, Bench]]:
    """Every arc of the cell as (key, bench): key ('arc', pin, output, timing sense, timing
    type, side state, the state's sense, the input edge; for a clock arc Q's edge) or
    ('comparator', output, timing type) for the sense latch's clock arcs."""
    spec = verilog.definition(ROOT / "cells" / cell)
    seq = spec.get("sequential")
    out = []

    def each_edge(pin: str, o: str, sense: str, kind: str, side: dict, state_sense: str) -> None:
        for edge in ("rise", "fall"):
            out.append((("arc", pin, o, sense, kind, tuple(side.items()), state_sense, edge),
                        arc_bench(netlist, cell, pin, o, side, state_sense, edge, corner, shape)))

    if seq:
        clk, q = seq.get("clock") or seq["enable"], seq["output"]
        for edge, bench in storing_benches(netlist, cell, spec, _inputs(cell, spec), corner, shape):
            if edge == "clear":
                out.append((("arc", seq["reset_b"], q, "positive_unate", "clear", (), "positive_unate", "fall"), bench))
            else:
                out.append((("arc", clk, q, "non_unate", "rising_edge", (), "non_unate", edge), bench))
        if seq["kind"] == "latch":
            each_edge(seq["data"], q, "positive_unate", "combinational", {seq["enable"]: 1}, "positive_unate")
    elif "comparator" in spec:
        comp = {**spec["comparator"], "spec": spec["spec"]}
        for o in (comp["output"], comp["output_b"]):
            out += [(("comparator", o, kind), bench) for kind, bench in
                    comparator_benches(netlist, cell, comp, o, corner, shape)]
    else:
        for arc in arcs(spec):
            for state, sense in zip(arc.states, arc.senses):
                each_edge(arc.pin, arc.out, arc.sense, "combinational", dict(state), sense)
    return out


def held_states(cell: str, corner: sim.Corner, shape: dict) -> list[held.Held]:
    """Every held state the cell's runs start from: each state of its inputs and stored
    value (the pin capacitances'), its searches' and its benches' own (the sense latch's
    decided state)."""
    spec = verilog.definition(ROOT / "cells" / cell)
    if not {"sequential", "comparator"} & set(spec):
        return []
    inputs = _inputs(cell, spec)
    states = held.states(spec, inputs)
    if "sequential" in spec:
        states += [probe.start for probe in sequential_probes(spec["sequential"]).values()]
    out = {h.name: h for h in (holding(spec, inputs, st, corner.vdd) for st in states)}
    for _, bench in benches(cell, extract.cached(cell), corner, shape):
        if bench.start is not None:
            out.setdefault(bench.start.name, bench.start)
    return list(out.values())


def _sweep_cost(size: int, bench: Bench, shape: dict, cmax: float) -> float:
    return size * sum(t["stop"] / t["step"] for s in SLEWS for c in output_loads(cmax)
                      for t in [_timing(bench, shape, s, c, cmax)]) * 1e-3


def held_tasks(cell: str, netlist: Path, corner: sim.Corner, bias: sim.Bias,
               shape: dict) -> list[tuple[float, tuple, object]]:
    """The preambles of one cell's held states at one corner and bias: (cost, key, call)."""
    run = (stimulus.RUNS / cell).resolve()
    size = _netlist_size(netlist)
    return [(size * h.at / held.SNAPSHOT_STEP * 1e-3, (cell, corner.name, bias.name, "held", h.name),
             lambda h=h: held.snapshot(netlist, cell, h, corner, bias, run)) for h in held_states(cell, corner, shape)]


def limit_tasks(cell: str, netlist: Path, corner: sim.Corner, bias: sim.Bias,
                shape: dict) -> list[tuple[float, tuple, object]]:
    """The max_capacitance searches of one cell at one corner and bias: (cost, key, call)."""
    run = (stimulus.RUNS / cell).resolve()
    size = _netlist_size(netlist)
    key = (cell, corner.name, bias.name)
    out = []
    for bkey, bench in benches(cell, netlist, corner, shape):
        t = _timing(bench, shape, MAX_TRANSITION, LIMIT_REACH, 1.0)
        out.append((size * (2 + LIMIT_ITERATIONS) * t["stop"] / 25e-12 * 1e-3, key + ("limit", bench.out) + bkey,
                    lambda bench=bench: limit(bench, corner, bias, run)))
    return out


def tasks(cell: str, netlist: Path, corner: sim.Corner, bias: sim.Bias, shape: dict,
          limits: dict) -> list[tuple[float, tuple, object]]:
    """The runs of one cell at one corner and bias, once its outputs' max_capacitance and
    its arcs' pace are known (limits, from max_capacitances): (estimated cost, key, call)."""
    spec = verilog.definition(ROOT / "cells" / cell)
    run = (stimulus.RUNS / cell).resolve()
    inputs = _inputs(cell, spec)
    size = _netlist_size(netlist)
    key = (cell, corner.name, bias.name)
    out = []
    if inputs:
        copies = len(inputs) * len(held.states(spec, inputs))
        out.append((size * copies * (CAP_EDGE + 1.5e-9) / 10e-12 * 1e-3, key + ("caps",),
                    lambda: pin_capacitances(netlist, cell, spec, inputs, corner, bias, run)))
    seq = spec.get("sequential")
    if seq:
        # states that fix what is stored: the flip-flop in reset, the latch transparent
        fixed = {seq["reset_b"]: 0} if "reset_b" in seq else {seq["enable"]: 1}
        free = [p for p in inputs if p not in fixed]
        states = [{**dict(zip(free, bits)), **fixed} for bits in itertools.product((0, 1), repeat=len(free))]
    elif "comparator" in spec:
        # precharged (CLK low, its idle state), without bias current: every node is driven.
        # With CLK held high and no decision (equal inputs) dn/dp float and the second
        # stage may stand half-way: an operating point there is no leakage figure.
        clock = spec["comparator"]["clock"]
        data_pins = [p for p in inputs if p != clock]
        states = [{**dict(zip(data_pins, bits)), clock: 0} for bits in itertools.product((0, 1), repeat=len(data_pins))]
    else:
        states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    out.append((size * 0.2 * len(states), key + ("leakages",), lambda: {
        tuple(sorted(st.items())): w for st, w in zip(states, leakages(netlist, cell, states, corner, bias, run))}))
    for bkey, bench in benches(cell, netlist, corner, shape):
        bench, c = paced(bench, limits["pace"][bkey]), limits["cmax"][bench.out]
        out.append((_sweep_cost(size, bench, shape, c), key + bkey,
                    lambda bench=bench, c=c: tables(bench, corner, bias, run, c)))
    if seq:
        for (pin, kind, edge), probe in sequential_probes(seq).items():
            points = [(PULSE_SLEW, PULSE_SLEW)] if kind == "min_pulse_width" else _constraint_points()
            name = f"{cell}_{pin}_{kind}_{edge}_{corner.name}_{bias.name}"
            cost = size * 6 * sum(_lead(shape) * max(p) + max(p) + SETTLE for p in points) / PROBE_TSTEP
            out.append((cost * 1e-3, key + ("probe", pin, kind, edge),
                        lambda probe=probe, points=points, name=name: search(
                            netlist, cell, spec, inputs, probe, points, corner, bias, run, name, shape)))
    return out


# Seconds each task took, by its key: (cell, corner, bias, part, ...). A task is ngspice runs
# of one thread, so with no more jobs than free cores its time is its CPU time.
TASK_SECONDS: dict[tuple, float] = {}
# The runs each constraint and pulse-width point's search took, by its task's key.
SEARCH_RUNS: dict[tuple, list[int]] = {}


def _pool(work: list, jobs: int | None, log, start: float) -> list:
    """Run (cost, key, call) tasks, the costliest first: [(key, value)]."""
    def run(task):
        begin = time.monotonic()
        value = task[2]()
        TASK_SECONDS[task[1]] = time.monotonic() - begin
        log(f"  {time.time() - start:6.0f} s  {' '.join(str(k) for k in task[1])}")
        return task[1], value

    with ThreadPoolExecutor(jobs or tool.cores()) as pool:
        return list(pool.map(run, sorted(work, key=lambda t: -t[0])))


def max_capacitances(found: list) -> dict[tuple, dict]:
    """{(cell, corner, bias): {'cmax': {output: max_capacitance}, 'pace': {arc key: (shortest
    edges, delay)}}} from the limit searches: max_capacitance is the least load over the
    output's arcs and side states, rounded down to 0.1 fF."""
    out: dict = {}
    for key, (load, *pace) in found:
        data = out.setdefault(key[:3], {"cmax": {}, "pace": {}})
        data["cmax"][key[4]] = min(data["cmax"].get(key[4], load), load)
        data["pace"][key[5:]] = tuple(pace)
    for data in out.values():
        data["cmax"] = {o: math.floor(c * 1e16) * 1e-16 for o, c in data["cmax"].items()}
    return out


def characterize_all(cells: list[str], jobs: int | None = None, log=print) -> dict:
    """{(cell, corner name, bias name): data} for every cell at every corner and bias: the
    driver's edge shapes and the storing cells' held states, then every output's
    max_capacitance, then the tables, pin capacitances, leakages and constraints; each stage
    one pool of `jobs` workers, the costliest runs first."""
    cases = [(corner, bias) for corner in sim.CORNERS for bias in sim.BIASES]
    with ThreadPoolExecutor(jobs or tool.cores()) as pool:
        netlists = dict(zip(cells, pool.map(lambda c: extract.cached(c).resolve(), cells)))
        shapes = dict(zip(cases, pool.map(lambda cb: driver_shape(*cb), cases)))
    start = time.time()
    _pool([t for c in cells for corner, bias in cases for t in held_tasks(c, netlists[c], corner, bias,
                                                                            shapes[corner, bias])], jobs, log, start)
    limits = max_capacitances(_pool([t for c in cells for corner, bias in cases
                                     for t in limit_tasks(c, netlists[c], corner, bias, shapes[corner, bias])],
                                    jobs, log, start))
    work = [t for c in cells for corner, bias in cases
            for t in tasks(c, netlists[c], corner, bias, shapes[corner, bias], limits.get((c, corner.name, bias.name), {"cmax": {}, "pace": {}}))]
    results: dict = {}
    for key, value in _pool(work, jobs, log, start):
        data = results.setdefault(key[:3], {"arcs": {}, "caps": {}, "leakage": {}, "constraints": {},
                                            "pulse": {}, "max_capacitance": limits.get(key[:3], {"cmax": {}})["cmax"]})
        part = key[3]
        if part == "caps":
            data["caps"].update(value)
        elif part == "leakages":
            data["leakage"].update(value)
        elif part == "arc":
            # (pin, output, timing sense, timing type) -> {(side state, its sense): tables},
            # each input edge's tables from a run of its own
            data["arcs"].setdefault(key[4:8], {}).setdefault((key[8], key[9]), {}).update(value)
        elif part == "comparator":
            clk = verilog.definition(ROOT / "cells" / key[0])["comparator"]["clock"]
            data["arcs"][(clk, key[4], "non_unate", key[5])] = {((), "non_unate"): value}
        elif part == "probe":
            pin, kind, edge = key[4:]
            values, SEARCH_RUNS[key] = value
            if kind == "min_pulse_width":
                data["pulse"][(pin, edge)] = values[0]
            else:
                data["constraints"].setdefault((pin, kind), {})[edge] = values
    for data in results.values():
        data["arcs"] = {k: sorted((*state, t) for state, t in v.items()) for k, v in sorted(
            data["arcs"].items(), key=lambda kv: (kv[0][1], kv[0][0], kv[0][3] != "rising_edge", kv[0][3]))}
    return results


def _interpolate(xs, ys, table, x, y) -> float:
    """Bilinear interpolation in a 2-D table (x along rows, y along columns)."""
    i, j = _bracket(xs, x), _bracket(ys, y)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - fx) * (1 - fy) * table[i][j] + fx * (1 - fy) * table[i + 1][j]
            + (1 - fx) * fy * table[i][j + 1] + fx * fy * table[i + 1][j + 1])


SPOT_SLEW = 0.15e-9  # between the table's 0.1 and 0.2 ns
SPOT_LOAD = 0.08  # of the output's max_capacitance: between the table's 0.05 and 0.12


def spot_check(cell: str, lib_text: str, netlist: Path, corner: sim.Corner, bias: sim.Bias,
               run_dir: Path) -> dict[str, tuple[float, float]]:
    """The cell's first arc re-simulated between table points, in every side state:
    {table: (the worst state simulated, from the interpolation of the default table)} for
    cell_rise and cell_fall, in seconds."""
    from liberty.parser import parse_liberty

    group = parse_liberty(lib_text).get_groups("cell", cell)[0]
    bkey, bench = benches(cell, netlist, corner, driver_shape(corner, bias))[0]
    pin, out = (bkey[1], bkey[2]) if bkey[0] == "arc" else (verilog.definition(
        ROOT / "cells" / cell)["comparator"]["clock"], bkey[1])
    opin = group.get_groups("pin", out)[0]
    cmax = float(opin["max_capacitance"]) * 1e-12
    load = SPOT_LOAD * cmax
    if bkey[0] == "arc":
        sim_tables = worst([(k[5], k[6], tables(b, corner, bias, run_dir, cmax, (SPOT_SLEW,), [load]))
                            for k, b in benches(cell, netlist, corner, driver_shape(corner, bias))
                            if k[:3] == bkey[:3]])
    else:
        sim_tables = tables(bench, corner, bias, run_dir, cmax, (SPOT_SLEW,), [load])
    timing = next(t for t in opin.get_groups("timing")
                  if str(t["related_pin"]).strip('"') == pin and t["when"] is None)
    result = {}
    # every delay table the Liberty's arc holds (a comparator's decision only falls, its
    # precharge only rises) must have been simulated
    for key in [k for k in ("cell_rise", "cell_fall") if timing.get_groups(k)]:
        if key not in sim_tables:
            raise RuntimeError(f"spot check of {cell} {bkey} at {corner.name}/{bias.name}: no simulated {key}")
        table = timing.get_groups(key)[0]
        index_1 = [float(v) * 1e-9 for v in table.get_array("index_1")[0]]
        index_2 = [float(v) * 1e-12 for v in table.get_array("index_2")[0]]
        values = [[float(v) * 1e-9 for v in row] for row in table.get_array("values")]
        result[key] = (sim_tables[key][0][0], _interpolate(index_1, index_2, values, SPOT_SLEW, load))
    return result


def logic_cells() -> list[str]:
    return [c for c in build.cell_names() if set(verilog.definition(ROOT / "cells" / c)) & {"function", "sequential", "comparator"}]


def generate(out_dir: Path, jobs: int | None = None, log=print) -> list[Path]:
    """Characterize every logic cell and write the four Liberty files into out_dir. The
    runs go to a folder of this output's own (build/char/<out_dir's name>), so that `make
    lib` and the regeneration test never share a run folder."""
    stimulus.RUNS = ROOT / "build" / "char" / out_dir.name
    areas = {c: w * h for c, (w, h) in report.lef_sizes(ROOT / "lef" / "omwell.lef").items()}
    results = characterize_all(logic_cells(), jobs, log)
    split = split_arcs(results)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner in sim.CORNERS:
        for bias in sim.BIASES:
            cells = {c: data for (c, co, b), data in results.items() if co == corner.name and b == bias.name}
            path = out_dir / f"omwell_{corner.name}_{bias.name}.lib"
            path.write_text(write_lib(corner, bias, cells, areas, split))
            paths.append(path)
    return paths


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "lib")
    parser.add_argument("--jobs", type=int, default=tool.cores())
    parser.add_argument("--profile", type=Path, help="write the seconds per cell, corner and bias "
                        "and per kind of run (held states, limits, tables, probes, caps, leakages) and the "
                        "searches' runs per point to this Markdown file")
    args = parser.parse_args(argv)
    start = time.time()
    for path in generate(args.out, args.jobs):
        print(f"wrote {path}")
    print(f"characterization: {time.time() - start:.0f} s with {args.jobs} jobs")
    if args.profile:
        args.profile.write_text(profile(TASK_SECONDS, args.jobs, SEARCH_RUNS))
        print(f"wrote {args.profile}")
    return 0


def profile(seconds: dict[tuple, float], jobs: int, runs: dict[tuple, list[int]] | None = None) -> str:
    """A Markdown table of the task seconds per cell (rows) and corner x bias (columns),
    and per kind of run; then the runs per point of the constraint and pulse-width searches."""
    kind = lambda key: {"limit": "limits", "arc": "tables", "comparator": "tables", "probe": "probes",
                        "caps": "caps", "leakages": "leakages", "held": "held"}[key[3]]
    cases = [f"{c.name} {b.name}" for c in sim.CORNERS for b in sim.BIASES]
    kinds = ["held", "limits", "tables", "probes", "caps", "leakages"]
    cells: dict[str, dict[str, float]] = {}
    for key, s in seconds.items():
        row = cells.setdefault(key[0], {})
        for column in (f"{key[1]} {key[2]}", kind(key)):
            row[column] = row.get(column, 0.0) + s
    lines = [f"Seconds of ngspice runs (one thread each; {jobs} jobs) per cell, `python -m omwell.liberty "
             f"--profile`.", "", "| cell | " + " | ".join(cases + kinds) + " | all |",
             "|---|" + "---:|" * (len(cases) + len(kinds) + 1)]
    order = sorted(cells, key=lambda c: -sum(cells[c].get(x, 0.0) for x in cases))
    total = {x: sum(cells[c].get(x, 0.0) for c in cells) for x in cases + kinds}
    for name, row in [(c, cells[c]) for c in order] + [("all", total)]:
        values = [row.get(x, 0.0) for x in cases + kinds]
        lines.append(f"| {name} | " + " | ".join(f"{v:.0f}" for v in values) + f" | {sum(values[:len(cases)]):.0f} |")
    if runs:
        lines += ["", "Runs per point of the constraint and pulse-width searches (all corners and biases):", "",
                  "| cell | search | points | runs | per point | most |", "|---|---|---:|---:|---:|---:|"]
        searches: dict[tuple, list[int]] = {}
        for key, counts in runs.items():
            searches.setdefault((key[0], " ".join(key[4:])), []).extend(counts)
        for (cell, what), counts in sorted(searches.items()):
            lines.append(f"| {cell} | {what} | {len(counts)} | {sum(counts)} | {sum(counts) / len(counts):.1f} "
                         f"| {max(counts)} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
