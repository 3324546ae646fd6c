"""Characterization from extracted netlists and the Liberty writer.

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

    python -m omwell.liberty [--out DIR] [--jobs N] [--profile FILE]   # lib/ (make lib)
"""
from __future__ import annotations

import argparse
import fcntl
import itertools
import math
import os
import re
import sys
import threading
import time
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import bounds, build, extract, held, report, sim, tool, verilog
from .function import arcs, condition

ROOT = build.ROOT
RUNS = ROOT / "build" / "char"
# The slowest edge a pin may see or make (20-80 %), everywhere: input pins, outputs and the
# library's default. Why 1 ns: see MAX_TRANSITION in the README (the cells' short-circuit
# energy and the block's clock); every output's max_capacitance is measured against it.
MAX_TRANSITION = 1.0e-9
# Input slews (20-80 %) of every delay and energy table, up to MAX_TRANSITION: about twice
# apart where delays bend (fast edges), wider where they are straight.
SLEWS = (0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.4e-9, 0.7e-9, MAX_TRANSITION)
# Loads of an output's tables as fractions of its max_capacitance in that file: dense at
# small loads (where the input slew still sets the delay), up to the limit itself.
LOAD_FRACTIONS = (0.005, 0.02, 0.05, 0.12, 0.25, 0.5, 1.0)
CSLEWS = (0.02e-9, 0.2e-9, MAX_TRANSITION)  # constraint tables: clock (related) x data (constrained)
CLOAD = 4e-15  # load on Q for the constraints and pulse widths, times the drive
# Edges of the minimum-pulse-width tests: the fastest slew, so that the narrowest pulse is
# limited by the cell, not by its edges. The range searched starts at a pulse one edge wide:
# its edges overlap (they add up) and it stays a runt, which no cell takes.
PULSE_SLEW = 0.02e-9
PULSE_NARROWEST = PULSE_SLEW
PUSH_OUT = 1.1  # a constraint fails once Q crosses later than 110 % of its delay
TSTEP = "10p"  # transient step of the pin capacitances (a charge, not a crossing)
# the constraint and pulse-width searches' runs: the checks read levels, not slopes (the
# flip-flop's setup and hold the same as at 2 ps), where the slews allow (`_step`)
PROBE_TSTEP = 20e-12
# The table sweeps' time step is fixed per point (ngspice's truncation error control does
# not act on these cells: its charge tolerance, 1e-14 C, is above a few-fF node's charge, so
# the step is the largest step), an eighth of the shortest output edge the point can have
# (at 10 ps steps a 10 ps edge came out 17 % long, at 5 ps 5 %). A fixed step also repeats:
# a step that followed the edges (a smaller chgtol) followed the netlist's element order,
# which klayout-pex does not repeat, and moved the tables in the fifth digit between clones.
STEP_PER_EDGE = 8
MIN_STEP, MAX_STEP = 1e-12, 25e-12
# How long an output takes to settle after its input's 50 % point: the cell's own delay,
# then half the input's slew and RESPONSE of its own edges (about MAX_TRANSITION x load /
# max_capacitance; the driver's shape reaches 98 % 1.9 edges after its 50 % point), or
# the input's own tail, whichever ends later.
RESPONSE = 3.0
LIMIT_STEP = "25p"  # the max_capacitance search: the tables' step at their last point
LIMIT_ITERATIONS = bounds.LIMIT_SECANT_STEPS  # secant steps on the load after two starting loads
LIMIT_START = (40e-15, 100e-15)  # times the drive
LIMIT_REACH = 1.3  # the search's edge times allow transitions up to this x MAX_TRANSITION
LIMIT_CONVERGED = 0.002  # the found load's transition within 0.2 % of MAX_TRANSITION
LIMIT_DELAY = 2e-9  # a bound on any cell's delay near no load (the sense latch's: 0.5 ns at ss)
# The input edges are shaped as a real driver makes them (not an ideal ramp, whose delays
# came out 2 to 10 % short of a driven bench): the output edge of the 4th omw_inv_1 in a
# chain of five, each loaded with 10 fF, at the same corner and bias, normalized to its
# 50 % time and its 20-80 % time, so the slew index is the edge's 20-80 % time.
DRIVER, DRIVER_STAGES, DRIVER_LOAD = "omw_inv_1", 5, 10e-15
# Its samples: every SHAPE_STEP of its 20-80 % time over SHAPE_SPAN around its 50 % point,
# the bump its input couples in first included. Outside the span it is within SHAPE_REST of
# its rails at every corner and bias (checked), and linear between the samples it is within
# 4e-4 of VDD of the driver's own edge (the 11 levels 2 % ... 99 % of the first trial were
# up to 1 % of VDD off: delays up to 1.7 % apart from a bench's finer rendering).
SHAPE_SPAN = (-2.3, 2.6)
SHAPE_STEP = 0.05
SHAPE_REST = 5e-3
# The sources are B sources (`pwl(time, ...)`), which set no breakpoints (a PWL source cuts
# ngspice's step at each of its points: the flip-flop's constraint runs took 1.3 times as long
# with 30 points an edge as with 11), so a run's step must sample every shaped edge itself:
# at least EDGE_SAMPLES steps in its 20-80 % time.
EDGE_SAMPLES = 2


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def _ns(t: float) -> str:
    return f"{t * 1e9:.6g}n"


_SHAPES: dict = {}
_SHAPES_LOCK = threading.Lock()


def driver_shape(corner: sim.Corner, bias: sim.Bias) -> dict[str, tuple[tuple[float, float], ...]]:
    """{'rise'|'fall': ((k, u), ...)}: the driver's edge as the fraction u of its swing at
    the time t50 + k x (its 20-80 % time), k every SHAPE_STEP over SHAPE_SPAN, u from 0 to 1
    and rounded to 1e-4 so that the shape repeats from run to run."""
    with _SHAPES_LOCK:
        key = (corner.name, bias.name)
        if key not in _SHAPES:
            (RUNS / DRIVER).mkdir(parents=True, exist_ok=True)
            # other processes (pytest-xdist workers) measure it in the same folder: one at a
            # time, so that none reads another's half-written waveform
            with open(RUNS / DRIVER / f".driver_{corner.name}_{bias.name}.lock", "w") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                _SHAPES[key] = _measure_shape(corner, bias)
        return _SHAPES[key]


def _measure_shape(corner: sim.Corner, bias: sim.Bias) -> dict:
    netlist = extract.cached(DRIVER).resolve()
    ports = sim.subckt_ports(netlist, DRIVER)
    v = corner.vdd
    name = f"driver_{corner.name}_{bias.name}"
    lines = _head(netlist, DRIVER, corner, bias, name)
    lines.append(f"Vin n0 0 PWL(0 0 0.5n 0 0.55n {v} 3n {v} 3.05n 0)")
    for k in range(DRIVER_STAGES):
        pins = {"A": f"n{k}", "Y": f"n{k + 1}"}
        lines += [f"X{k} {' '.join(pins.get(p, p) for p in ports)} {DRIVER}", f"C{k} n{k + 1} 0 {DRIVER_LOAD:g}"]
    # an even number of inversions: the tap rises with the input, then falls at 3 ns
    wave = RUNS / DRIVER / f"{name}.txt"
    lines += [".control", *sim.control_tran("0.5p", "5.5n"), f"wrdata {wave} v(n{DRIVER_STAGES - 1})",
              ".endc", ".end"]
    sim.run_deck("\n".join(lines) + "\n", RUNS / DRIVER, name)
    rows = [[float(x) for x in line.split()] for line in wave.read_text().splitlines() if line.strip()]
    shapes = {}
    for edge, part in (("rise", [r for r in rows if r[0] < 2.75e-9]), ("fall", [r for r in rows if r[0] >= 2.75e-9])):
        times = [r[0] for r in part]
        done = [r[1] / v if edge == "rise" else 1 - r[1] / v for r in part]  # fraction of the swing
        crossing = lambda u: next(t0 + (u - d0) * (t1 - t0) / (d1 - d0) for t0, t1, d0, d1
                                  in zip(times, times[1:], done, done[1:]) if d0 < u <= d1)
        t50, t2080 = crossing(0.5), crossing(0.8) - crossing(0.2)
        at = lambda k: _linear(times, done, t50 + k * t2080)
        outside = [abs(d - (k > 0)) for t, d in zip(times, done) for k in [(t - t50) / t2080]
                   if not SHAPE_SPAN[0] <= k <= SHAPE_SPAN[1]]
        if max(outside) > SHAPE_REST:
            raise RuntimeError(f"{name}: the driver's {edge} edge moves by {max(outside):.4f} of VDD outside "
                               f"{SHAPE_SPAN} slews around its 50 % point; see {RUNS / DRIVER / name}.log")
        n = round((SHAPE_SPAN[1] - SHAPE_SPAN[0]) / SHAPE_STEP)
        ks = [round(SHAPE_SPAN[0] + i * SHAPE_STEP, 4) for i in range(n + 1)]
        # on its rails at the span's ends; rounded so that the shape repeats from run to run
        shapes[edge] = ((ks[0], 0.0),) + tuple((k, round(at(k), 4)) for k in ks[1:-1]) + ((ks[-1], 1.0),)
    return shapes


def _bracket(xs: list[float], x: float) -> int:
    """The interval of increasing xs that holds x (the first or last beyond the ends)."""
    return min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)


def _linear(xs: list[float], ys: list[float], x: float) -> float:
    """ys at x, linear between the points (xs increasing)."""
    i = _bracket(xs, x)
    return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])


def _lead(shape: dict) -> float:
    """How long before its 50 % point an edge starts, per unit of slew."""
    return max(-s[0][0] for s in shape.values())


def _tail(shape: dict) -> float:
    """How long after its 50 % point an edge ends, per unit of slew."""
    return max(s[-1][0] for s in shape.values())


RAMP = {e: ((-1 / 1.2, 0.0), (1 / 1.2, 1.0)) for e in ("rise", "fall")}  # 20-80 % in one slew


def _pwl(pin: str, level: float, edges: list[tuple[str, float, str]], shape: dict) -> str:
    """A source from its first level and edges (50 % time, new level, 20-80 % slew), each
    edge in the driver's shape; times and slews may be parameter expressions. The edges add up (a B source with one pwl() of each edge's own,
    from 0 to 1 and flat on both sides), so two edges may overlap, as in a narrow pulse.
    (ngspice reads parameter expressions in the points only where the expression begins
    with a pwl(): the first level comes last.)"""
    terms, first = [], level
    for t50, new, slew in edges:
        points = ", ".join(f"{{{t50}{k:+.4f}*{slew}}}, {u:.6g}" for k, u in shape["rise" if new > level else "fall"])
        terms.append(f"pwl(time, 0, 0, {points}, 1, 1)*({new - level:g})")
        level = new
    return f"B{pin} {pin} 0 V = {' + '.join(terms + [f'{first:g}'])}"


def _ramps(pin: str, level: float, edges: list[tuple[str, float, str]]) -> str:
    """A PWL source of plain ramps (50 % time, new level, 20-80 % slew), for the held
    states' preambles and the pin capacitances: ngspice's step breaks at its corners, so an edge's charge comes out within
    0.2 % of a 1 ps step at 10 ps (with a B source, which sets no breakpoints, 3 % apart)."""
    points = [f"0 {level:g}"]
    for t50, new, slew in edges:
        points += [f"'{t50}{k:+.4f}*{slew}' {level + (new - level) * u:g}" for k, u in RAMP["rise"]]
        level = new
    return f"V{pin} {pin} 0 PWL({' '.join(points)})"


def _step(step: float, slews: list[float]) -> float:
    """A run's step: at most `step`, and short enough to sample each of its shaped input
    edges EDGE_SAMPLES times (rounded to 0.1 ps so that the steps repeat)."""
    return round(min([step] + [s / EDGE_SAMPLES for s in slews]) * 1e13) * 1e-13


def _head(netlist: Path, cell: str, corner: sim.Corner, bias: sim.Bias, name: str) -> list[str]:
    return [f"* {name}", f".include {netlist}"] + sim.header(corner, bias) + [".option klu"]


def _energy_meas(a: float, b: float) -> list[str]:
    return [f"integ i(V{s}) from={_ns(a)} to={_ns(b)}" for s in ("vdd", "vnw", "vpw")]


def _energy(q: list[float], corner: sim.Corner, bias: sim.Bias, load: float) -> float:
    """Internal energy (J) of one transition from the charges of VDD, VNW and VPW over its
    window, less what VDD put into the load then: C x VDD x the output's rise from its
    level at the window's start (q[3]) to its highest in it (q[4]). For a rising output
    that is its edge; for a falling one what is left of the edge before, so an edge not
    quite settled at the window's end counts in neither window as internal energy."""
    drawn = -(q[0] * corner.vdd + q[1] * bias.vnw(corner) + q[2] * bias.vpw(corner))
    return drawn - load * corner.vdd * max(q[4] - q[3], 0.0)


def _edge_meas(trig: str, trig_edge: str, n_trig: int, out: str, out_edge: str, v: float) -> list[str]:
    h, lo, hi = v / 2, 0.2 * v, 0.8 * v
    a, b = (lo, hi) if out_edge == "rise" else (hi, lo)
    return [f"trig v({trig}) val={h:g} {trig_edge}={n_trig} targ v({out}) val={h:g} {out_edge}=1",
            f"trig v({out}) val={a:g} {out_edge}=1 targ v({out}) val={b:g} {out_edge}=1"]


@dataclass(frozen=True)
class Bench:
    """One arc's deck for one output edge, for its tables and for its output's limit: the
    input edge at t1 (parameters t1, tslew, cload), the output's delay and transition
    (meas[0], meas[1]) and its energy from the input edge's start to the end. A bench with
    a held state starts from it (`.ic`), else from the operating point."""
    cell: str
    netlist: Path
    out: str
    name: str
    stimulus: tuple[str, ...]
    meas: tuple[str, ...]
    edge: str  # the output's: 'rise' or 'fall'
    t_start: float  # the input edge starts no earlier
    base: float  # the cell's own delay, before the load's share (a bound until measured)
    # the shortest output edges at the fastest and the slowest input slew, near no load
    # (measured with the limit): they set the step of the tables' points
    shortest: tuple[float, float] = (MIN_STEP * STEP_PER_EDGE, MIN_STEP * STEP_PER_EDGE)
    start: held.Held | None = None  # the held state it starts from; None: the operating point


def _timing(bench: Bench, shape: dict, slew: float, load: float, cmax: float) -> dict[str, float]:
    """Edge time, stop and step of one table point."""
    lead = _lead(shape) * slew + 0.05e-9
    response = bench.base + max(_tail(shape) * slew, slew / 2 + RESPONSE * MAX_TRANSITION * load / cmax)
    t1 = bench.t_start + lead
    # the shortest output edge this point can make: the edge near no load at this slew
    # (between the two measured ones) or the load's share of the limit's edge (the
    # fastest arc into an output may be 2.5 times as fast as the one that sets the limit)
    fast, slow = bench.shortest
    unloaded = fast + (slow - fast) * (slew - SLEWS[0]) / (MAX_TRANSITION - SLEWS[0])
    shortest = max(unloaded, 0.4 * MAX_TRANSITION * load / cmax)
    step = min(max(shortest / STEP_PER_EDGE, MIN_STEP), MAX_STEP)
    return {"t1": t1, "lead": lead, "stop": t1 + response, "step": _step(step, [slew])}


def _deck(bench: Bench, corner: sim.Corner, bias: sim.Bias, name: str, run_dir: Path) -> list[str]:
    """The deck up to its `.control` line; a held bench's with the `.ic` of its state."""
    ports = sim.subckt_ports(bench.netlist, bench.cell)
    lines = _head(bench.netlist, bench.cell, corner, bias, name)
    lines += [".param tslew=100p cload=4f t1=1n"] + list(bench.stimulus)
    if bench.start is not None:
        lines += held.initial(held.snapshot(bench.netlist, bench.cell, bench.start, corner, bias, run_dir))
    return lines + [f"Xdut {' '.join(ports)} {bench.cell}", f"Cload {bench.out} 0 'cload'", ".control"]


def _start_lines(bench: Bench) -> list[str]:
    """A held bench's run that reports its output's level at the start (`_checked` reads
    it), after the vectors the deck keeps are declared; nothing from the operating point."""
    return [] if bench.start is None else held.start_lines(bench.out)


def _checked(bench: Bench, corner: sim.Corner, stdout: str, name: str, run_dir: Path) -> None:
    if bench.start is not None:
        held.check_start(stdout, bench.out, 0 if bench.edge == "rise" else 1, corner.vdd, bench.start.name,
                         run_dir / f"{name}.log")


def _sweep(bench: Bench, corner: sim.Corner, bias: sim.Bias, run_dir: Path, slews, loads,
           cmax: float) -> list[list[float]]:
    """All slew x load points of one arc in one ngspice run, each with its own edge time,
    stop and step: the delay and transition, then the three charges over the energy window
    and the output's voltage at its start and its highest."""
    shape = driver_shape(corner, bias)
    name = f"{bench.name}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}"
    lines = _deck(bench, corner, bias, name, run_dir) + _start_lines(bench)
    n_meas = len(bench.meas) + 5
    for s in slews:
        for j, c in enumerate(loads):
            t = _timing(bench, shape, s, c, cmax)
            begin, end = t["t1"] - t["lead"], t["stop"]
            meas = list(bench.meas) + _energy_meas(begin, end) + [
                f"find v({bench.out}) at={_ns(begin)}", f"max v({bench.out}) from={_ns(begin)} to={_ns(end)}"]
            # a parameter takes effect after a `reset` (which reads the netlist again); the
            # load is a device value, which `alter` sets without one: one reset per slew
            if j == 0:
                lines += [f"alterparam tslew={s:g}", f"alterparam t1={t['t1']:g}", "reset"]
            lines += [f"alter cload = {c:g}", *sim.control_tran(t["step"], t["stop"])]
            lines += [f"meas tran m{k} {m}" for k, m in enumerate(meas)]
            lines += ['echo "POINT ' + " ".join(f"$&m{k}" for k in range(n_meas)) + '"', "destroy all"]
    lines += [".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    _checked(bench, corner, stdout, name, run_dir)
    points = []
    for line in stdout.splitlines():
        if line.startswith("POINT"):
            try:
                points.append([float(x) for x in line.split()[1:]])
            except ValueError:
                break
    if len(points) != len(slews) * len(loads) or any(len(p) != n_meas for p in points):
        raise RuntimeError(f"{name}: not every table point was measured; see {run_dir / name}.log")
    return points


def tables(bench: Bench, corner: sim.Corner, bias: sim.Bias, run_dir: Path, cmax: float,
           slews=SLEWS, loads=None) -> dict:
    """cell_<edge>, <edge>_transition and <edge>_power of the output edge over slews x
    loads (by default the output's loads: LOAD_FRACTIONS of cmax)."""
    loads = list(loads or output_loads(cmax))
    points = _sweep(bench, corner, bias, run_dir, slews, loads, cmax)
    n, m, edge = len(slews), len(loads), bench.edge
    grid = lambda f: [[f(points[i * m + j], j) for j in range(m)] for i in range(n)]
    return {"loads": loads, "slews": list(slews), f"cell_{edge}": grid(lambda p, j: p[0]),
            f"{edge}_transition": grid(lambda p, j: p[1]),
            f"{edge}_power": grid(lambda p, j: _energy(p[2:7], corner, bias, loads[j]))}


def output_loads(cmax: float) -> list[float]:
    """An output's table loads: LOAD_FRACTIONS of its max_capacitance, to 0.01 fF."""
    return [round(cmax * f * 1e17) * 1e-17 for f in LOAD_FRACTIONS]


PACE_LOAD = 0.5e-15  # times the drive: below every table's first load


def limit(bench: Bench, corner: sim.Corner, bias: sim.Bias, run_dir: Path) -> tuple[float, float, float, float]:
    """(limit, shortest edges at the fastest and slowest slew, delay): the load (F) at
    which the arc's output edge, with MAX_TRANSITION input edges, reaches MAX_TRANSITION,
    by secant steps from two starting loads; and, near no load (PACE_LOAD), its output's
    edge at the fastest and at the slowest input slew and its delay at the fastest, which
    pace the tables' runs. One ngspice run; each evaluation stops once its output has
    passed 80 % of its swing (its delay and transition are known then)."""
    shape = driver_shape(corner, bias)
    name = f"{bench.name}_{corner.name}_{bias.name}_limit"
    lines = _deck(bench, corner, bias, name, run_dir)
    # the runs stop at the output's 80 %, so their end may lie well past it: the cell's own
    # delay, not yet measured, is taken as at least LIMIT_DELAY
    bench = replace(bench, base=max(bench.base, LIMIT_DELAY))
    d = drive(bench.cell)
    v = corner.vdd
    passed = f"v({bench.out}) > {0.8 * v:g}" if bench.edge == "rise" else f"v({bench.out}) < {0.2 * v:g}"

    def at(slew: float, reach: float) -> tuple[list[str], dict]:
        t = _timing(bench, shape, slew, reach, 1.0)
        return [f"alterparam tslew={slew:g}", f"alterparam t1={t['t1']:g}", "reset"], t

    def evaluate(load: str, t: dict, step: str, result: str) -> list[str]:
        # an edge that does not end in time counts as far too slow; the results are copied
        # into vectors declared before the first run, which `destroy all` leaves
        return [f"alter cload = {load}", f"stop when {passed}", *sim.control_tran(step, t["stop"]),
                f"let r0 = {10 * MAX_TRANSITION:g}", f"meas tran r0 {bench.meas[1]}",
                f"let d0 = {10 * MAX_TRANSITION:g}", f"meas tran d0 {bench.meas[0]}", f"let {result} = r0",
                "let delay = d0", "destroy all"]

    pace_load = PACE_LOAD * d
    lines += [f"let {x} = 0" for x in ("edge", "delay", "la", "lb", "ta", "tb", "lc", "tc")] + _start_lines(bench)
    # steps: a quarter of the fastest edges seen (10 ps); the slowest slew's edges near no
    # load are at least its driver's own edge (some 30 ps). Only the pace: within 80 %.
    for slew, tag, step in ((SLEWS[0], "FAST", "2.5p"), (MAX_TRANSITION, "SLOW", "8p")):
        params, t = at(slew, pace_load / (LIMIT_START[1] * d))
        lines += params + evaluate(f"{pace_load:g}", t, step, "edge") + [f'echo "{tag} $&edge $&delay"']
    # edge times for transitions up to LIMIT_REACH x the limit; an edge that does not end
    # in time counts as far too slow, and the next step goes back
    params, t = at(MAX_TRANSITION, LIMIT_REACH)
    lines += params
    lines += [f"let la = {LIMIT_START[0] * d:g}", f"let lb = {LIMIT_START[1] * d:g}"]
    lines += evaluate("$&la", t, LIMIT_STEP, "ta") + evaluate("$&lb", t, LIMIT_STEP, "tb")
    lines += [f"repeat {LIMIT_ITERATIONS}",
              "  let lc = lb", "  if tb <> ta",  # converged: stay
              f"    let lc = lb + ({MAX_TRANSITION:g} - tb) * (lb - la) / (tb - ta)", "  end",
              "  if lc < lb / 2", "    let lc = lb / 2", "  end", "  if lc > lb * 2", "    let lc = lb * 2", "  end"]
    lines += ["  " + x for x in evaluate("$&lc", t, LIMIT_STEP, "tc")]
    lines += ["  let la = lb", "  let ta = tb", "  let lb = lc", "  let tb = tc", "end",
              'echo "LIMIT $&lb $&tb"', ".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    _checked(bench, corner, stdout, name, run_dir)
    found = {line.split()[0]: line.split()[1:] for line in stdout.splitlines()
             if line.split()[:1] in (["LIMIT"], ["FAST"], ["SLOW"])}
    log = run_dir / f"{name}.log"
    try:
        load, tr = (float(x) for x in found["LIMIT"])
        fast, delay = (float(x) for x in found["FAST"])
        slow = float(found["SLOW"][0])
    except (KeyError, ValueError):
        raise RuntimeError(f"{name}: no limit found; see {log}") from None
    if abs(tr / MAX_TRANSITION - 1) > LIMIT_CONVERGED:
        raise RuntimeError(f"{name}: the search ended at {load * 1e15:.2f} fF with a {tr * 1e12:.1f} ps "
                           f"transition, not {MAX_TRANSITION * 1e12:g} ps; see {log}")
    if max(fast, slow, delay) >= 10 * MAX_TRANSITION:
        raise RuntimeError(f"{name}: an output edge near no load was not measured; see {log}")
    return load, fast, slow, delay


def paced(bench: Bench, pace: tuple[float, float, float]) -> Bench:
    """The bench with its measured pace: 80 % of its shortest edges and its delay x 1.5 +
    50 ps as its own delay (rounded to 0.1 ps so that the steps repeat)."""
    fast, slow, delay = pace
    r = lambda x: round(x * 1e13) * 1e-13
    return replace(bench, shortest=(r(0.8 * fast), r(0.8 * slow)), base=r(1.5 * delay + 50e-12))


def arc_bench(netlist: Path, cell: str, pin: str, out: str, side: dict, sense: str, edge: str,
              corner: sim.Corner, shape: dict, start: held.Held | None = None) -> Bench:
    """An arc for one input edge ('rise'/'fall') at t1, the other inputs at their levels in
    `side`: a combinational arc (or the latch's D -> Q with GATE high) from the operating
    point before it, a storing cell's clock or clear arc from its held state `start`. From
    the operating point, because a node between series devices that floats before the edge
    (omw_aoi21_1's, omw_nor2_1's PMOS stack) drifts for a long time after a previous edge,
    and the delay with it (omw_aoi21_1 A1 -> Y rising at 20 ps, tt: 48.4 ps 0.4 ns after
    the input's rise, 51.1 ps from the operating point, the worst history)."""
    v = corner.vdd
    begin, end = (0, v) if edge == "rise" else (v, 0)
    stimulus = [_pwl(pin, begin, [("t1", end, "tslew")], shape)]
    stimulus += [f"V{p} {p} 0 {val * v}" for p, val in side.items()]
    out_edge = edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
    state = "".join(f"_{p}{val}" for p, val in sorted(side.items()))
    return Bench(cell, netlist, out, f"{cell}_{pin}_{edge}_{out}{state}", tuple(stimulus),
                 tuple(_edge_meas(pin, edge, 1, out, out_edge, v)), out_edge, 0.1e-9, 0.3e-9, start=start)


def holding(spec: dict, inputs: list[str], st: held.State, vdd: float) -> held.Held:
    """The held state `st` of a storing cell as a preamble of plain ramps (held.preamble),
    with the levels its outputs must hold at the snapshot."""
    first, events, stored = held.preamble(spec, st)
    stimulus = [_ramps(p, first[p] * vdd, [(_ns(t), lv * vdd, _ns(held.PRESET_SLEW)) for t, q, lv in events
                                           if q == p]) for p in inputs]
    seq, comp = spec.get("sequential"), spec.get("comparator")
    if seq:
        outputs = ((seq["output"], stored),)
    elif st.level(comp["clock"]) == 0:  # precharged
        outputs = ((comp["output"], 1), (comp["output_b"], 1))
    elif st.level(comp["plus"]) != st.level(comp["minus"]):  # decided
        outputs = ((comp["output"], st.level(comp["plus"])), (comp["output_b"], st.level(comp["minus"])))
    else:  # equal inputs: the layout's offset decides
        outputs = ()
    return held.Held(st.name, tuple(stimulus), tuple(inputs), outputs,
                     max([t for t, _, _ in events], default=0.0) + held.SETTLED)


def storing_benches(netlist: Path, cell: str, spec: dict, inputs: list[str], corner: sim.Corner,
                    shape: dict) -> list[tuple[str, Bench]]:
    """The clock (enable) -> Q arc of the flip-flop (latch), one bench per Q edge (its key),
    each from the state just before the clock's rising edge that makes it (D at the level
    to store, the other value held); the flip-flop's RESET_B -> Q from Q = 1."""
    seq, v = spec["sequential"], corner.vdd
    clk = seq.get("clock") or seq["enable"]
    d, q = seq["data"], seq["output"]
    rest = {seq["reset_b"]: 1} if "reset_b" in seq else {}
    start = lambda levels, w: holding(spec, inputs, held.state(levels, w), v)
    out = [(e, arc_bench(netlist, cell, clk, q, {d: level, **rest}, sense, "rise", corner, shape,
                         start({clk: 0, d: level, **rest}, 1 - level)))
           for e, level, sense in (("rise", 1, "positive_unate"), ("fall", 0, "negative_unate"))]
    if "reset_b" in seq:
        r = seq["reset_b"]
        out.append(("clear", arc_bench(netlist, cell, r, q, {clk: 0, d: 1}, "positive_unate", "fall", corner,
                                       shape, start({clk: 0, d: 1, r: 1}, 1))))
    return out


# The sense latch's clock stays high this long before its precharge: the decided latch's
# inner nodes move until then, and the precharge is slowest after it (tt, zero bias, 20 ps,
# 1.2 fF: 135.6 ps 0.68 ns after the clock's rise, 142.2 ps after 1 ns, 143.9 ps from 2 ns on).
SENSE_HOLD = 2e-9
SENSE_RISE = 0.2e-9  # the clock's rise (50 %) in the preamble of the decided state


def comparator_benches(netlist: Path, cell: str, comp: dict, out: str, corner: sim.Corner,
                       shape: dict) -> list[tuple[str, Bench]]:
    """The sense latch's clock arcs of one output, at its stated bias current and smallest
    input difference around its common mode, signed so that this output resolves low: CLK
    rises at t1 from the precharged operating point (the output falls: rising_edge), and
    CLK falls at t1 from the decided state held SENSE_HOLD (the precharge, the output rises
    again: falling_edge)."""
    v, spec = corner.vdd, comp["spec"]
    cm, dv = spec["input_common_mode_v"], spec["min_input_difference_mv"] * 1e-3
    low_wins = out == comp["output"]  # Q falls when INP < INN, QN when INP > INN
    plus, minus = (cm - dv / 2, cm + dv / 2) if low_wins else (cm + dv / 2, cm - dv / 2)
    clk = comp["clock"]
    other = comp["output_b"] if low_wins else comp["output"]
    inputs = [f"V{comp['plus']} {comp['plus']} 0 {plus:g}", f"V{comp['minus']} {comp['minus']} 0 {minus:g}",
              # the bias current comes from its own source, not from VDD
              f"I{comp['bias']} 0 {comp['bias']} {spec['ibias_ua']:g}u"]
    decided = held.Held(f"{clk}1_{out}0", tuple([_ramps(clk, 0, [(_ns(SENSE_RISE), v, _ns(held.PRESET_SLEW))])]
                                                + inputs), (clk, comp["plus"], comp["minus"]),
                        ((out, 0), (other, 1)), SENSE_RISE + SENSE_HOLD)
    return [("rising_edge", Bench(cell, netlist, out, f"{cell}_{clk}_rise_{out}",
                                  tuple([_pwl(clk, 0, [("t1", v, "tslew")], shape)] + inputs),
                                  # until measured, its delay is bounded by the stated resolving time
                                  tuple(_edge_meas(clk, "rise", 1, out, "fall", v)), "fall", 0.1e-9,
                                  spec["resolve_ns"] * 1e-9)),
            ("falling_edge", Bench(cell, netlist, out, f"{cell}_{clk}_fall_{out}",
                                   tuple([_pwl(clk, v, [("t1", 0, "tslew")], shape)] + inputs),
                                   tuple(_edge_meas(clk, "fall", 1, out, "rise", v)), "rise", 0.1e-9, 0.3e-9,
                                   start=decided))]


CAP_EDGE = 0.3e-9  # the measured edge of an input (50 %), from the held state or operating point
CAP_SLEW = 0.1e-9  # its 20-80 % slew


def pin_capacitances(netlist: Path, cell: str, spec: dict, inputs: list[str], corner: sim.Corner,
                     bias: sim.Bias, run_dir: Path) -> dict[str, dict[str, list[float]]]:
    """Each input's capacitance in every state of the other inputs and of the stored value
    (held.states: a storing cell's from its held state, other cells' from the operating
    point), for a rising and a falling edge: the charge the input draws (returns) during its
    edge (100 ps, 20-80 %) over VDD, in farads. One copy of the cell per input and state in
    one run; a storing cell's states each in a run of their own (ngspice's operating point
    under an .ic takes time that grows with the square of the nodes)."""
    storing = bool({"sequential", "comparator"} & set(spec))
    states = held.states(spec, inputs)
    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in inputs}
    for group in ([[st] for st in states] if storing else [states]):
        name = f"{cell}_cap_{group[0].name if storing else 'all'}_{corner.name}_{bias.name}"
        found = _cap_run(netlist, cell, spec, inputs, group, storing, corner, bias, run_dir, name)
        for pin, st, q in found:
            caps[pin]["fall" if st.level(pin) else "rise"].append(abs(q) / corner.vdd)
    return caps


def _cap_run(netlist: Path, cell: str, spec: dict, inputs: list[str], states: list[held.State], storing: bool,
             corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str) -> list[tuple[str, held.State, float]]:
    """(input, state, charge) of each input's edge from each of the states, one run."""
    v = corner.vdd
    ports = sim.subckt_ports(netlist, cell)
    lines = _head(netlist, cell, corner, bias, name)
    meas, copies = [], []
    for st in states:
        nodes = held.snapshot(netlist, cell, holding(spec, inputs, st, v), corner, bias, run_dir) if storing else {}
        for pin in inputs:
            k = len(copies)
            for p in inputs:
                edges = [(_ns(CAP_EDGE), (1 - st.level(p)) * v, _ns(CAP_SLEW))] if p == pin else []
                # plain ramps: the charge of an edge does not depend on its shape
                lines.append(_ramps(f"{p}_{k}", st.level(p) * v, edges))
            lines.append(f"X{k} {' '.join(p if p in verilog.POWER else f'{p}_{k}' for p in ports)} {cell}")
            lines += held.initial(nodes, f"x{k}", {p: f"{p}_{k}" for p in ports if p not in verilog.POWER})
            meas.append(f".meas tran q{k} integ i(V{pin}_{k}) from={_ns(CAP_EDGE - 0.2e-9)} "
                        f"to={_ns(CAP_EDGE + 1.3e-9)}")
            copies.append((pin, st))
    lines += [f".tran {TSTEP} {_ns(CAP_EDGE + 1.5e-9)}"]
    found = sim.run("\n".join(lines + meas + [".end"]) + "\n", run_dir, name)
    return [(pin, st, found[f"q{k}"]) for k, (pin, st) in enumerate(copies)]


def leakages(netlist: Path, cell: str, states: list[dict], corner: sim.Corner, bias: sim.Bias,
             run_dir: Path) -> list[float]:
    """Static power (W) from VDD and the well biases in each input state, one operating
    point per state, all in one run (for a sequential cell: states that fix its content)."""
    v = corner.vdd
    ports = sim.subckt_ports(netlist, cell)
    name = f"{cell}_leak_{corner.name}_{bias.name}"
    pins = list(states[0])
    # the kit's own solver (Sparse), not KLU: KLU's operating points of the holding cells
    # moved in the sixth digit from run to run
    lines = [line for line in _head(netlist, cell, corner, bias, name) if line != ".option klu"]
    lines += [".param " + " ".join(f"l{p}=0" for p in pins)] if pins else []
    lines += [f"V{p} {p} 0 'l{p}'" for p in pins] + [f"Xdut {' '.join(ports)} {cell}", ".control"]
    for state in states:
        lines += [f"alterparam l{p}={state[p] * v:g}" for p in pins]
        lines += ["reset", "op", "let a = i(vvdd)", "let b = i(vvpw)", "let c = i(vvnw)",
                  'echo "LEAK $&a $&b $&c"', "destroy all"]
    lines += [".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    found = [[float(x) for x in line.split()[1:]] for line in stdout.splitlines() if line.startswith("LEAK ")]
    if len(found) != len(states):
        raise RuntimeError(f"{name}: not every state was measured; see {run_dir / name}.log")
    return [abs(a) * v + abs(b * bias.vpw(corner)) + abs(c * bias.vnw(corner)) for a, b, c in found]


# A constraint's or pulse width's search runs from its held state: the test clock edge (50 %)
# at tc, the constrained edge at tc - tt or tc + tt, each no earlier than its lead after the
# start; Q has settled SETTLE after the later of the two and half its slew (a data edge that
# comes later than that can no longer change what is stored: it passes). The range a
# constraint may lie in widens on both sides by WIDEN x the slower of the two slews (at 1 ns
# slews the flip-flop's hold passed 0.8 ns early); its resolution is the range / 2^STEPS, as
# the bisection of nine halvings had (2.4 ps at the fastest slews, 7 ps at the slowest).
SETTLE = 1.2e-9
WIDEN = 1.2
STEPS = 9
# Each point's search starts from the value its neighbouring points predict (the range's
# middle for the first) and steps along the slope of the logarithmic measure below toward
# the boundary: SLOPE (per second) at the first point, after it the last that the runs gave;
# a step outward is at most JUMP (the first point's a quarter of its range), doubling with
# each. At most MAX_RUNS runs a point.
SLOPE = 4e10  # the setup of D rising at 20 ps slews, tt, zero bias: about 0.04 a picosecond
JUMP = 60e-12
MAX_RUNS = bounds.CONSTRAINT_SEARCH_RUNS
# A failing run of a crossing check stops once Q has not crossed by this x its reference
# delay after its deadline; its measure is then this x the reference delay.
MARGIN = 0.5
# The search steps on the logarithm of Q's push-out (or move) over the push-out (move) that
# fails: nearly straight in tt across the boundary, where the push-out itself bends sharply
# (tt, zero bias, setup of D rising at 20 ps: from 0.09 to 0.98 of the limit between 74 ps and
# 1 ps before the boundary). Push-outs below FLOOR x the limit count as FLOOR. A run tells
# how far the boundary is only from TELLS x the limit on, up to a failing crossing: a
# smaller push-out or move (the latch's hold, the removal: Q barely stirs until it flips)
# and a run stopped at its deadline do not, and a step from them is a halving or the jump.
FLOOR = 0.01
TELLS = 0.1


@dataclass(frozen=True)
class Probe:
    """One constraint or pulse-width search: every run starts from `start`; its edges are
    (input, 'tc' | 'tc-tt' | 'tc+tt', new level, 'cs' | 'ds': the clock's or the data's
    slew), tt the time searched. check 'rise'/'fall': Q must cross 50 % by event + PUSH_OUT x
    its delay (measured with tt at the range's passing end) and end beyond 80 % / below 20 %;
    event = tc + k x tt is what Q's delay counts from. check 'low'/'high': Q stays within 10 %
    of VDD of its level. Passing lies at large tt."""
    start: held.State
    edges: tuple[tuple[str, str, int, str], ...]
    check: str
    lo: float
    hi: float
    k: float = 0.0
    widen: bool = True  # a constraint; a pulse width's range stays


def search_range(probe: Probe, cs: float, ds: float) -> tuple[float, float, float]:
    """(lo, hi, resolution) of one (clock slew, data slew) point."""
    w = WIDEN * max(cs, ds) if probe.widen else 0.0
    lo, hi = probe.lo - w, probe.hi + w
    return lo, hi, (hi - lo) / 2 ** STEPS


def _predictions(points: list[tuple[float, float]]) -> list[str | None]:
    """Per point, the nutmeg expression of its predicted value from the results r<j> of the
    points before it (the grid's left, upper and upper-left neighbours), or None."""
    index = {p: j for j, p in enumerate(points)}
    cs_axis = sorted({c for c, _ in points})
    ds_axis = sorted({d for _, d in points})
    out = []
    for cs, ds in points:
        i, j = cs_axis.index(cs), ds_axis.index(ds)
        near = lambda a, b: index.get((cs_axis[a], ds_axis[b])) if a >= 0 and b >= 0 else None
        left, up, diag = near(i, j - 1), near(i - 1, j), near(i - 1, j - 1)
        known = lambda *js: all(x is not None and x < index[(cs, ds)] for x in js)
        if known(left, up, diag):
            out.append(f"r{left} + r{up} - r{diag}")
        elif known(up):
            out.append(f"r{up}")
        elif known(left):
            out.append(f"r{left}")
        else:
            out.append(None)
    return out


def _probe_sources(probe: Probe, v: float, shape: dict) -> list[str]:
    """The probe's sources: each input at its held level from time 0, with its edges."""
    out = []
    for pin, level in probe.start.levels:
        edges = [(when, new * v, slew) for p, when, new, slew in probe.edges if p == pin]
        out.append(_pwl(pin, level * v, edges, shape) if edges else f"V{pin} {pin} 0 {level * v:g}")
    return out


def search(netlist: Path, cell: str, spec: dict, inputs: list[str], probe: Probe,
           points: list[tuple[float, float]], corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str,
           shape: dict) -> tuple[list[float], list[int]]:
    """The smallest passing tt at each (clock slew, data slew) point, seconds, within its
    resolution (the passing end of a bracket no wider), and the runs each point took. One
    ngspice run: every search is ngspice control code.

    Each run's measure g is the logarithm of Q's push-out (move) over the one that fails, no
    less than ln(FLOOR): g <= 0 passes. A point starts at the value its neighbours predict
    (the range's middle for the first) and steps along g's slope (its last two runs', else the
    point before's) toward g = 0 until one run passes and one fails; within that bracket by
    regula falsi (Illinois) where both ends tell a distance (TELLS), along the slope from the
    end that does, else by halving; each step at least half a resolution from the ends, until
    the bracket is no wider than the resolution. A step outward is at most JUMP (doubling
    with each), within the range; at most MAX_RUNS runs a point."""
    v = corner.vdd
    h = v / 2
    out = spec["sequential"]["output"]
    start = holding(spec, inputs, probe.start, v)
    ports = sim.subckt_ports(netlist, cell)
    lines = _head(netlist, cell, corner, bias, name)
    lines += [f".param tt={probe.hi:g} cs=100p ds=100p tc=5n"] + _probe_sources(probe, v, shape)
    lines += held.initial(held.snapshot(netlist, cell, start, corner, bias, run_dir))
    lines += [f"Xdut {' '.join(ports)} {cell}", f"Cload {out} 0 {CLOAD * drive(cell):g}", ".control"]
    level = 0 if probe.check in ("rise", "low") else 1
    # the tested edge's side of tc: tc leaves room for it before, as for the clock's edge
    sign = next((-1 if when == "tc-tt" else 1) for _, when, _, _ in probe.edges if when != "tc")
    crossing = probe.check in ("rise", "fall")
    # Q's reference delay with the tested edge far away (at the range's passing end): from
    # the clock edge it depends on the clock's slew alone; from the data edge (the latch's
    # setup) on both. Declared before the first run, so `destroy all` leaves them.
    ref_of = lambda cs, ds: cs if probe.k == 0 else (cs, ds)
    refs = {r: f"dref{j}" for j, r in enumerate(dict.fromkeys(ref_of(*p) for p in points))}
    names = ["a", "b", "x", "ga", "gb", "fx", "ha", "hb", "pass", "side", "done", "runs", "tc", "tstop", "tlim",
             "tcut", "tend", "tq", "tqe", "qa", "qe", "qm", "n", "xp", "gp", "xq", "gq", "s", "dx", "jump", "dref",
             "tell", "ia", "ib", "ip", "iq"]
    lines += [f"let {x} = 0" for x in names + list(refs.values()) + [f"r{j}" for j in range(len(points))]]
    lines += [f"let slope = {-SLOPE:g}"] + held.start_lines(out)

    def run(lead: float, tail: float, step: float, stop: str, lo: float, hi: float) -> list[str]:
        """One run at tt = x (within lo .. hi), stopped early by `stop` (a `stop when`
        condition), to tend; bounded in time points as its latest tstop allows."""
        latest = max(lead, lead - sign * lo, lead - sign * hi) + tail
        return [f"let tc = {lead:g} - ({sign}) * x", f"if tc < {lead:g}", f"  let tc = {lead:g}", "end",
                f"let tstop = tc + {tail:g}", "alterparam tt=$&x", "alterparam tc=$&tc", "reset",
                f"let tlim = tc + ({probe.k:g}) * x + {PUSH_OUT} * dref", f"let tcut = tlim + {MARGIN} * dref",
                f"stop when {stop}", *sim.control_tran(step, "$&tstop", longest=latest),
                "let n = length(time)", "let tend = time[n - 1]"]

    ranges, predicted, measured = [], _predictions(points), set()
    for j, (cs, ds) in enumerate(points):
        lo, hi, res = search_range(probe, cs, ds)
        ranges.append((lo, hi, res))
        lead = _lead(shape) * max(cs, ds) + 0.05e-9
        tail = max(cs, ds) / 2 + SETTLE
        step = _step(PROBE_TSTEP, [cs, ds])
        lines += [f"alterparam cs={cs:g}", f"alterparam ds={ds:g}"]
        ref = ref_of(cs, ds)
        if crossing:
            if ref not in measured:
                measured.add(ref)
                over = f"v({out}) > {h:g}" if probe.check == "rise" else f"v({out}) < {h:g}"
                lines += [f"let x = {hi:g}"] + run(lead, tail, step, over, lo, hi)
                lines += ["let tq = -1", f"meas tran tq when v({out})={h:g} {probe.check}=1",
                          f"let {refs[ref]} = tq - tc - ({probe.k:g}) * x", f'echo "REF $&{refs[ref]}"',
                          "destroy all"]
            lines.append(f"let dref = {refs[ref]}")
        guess = predicted[j]
        lines += [f"let x = {guess}" if guess else f"let x = {(lo + hi) / 2:g}",
                  f"let jump = {JUMP if guess else (hi - lo) / 4:g}",
                  f"if x < {lo:g}", f"  let x = {lo:g}", "end", f"if x > {hi:g}", f"  let x = {hi:g}", "end",
                  "let ha = 0", "let hb = 0", "let done = 0", "let runs = 0", "let side = 0", "let xq = x",
                  "let gq = 0", "let iq = 0", f"repeat {MAX_RUNS}", " if done = 0"]
        if crossing:
            late = f"v({out}) < {h:g}" if probe.check == "rise" else f"v({out}) > {h:g}"
            body = run(lead, tail, step, f"time > $&tcut when {late}", lo, hi)
            above = probe.check == "rise"
            cap = math.log((PUSH_OUT - 1 + MARGIN) / (PUSH_OUT - 1))  # not crossed by tcut
            body += [f"let fx = {cap:.6g}", "let pass = 0",
                     "let tq = -1", f"meas tran tq when v({out})={h:g} {probe.check}=1",
                     # Q's push-out past its reference delay, against the push-out that fails
                     "if tq > 0", f"  let qm = tq - tlim + {PUSH_OUT - 1:g} * dref",
                     f"  if qm < {FLOOR * (PUSH_OUT - 1):g} * dref", f"    let qm = {FLOOR * (PUSH_OUT - 1):g} * dref",
                     "  end", f"  let fx = ln(qm / ({PUSH_OUT - 1:g} * dref))", "end",
                     "if tend > tstop - 1p",
                     "  meas tran qa find v(" + out + ") at=$&tlim",
                     "  let tqe = tstop - 20p", "  meas tran qe find v(" + out + ") at=$&tqe",
                     (f"  if (qa > {h:g}) & (qe > {0.8 * v:g})" if above else f"  if (qa < {h:g}) & (qe < {0.2 * v:g})"),
                     "    let pass = 1", "  end", "end"]
        else:
            away = f"v({out}) > {h:g}" if probe.check == "low" else f"v({out}) < {h:g}"
            body = run(lead, tail, step, away, lo, hi)
            cap = math.log(5)  # stopped once Q is half-way
            # Q's largest move off its level, against the move that fails
            body += [f"meas tran qm {'max' if probe.check == 'low' else 'min'} v({out}) from=0 to=$&tend",
                     *([] if probe.check == "low" else [f"let qm = {v:g} - qm"]),
                     f"if qm < {FLOOR * 0.1 * v:g}", f"  let qm = {FLOOR * 0.1 * v:g}", "end",
                     f"let fx = ln(qm / {0.1 * v:g})",
                     "let pass = 0", "if tend > tstop - 1p", "  if fx < 0", "    let pass = 1", "  end", "end"]
        # the measure's sign is the verdict's
        body += ["if pass = 1", "  if fx > 0", "    let fx = 0", "  end", "else", "  if fx <= 0",
                 f"    let fx = {cap:.6g}", "  end", "end", "destroy all", "let runs = runs + 1"]
        # a run that passed by far or failed outright tells no distance
        body += ["let tell = 0", f"if (fx > {math.log(TELLS):.6g}) & (fx < {cap - 1e-6:.6g})", "  let tell = 1", "end"]
        # the bracket's ends (Illinois: the other end's measure halves when one end moves twice)
        body += ["if pass = 1", "  if (ha = 1) & (hb = 1) & (side = 1)", "    let ga = ga / 2", "  end",
                 "  let b = x", "  let gb = fx", "  let ib = tell", "  let hb = 1", "  let side = 1",
                 "else", "  if (ha = 1) & (hb = 1) & (side = -1)", "    let gb = gb / 2", "  end",
                 "  let a = x", "  let ga = fx", "  let ia = tell", "  let ha = 1", "  let side = -1", "end",
                 "let xp = xq", "let gp = gq", "let ip = iq", "let xq = x", "let gq = fx", "let iq = tell"]
        # the slope of g: the last two runs' where both tell a distance and it falls, else
        # the one before
        body += ["let s = slope", "if (ip = 1) & (iq = 1) & (runs > 1)", "  let s = (gq - gp) / (xq - xp)",
                 f"  if s > {-SLOPE / 100:g}", "    let s = slope", "  end", "end"]
        # the next tt: within a bracket, regula falsi where both ends tell a distance, a
        # step along the slope from the end that does, else a halving; outside, a step
        # toward g = 0 along the slope, or the jump where the run tells no distance; each
        # at least half a resolution from the ends, a step outward at most the jump, which
        # doubles
        body += ["if (ha = 1) & (hb = 1)",
                 f"  if b - a <= {res:g}", "    let done = 1", "  end",
                 "  let x = (a + b) / 2",
                 "  if ib = 1", "    let dx = b - abs(gb / s)", "    if dx > a", "      let x = dx", "    end", "  end",
                 "  if ia = 1", "    let dx = a + abs(ga / s)", "    if dx < b", "      let x = dx", "    end", "  end",
                 "  if (ia = 1) & (ib = 1)", "    let x = b - gb * (b - a) / (gb - ga)", "  end",
                 f"  if x < a + {res / 2:g}", f"    let x = a + {res / 2:g}", "  end",
                 f"  if x > b - {res / 2:g}", f"    let x = b - {res / 2:g}", "  end",
                 "else",
                 "  let dx = jump",
                 "  if iq = 1", "    let dx = abs(gq / s)", "  end",
                 f"  if dx < {res / 2:g}", f"    let dx = {res / 2:g}", "  end",
                 "  if dx > jump", "    let dx = jump", "  end", "  let jump = 2 * jump",
                 "  if hb = 1",
                 "    let x = xq - dx",
                 f"    if x < {lo:g}", f"      let x = {lo:g}", "    end",
                 f"    if xq <= {lo:g}", "      let done = -1", "    end",
                 "  else",
                 "    let x = xq + dx",
                 f"    if x > {hi:g}", f"      let x = {hi:g}", "    end",
                 f"    if xq >= {hi:g}", "      let done = -1", "    end",
                 "  end",
                 "end"]
        # the slope the next point starts from: this one's last, where it tells one
        lines += ["  " + x for x in body] + [" end", "end", f"let r{j} = b",
                                             "if (ip = 1) & (iq = 1) & (xq <> xp)", "  let s = (gq - gp) / (xq - xp)",
                                             "  if s < 0", "    let slope = s", "  end", "end",
                                             'echo "POINT $&b $&a $&done $&runs"']
    lines += [".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    log = run_dir / f"{name}.log"
    held.check_start(stdout, out, level, v, start.name, log)
    found, refs_found = [], []
    for line in stdout.splitlines():
        words = line.split()
        try:
            if words[:1] == ["POINT"]:
                found.append(tuple(float(x) for x in words[1:5]))
            elif words[:1] == ["REF"]:
                refs_found.append(float(words[1]))
        except ValueError:
            pass
    if len(found) != len(points) or len(refs_found) != (len(refs) if crossing else 0):
        raise RuntimeError(f"{name}: not every point was measured; see {log}")
    if any(r <= 0 for r in refs_found):
        raise RuntimeError(f"{name}: Q did not switch in a reference run; see {log}")
    for (b, a, done, runs), (lo, hi, res), p in zip(found, ranges, points):
        where = f"{name} at slews {p[0] * 1e9:g}/{p[1] * 1e9:g} ns"
        if done == -1:
            raise RuntimeError(f"{where}: the boundary is not within the range searched "
                               f"({lo:g} .. {hi:g}); see {log}")
        if done != 1:
            raise RuntimeError(f"{where}: not within {res:g} s after {MAX_RUNS} runs "
                               f"(bracket {a:g} .. {b:g}); see {log}")
        if b >= hi or b <= lo + res:
            raise RuntimeError(f"{where}: {b:g} s is at the end of the range searched "
                               f"({lo:g} .. {hi:g}); see {log}")
    return [b for b, *_ in found], [int(runs) for *_, runs in found]


def _constraint_points() -> list[tuple[float, float]]:
    return [(c, d) for c in CSLEWS for d in CSLEWS]


def flop_probes(seq: dict) -> dict[tuple[str, str, str], Probe]:
    """(constrained pin, timing type, rise/fall constraint) -> probe of the flip-flop, and
    (pin, 'min_pulse_width', high/low) -> probe. CLK rises at tc for the test, from a held
    state with CLK low (the value written into it stored), RESET_B high but for recovery and
    removal; Q's delay counts from tc."""
    clk, d, r = seq["clock"], seq["data"], seq["reset_b"]
    at = lambda c, dd, rr, w: held.state({clk: c, d: dd, r: rr}, w)
    clock = (clk, "tc", 1, "cs")
    su, ho = dict(lo=-0.3e-9, hi=0.9e-9), dict(lo=-0.8e-9, hi=0.4e-9)
    pw = dict(lo=PULSE_NARROWEST, hi=0.85e-9, widen=False)
    return {
        (d, "setup_rising", "rise"): Probe(at(0, 0, 1, 0), (clock, (d, "tc-tt", 1, "ds")), "rise", **su),
        (d, "setup_rising", "fall"): Probe(at(0, 1, 1, 1), (clock, (d, "tc-tt", 0, "ds")), "fall", **su),
        (d, "hold_rising", "rise"): Probe(at(0, 0, 1, 1), (clock, (d, "tc+tt", 1, "ds")), "fall", **ho),
        (d, "hold_rising", "fall"): Probe(at(0, 1, 1, 0), (clock, (d, "tc+tt", 0, "ds")), "rise", **ho),
        # held in reset since the start, as a block's reset is: its floating stack nodes
        # charged as a long reset leaves them (1.3 ns after a clear the recovery came out
        # 10 to 25 ps shorter)
        (r, "recovery_rising", "rise"): Probe(at(0, 1, 0, None), (clock, (r, "tc-tt", 1, "ds")), "rise", **su),
        (r, "removal_rising", "rise"): Probe(at(0, 1, 0, None), (clock, (r, "tc+tt", 1, "ds")), "low", **ho),
        (clk, "min_pulse_width", "high"): Probe(at(0, 1, 1, 0), (clock, (clk, "tc+tt", 0, "cs")), "rise", **pw),
        (clk, "min_pulse_width", "low"): Probe(at(1, 1, 1, 0), ((clk, "tc-tt", 0, "cs"), clock), "rise", **pw),
        (r, "min_pulse_width", "low"): Probe(at(0, 1, 1, 1), ((r, "tc", 0, "cs"), (r, "tc+tt", 1, "cs")),
                                             "fall", **pw),
    }


def latch_probes(seq: dict) -> dict[tuple[str, str, str], Probe]:
    """The latch's: GATE falls at tc from transparent (D's level on Q); setup counts Q's
    delay from D's edge (D -> Q push-out), hold watches Q stay put."""
    g, d = seq["enable"], seq["data"]
    at = lambda gg, dd, w: held.state({g: gg, d: dd}, w)
    close = (g, "tc", 0, "cs")
    su, ho = dict(lo=-0.3e-9, hi=0.9e-9, k=-1.0), dict(lo=-0.8e-9, hi=0.4e-9)
    return {
        # transparent since the start: the operating point
        (d, "setup_falling", "rise"): Probe(at(1, 0, None), (close, (d, "tc-tt", 1, "ds")), "rise", **su),
        (d, "setup_falling", "fall"): Probe(at(1, 1, None), (close, (d, "tc-tt", 0, "ds")), "fall", **su),
        (d, "hold_falling", "rise"): Probe(at(1, 0, None), (close, (d, "tc+tt", 1, "ds")), "low", **ho),
        (d, "hold_falling", "fall"): Probe(at(1, 1, None), (close, (d, "tc+tt", 0, "ds")), "high", **ho),
        (g, "min_pulse_width", "high"): Probe(at(0, 1, 0), ((g, "tc", 1, "cs"), (g, "tc+tt", 0, "cs")), "rise",
                                              lo=PULSE_NARROWEST, hi=0.85e-9, widen=False),
    }


def sequential_probes(seq: dict) -> dict:
    return flop_probes(seq) if seq["kind"] == "flipflop" else latch_probes(seq)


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
    run = (RUNS / cell).resolve()
    size = _netlist_size(netlist)
    return [(size * h.at / held.SNAPSHOT_STEP * 1e-3, (cell, corner.name, bias.name, "held", h.name),
             lambda h=h: held.snapshot(netlist, cell, h, corner, bias, run)) for h in held_states(cell, corner, shape)]


def limit_tasks(cell: str, netlist: Path, corner: sim.Corner, bias: sim.Bias,
                shape: dict) -> list[tuple[float, tuple, object]]:
    """The max_capacitance searches of one cell at one corner and bias: (cost, key, call)."""
    run = (RUNS / cell).resolve()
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
    run = (RUNS / cell).resolve()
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


def liberty_function(expr: str) -> str:
    """A Verilog expression in Liberty's function syntax (no ?:, constants as 0 and 1)."""
    expr = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\1 & \2) | (!\1 & \3)", expr)
    return expr.replace("1'b1", "1").replace("1'b0", "0")


def _num(x: float, digits: int) -> str:
    text = f"{x:.{digits}f}"
    return "0." + "0" * digits if text == "-0." + "0" * digits else text  # no negative zero


def _vals(rows: list[list[float]], scale: float, digits: int = 5) -> str:
    return ", \\\n          ".join('"' + ", ".join(_num(x * scale, digits) for x in row) + '"' for row in rows)


def _when(state: tuple) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in state)


TIMING_KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_KEYS = ("rise_power", "fall_power")
# The side states of an arc get `when` arcs of their own once one of them differs from the
# worst by more than this at some table point (delay or transition). Below it a state's
# own table would tell an STA tool less than the tables' own error: interpolation between
# the points is off by up to 4 %, a real driver's edge moves delays by up to 5 % from the
# shaped one's (tests/independent: test_interp.py, test_driven.py).
SPLIT = 0.05


def worst(states: list[tuple]) -> dict:
    """The default table of an arc: at every point the largest delay and transition of any
    side state (for a non-unate arc, of either input edge)."""
    out = {"loads": states[0][2]["loads"], "slews": states[0][2]["slews"]}
    for key in TIMING_KEYS:
        tables = [t[key] for _, _, t in states if key in t]
        if tables:
            out[key] = [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))]
                        for i in range(len(tables[0]))]
    return out


def spread(states: list[tuple]) -> float:
    """The largest difference, relative to the worst, between the side states' delays or
    transitions at one table point."""
    top, diff = worst(states), 0.0
    for _, _, tables in states:
        for key in TIMING_KEYS:
            if key in tables:
                diff = max([diff] + [1 - x / m for row, mrow in zip(tables[key], top[key])
                                     for x, m in zip(row, mrow)])
    return diff


def mean_power(states: list[tuple]) -> dict:
    """The default internal energy of an arc: the mean over its side states (each as likely)."""
    out = {}
    for key in POWER_KEYS:
        tables = [t[key] for _, _, t in states if key in t]
        if tables:
            out[key] = ([[sum(t[i][j] for t in tables) / len(tables) for j in range(len(tables[0][0]))]
                         for i in range(len(tables[0]))], states[0][2]["loads"])
    return out


def split_arcs(results: dict) -> set[tuple[str, str, str]]:
    """(cell, input, output) of every arc whose side states differ by more than SPLIT in any
    file: these get `when` arcs in all four, so a cell's SDF conditions do not change
    between corners."""
    return {(cell, pin, out) for (cell, _, _), data in results.items()
            for (pin, out, _, _), states in data["arcs"].items() if len(states) > 1 and spread(states) > SPLIT}


def _timing_group(pin: str, sense: str, kind: str, tables: dict, state: tuple = ()) -> list[str]:
    out = ["      timing () {", f'        related_pin : "{pin}";']
    if state:
        out += [f'        when : "{_when(state)}";', f'        sdf_cond : "{condition(state)}";']
    out += [f"        timing_sense : {sense};", f"        timing_type : {kind};"]
    for key in TIMING_KEYS:
        if key in tables:
            out += [f"        {key} (delay_7x7) {{", f"          index_1 ({_index(tables['slews'], 1e9)});",
                    f"          index_2 ({_index(tables['loads'], 1e12)});",
                    f"          values ({_vals(tables[key], 1e9)});", "        }"]
    return out + ["      }"]


def _power_group(pin: str, groups: dict, state: tuple = ()) -> list[str]:
    out = ["      internal_power () {", f'        related_pin : "{pin}";']
    out += [f'        when : "{_when(state)}";'] if state else []
    for key in POWER_KEYS:
        if key in groups:
            values, loads = groups[key]
            out += [f"        {key} (energy_7x7) {{", f"          index_1 ({_index(SLEWS, 1e9)});",
                    f"          index_2 ({_index(loads, 1e12)});",
                    f"          values ({_vals(values, 1e12, 6)});", "        }"]
    return out + ["      }"]


TEMPLATE_LOADS = [f * 0.2e-12 for f in LOAD_FRACTIONS]


def _index(values, scale: float) -> str:
    return '"' + ", ".join(f"{x * scale:g}" for x in values) + '"'


def write_lib(corner: sim.Corner, bias: sim.Bias, results: dict[str, dict], areas: dict[str, float],
              split: set[tuple[str, str, str]] = frozenset()) -> str:
    """The Liberty file of one corner and bias; `split` names the arcs written per side state."""
    name = f"omwell_{corner.name}_{bias.name}"
    vpw, vnw = bias.vpw(corner), bias.vnw(corner)
    out = [f"/* Generated by `make lib` (python -m omwell.liberty); do not edit. */",
           f"/* {corner.name} {corner.vdd} V {corner.temp:g} C, VPW {vpw:g} V, VNW {vnw:g} V; "
           "from ngspice runs on klayout-pex extracted netlists. */",
           "/* Internal power tables: energy per transition in pJ (pF x V^2). */",
           f"library ({name}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           "  capacitive_load_unit (1, pf);", '  leakage_power_unit : "1nW";',
           '  pulling_resistance_unit : "1kohm";',
           f"  default_max_transition : {MAX_TRANSITION * 1e9:g};",
           "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
           "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
           "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
           "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
           f"  nom_process : 1;", f"  nom_voltage : {corner.vdd};", f"  nom_temperature : {corner.temp:g};",
           f"  operating_conditions ({corner.name}_{bias.name}) {{ process : 1; voltage : {corner.vdd}; "
           f"temperature : {corner.temp:g}; }}",
           f"  default_operating_conditions : {corner.name}_{bias.name};",
           f"  voltage_map (VDD, {corner.vdd});", "  voltage_map (VSS, 0);",
           f"  voltage_map (VPW, {vpw:g});", f"  voltage_map (VNW, {vnw:g});",
           "  /* The templates' loads are nominal: every table gives its own, up to its pin's",
           "     max_capacitance (ABC needs both indexes in a template). */",
           "  lu_table_template (delay_7x7) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_index(SLEWS, 1e9)});", f"    index_2 ({_index(TEMPLATE_LOADS, 1e12)});", "  }",
           "  power_lut_template (energy_7x7) {", "    variable_1 : input_transition_time;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_index(SLEWS, 1e9)});", f"    index_2 ({_index(TEMPLATE_LOADS, 1e12)});", "  }",
           "  lu_table_template (constraint_3x3) {", "    variable_1 : related_pin_transition;",
           "    variable_2 : constrained_pin_transition;",
           f"    index_1 ({_index(CSLEWS, 1e9)});", f"    index_2 ({_index(CSLEWS, 1e9)});", "  }"]
    for cell in sorted(areas):
        data = results.get(cell, {"arcs": {}, "caps": {}, "leakage": {}, "constraints": {}, "pulse": {}})
        spec = verilog.definition(ROOT / "cells" / cell)
        leak = data["leakage"]
        out += [f"  cell ({cell}) {{", f"    area : {areas[cell]:.4f};"]
        if leak:
            out.append(f"    cell_leakage_power : {sum(leak.values()) / len(leak) * 1e9:.3f};")
            for state, watts in sorted(leak.items()):
                if state:
                    out += ["    leakage_power () {", f'      when : "{_when(state)}";',
                            f"      value : {watts * 1e9:.3f};", "    }"]
        out += ['    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }',
                '    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }',
                '    pg_pin (VPW) { voltage_name : VPW; pg_type : pwell; physical_connection : device_layer; }',
                '    pg_pin (VNW) { voltage_name : VNW; pg_type : nwell; physical_connection : device_layer; }']
        seq = spec.get("sequential")
        comp = spec.get("comparator", {})
        if seq and seq["kind"] == "flipflop":
            out += ['    ff (IQ, IQN) {', f'      next_state : "{seq["data"]}";',
                    f'      clocked_on : "{seq["clock"]}";', f'      clear : "!{seq["reset_b"]}";', "    }"]
        elif seq:
            out += ['    latch (IQ, IQN) {', f'      enable : "{seq["enable"]}";',
                    f'      data_in : "{seq["data"]}";', "    }"]
        for pin, cap in sorted(data["caps"].items()):
            clocks = (seq.get("clock"), seq.get("enable")) if seq else (comp.get("clock"),)
            extra = ["      clock : true;"] if pin in clocks else []
            for edge in ("high", "low"):
                if (pin, edge) in data["pulse"]:
                    extra.append(f"      min_pulse_width_{edge} : {_num(data['pulse'][(pin, edge)] * 1e9, 4)};")
            # what a driver sees at most, over the other inputs' and the stored states
            pf = lambda x: f"{x * 1e12:.5f}"
            rise, fall = cap["rise"], cap["fall"]
            out += [f"    pin ({pin}) {{", "      direction : input;",
                    f"      capacitance : {pf(max(rise + fall))};",
                    f"      rise_capacitance : {pf(max(rise))};",
                    f"      rise_capacitance_range ({pf(min(rise))}, {pf(max(rise))});",
                    f"      fall_capacitance : {pf(max(fall))};",
                    f"      fall_capacitance_range ({pf(min(fall))}, {pf(max(fall))});",
                    f"      max_transition : {MAX_TRANSITION * 1e9:g};",
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                    '      related_bias_pin : "VPW VNW";'] + extra
            for (cpin, kind), tables in sorted(data["constraints"].items()):
                if cpin != pin:
                    continue
                related = seq.get("clock") or seq["enable"]
                out += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
                for edge in ("rise", "fall"):
                    if edge in tables:
                        n = len(CSLEWS)
                        grid = [tables[edge][i * n:(i + 1) * n] for i in range(n)]
                        out += [f"        {edge}_constraint (constraint_3x3) {{",
                                f"          values ({_vals(grid, 1e9, 4)});", "        }"]
                out.append("      }")
            out.append("    }")
        if comp:
            # a current, not a logic level: no capacitance, no arc (OpenSTA skips it)
            out += [f"    pin ({comp['bias']}) {{", "      direction : input;", "      is_analog : true;",
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;', "    }"]
        outputs = list(spec.get("function", {})) + ([seq["output"]] if seq else [])
        outputs += [comp[k] for k in ("output", "output_b") if comp]
        for o in outputs:
            func = (liberty_function(spec["function"][o]) if "function" in spec else "IQ" if seq else None)
            # measured: the load at which the output's slowest edge reaches max_transition
            out += [f"    pin ({o}) {{", "      direction : output;"]
            out += [f'      function : "{func}";'] if func else []
            if o in data["max_capacitance"]:  # a tie cell's output never switches
                out += [f"      max_capacitance : {_index([data['max_capacitance'][o]], 1e12)[1:-1]};",
                        f"      max_transition : {MAX_TRANSITION * 1e9:g};"]
            out += [
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                    '      related_bias_pin : "VPW VNW";']
            # the default arc holds the worst side state; split arcs add one per state
            powers: dict[str, dict] = {}
            per_state = []
            for (pin, arc_out, sense, kind), states in data["arcs"].items():
                if arc_out != o:
                    continue
                out += _timing_group(pin, sense, kind, worst(states))
                # one internal_power group per related pin: the sense latch's two CLK arcs
                # give its rise_power (falling edge) and fall_power (rising edge)
                powers.setdefault(pin, {}).update(mean_power(states))
                if (cell, pin, o) in split:
                    for state, state_sense, tables in states:
                        out += _timing_group(pin, state_sense, kind, tables, state)
                        per_state.append((pin, state, mean_power([(state, state_sense, tables)])))
            for pin, groups in powers.items():
                out += _power_group(pin, groups)
            for pin, state, groups in per_state:
                out += _power_group(pin, groups, state)
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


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
    global RUNS
    RUNS = ROOT / "build" / "char" / out_dir.name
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
