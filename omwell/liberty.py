"""Characterization from extracted netlists and the Liberty writer.

Every ngspice run is a batch: all table points of an arc in one run (`alterparam`, `reset`,
`tran` in a `.control` loop), every pin capacitance of a cell in one run, every leakage state
of a combinational cell in one run, and each constraint found by bisection inside one run
(the bisection is ngspice control code). The runs of all cells, corners and biases are one
pool of `jobs` workers, longest first.

- Combinational arcs (input -> output) in every side state that sensitizes them (from the
  function: omwell/function.py, which also gives the timing sense), each input edge in a
  run of its own from the operating point, clock (enable) -> Q of the flip-flop (latch),
  the latch's D -> Q while transparent and the flip-flop's RESET_B -> Q (clear):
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
  removal pass when Q never moves more than 10 % of VDD off its held level. Each value is the
  bisected edge of passing (9 steps, about 2 ps).
- Minimum pulse widths (CLK high and low, GATE high, RESET_B low; 50 ps edges): the
  narrowest pulse (bisected) after which Q still makes its transition with at most 10 %
  push-out and ends at the right level.
- Input pin capacitance from the charge an input draws (returns) on its rising (falling)
  edge, in every state of the other inputs and of the stored value (each run from a defined
  state): the largest, and the ranges per edge. Leakage per input state (including the
  well-bias currents); for the flip-flop the states in reset, for the latch the transparent
  ones (an operating point of a holding cell would pick its content at random).

Thresholds: delays at 50 % of VDD, slews 20-80 %. Values are printed rounded (delays to
10 fs, constraints to 0.1 ps, leakage to 1 pW, about the operating point's absolute current
tolerance of 1 pA), and the runs repeat bit for bit, so the files regenerate
byte for byte.

    python -m omwell.liberty [--out DIR] [--jobs N]   # lib/omwell_<corner>_<bias>.lib (make lib)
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

from . import build, extract, report, sim, tool, verilog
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
# limited by the cell, not by its edges. The searches start from a pulse one edge wide: its
# edges overlap (they add up) and it stays a runt, which no cell takes.
PULSE_SLEW = 0.02e-9
PULSE_NARROWEST = PULSE_SLEW
PUSH_OUT = 1.1  # a constraint fails once Q crosses later than 110 % of its delay
STEPS = 9  # bisection steps: 2.4 ps at the fastest slews, 7 ps at the slowest
TSTEP = "10p"  # transient step of the pin capacitances (a charge, not a crossing)
# bisection runs: the checks read levels, not slopes (the flip-flop's setup and hold the
# same as at 2 ps), where the slews allow (`_step`)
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
LIMIT_ITERATIONS = 3  # secant steps on the load after two starting loads
LIMIT_START = (40e-15, 100e-15)  # times the drive
LIMIT_REACH = 1.3  # the search's edge times allow transitions up to this x MAX_TRANSITION
LIMIT_CONVERGED = 0.002  # the found load's transition within 0.2 % of MAX_TRANSITION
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
# ngspice's step at each of its points: the flip-flop's bisections took 1.3 times as long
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
    lines += [".control", "tran 0.5p 5.5n", f"wrdata {wave} v(n{DRIVER_STAGES - 1})", ".endc", ".end"]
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


class Preset(str):
    """The slew of an edge that only sets a state up (a preamble): a plain ramp."""


PRESET = Preset("20p")
RAMP = {e: ((-1 / 1.2, 0.0), (1 / 1.2, 1.0)) for e in ("rise", "fall")}  # 20-80 % in one slew


def _pwl(pin: str, level: float, edges: list[tuple[str, float, str]], shape: dict) -> str:
    """A source from its first level and edges (50 % time, new level, 20-80 % slew), each
    edge in the driver's shape (a PRESET edge a plain ramp); times and slews may be
    parameter expressions. The edges add up (a B source with one pwl() of each edge's own,
    from 0 to 1 and flat on both sides), so two edges may overlap, as in a narrow pulse.
    (ngspice reads parameter expressions in the points only where the expression begins
    with a pwl(): the first level comes last.)"""
    terms, first = [], level
    for t50, new, slew in edges:
        points = ", ".join(f"{{{t50}{k:+.4f}*{slew}}}, {u:.6g}" for k, u in
                           (RAMP if isinstance(slew, Preset) else shape)["rise" if new > level else "fall"])
        terms.append(f"pwl(time, 0, 0, {points}, 1, 1)*({new - level:g})")
        level = new
    return f"B{pin} {pin} 0 V = {' + '.join(terms + [f'{first:g}'])}"


def _ramps(pin: str, level: float, edges: list[tuple[str, float, str]]) -> str:
    """A PWL source of plain ramps (50 % time, new level, 20-80 % slew), for the pin
    capacitances: ngspice's step breaks at its corners, so an edge's charge comes out within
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
    """One arc's deck, for its tables and for its output's limit. The input edges lie at
    t1, t1 + gap, t1 + 2 gap, ... (parameters t1, gap, with tslew and cload), each output
    edge k (in `edges`, 'rise'/'fall') has a delay and a transition measure (meas[2k],
    meas[2k+1]) and an energy window from its input edge's start to the next's (for the
    last: to the end); `span` is how many gaps the last measured input edge lies after t1."""
    cell: str
    netlist: Path
    out: str
    name: str
    stimulus: tuple[str, ...]
    meas: tuple[str, ...]
    edges: tuple[str, ...]
    windows: tuple[tuple[int, int | None], ...]  # (from edge k, to edge k2 or None: the end)
    span: int
    t_start: float  # the stimulus's own preamble ends here
    base: float  # the cell's own delay, before the load's share (a bound until measured)
    preset: bool = False  # the preamble moves the output too: it settles before t1
    # the shortest output edges at the fastest and the slowest input slew, near no load
    # (measured with the limit): they set the step of the tables' points
    shortest: tuple[float, float] = (MIN_STEP * STEP_PER_EDGE, MIN_STEP * STEP_PER_EDGE)
    hold: float = 0.0  # the least time between two input edges (50 % to 50 %)


def _timing(bench: Bench, shape: dict, slew: float, load: float, cmax: float) -> dict[str, float]:
    """Edge times, stop and step of one table point."""
    lead = _lead(shape) * slew + 0.05e-9
    response = bench.base + max(_tail(shape) * slew, slew / 2 + RESPONSE * MAX_TRANSITION * load / cmax)
    t1 = bench.t_start + lead + (RESPONSE * MAX_TRANSITION * load / cmax if bench.preset else 0.0)
    gap = max(lead + response, bench.hold)
    # the shortest output edge this point can make: the edge near no load at this slew
    # (between the two measured ones) or the load's share of the limit's edge (the
    # fastest arc into an output may be 2.5 times as fast as the one that sets the limit)
    fast, slow = bench.shortest
    unloaded = fast + (slow - fast) * (slew - SLEWS[0]) / (MAX_TRANSITION - SLEWS[0])
    shortest = max(unloaded, 0.4 * MAX_TRANSITION * load / cmax)
    step = min(max(shortest / STEP_PER_EDGE, MIN_STEP), MAX_STEP)
    return {"t1": t1, "gap": gap, "lead": lead, "stop": t1 + bench.span * gap + response,
            "step": _step(step, [slew])}


def _deck(bench: Bench, corner: sim.Corner, bias: sim.Bias, name: str) -> list[str]:
    ports = sim.subckt_ports(bench.netlist, bench.cell)
    lines = _head(bench.netlist, bench.cell, corner, bias, name)
    lines += [".param tslew=100p cload=4f t1=1n gap=2n"] + list(bench.stimulus)
    return lines + [f"Xdut {' '.join(ports)} {bench.cell}", f"Cload {bench.out} 0 'cload'", ".control"]


def _sweep(bench: Bench, corner: sim.Corner, bias: sim.Bias, run_dir: Path, slews, loads,
           cmax: float) -> list[list[float]]:
    """All slew x load points of one arc in one ngspice run, each with its own edge times,
    stop and step: the measures per point (those of `meas`, then per energy window three
    charges and the output's voltage at its start and end)."""
    shape = driver_shape(corner, bias)
    name = f"{bench.name}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}"
    lines = _deck(bench, corner, bias, name)
    n_meas = len(bench.meas) + 5 * len(bench.windows)
    for s in slews:
        for c in loads:
            t = _timing(bench, shape, s, c, cmax)
            at = lambda k: t["stop"] if k is None else t["t1"] + k * t["gap"] - t["lead"]
            meas = list(bench.meas) + [m for a, b in bench.windows for m in _energy_meas(at(a), at(b)) + [
                f"find v({bench.out}) at={_ns(at(a))}", f"max v({bench.out}) from={_ns(at(a))} to={_ns(at(b))}"]]
            lines += [f"alterparam tslew={s:g}", f"alterparam cload={c:g}", f"alterparam t1={t['t1']:g}",
                      f"alterparam gap={t['gap']:g}", "reset", f"tran {t['step']:g} {t['stop']:g}"]
            lines += [f"meas tran m{k} {m}" for k, m in enumerate(meas)]
            lines += ['echo "POINT ' + " ".join(f"$&m{k}" for k in range(n_meas)) + '"', "destroy all"]
    lines += [".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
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
    """cell_<edge>, <edge>_transition and <edge>_power of each output edge over slews x
    loads (by default the output's loads: LOAD_FRACTIONS of cmax)."""
    loads = list(loads or output_loads(cmax))
    points = _sweep(bench, corner, bias, run_dir, slews, loads, cmax)
    n, m, first = len(slews), len(loads), len(bench.meas)
    grid = lambda f: [[f(points[i * m + j], j) for j in range(m)] for i in range(n)]
    out = {"loads": loads, "slews": list(slews)}
    for k, edge in enumerate(bench.edges):
        out[f"cell_{edge}"] = grid(lambda p, j, k=k: p[2 * k])
        out[f"{edge}_transition"] = grid(lambda p, j, k=k: p[2 * k + 1])
        q = first + 5 * k
        out[f"{edge}_power"] = grid(lambda p, j, q=q: _energy(p[q:q + 5], corner, bias, loads[j]))
    return out


def output_loads(cmax: float) -> list[float]:
    """An output's table loads: LOAD_FRACTIONS of its max_capacitance, to 0.01 fF."""
    return [round(cmax * f * 1e17) * 1e-17 for f in LOAD_FRACTIONS]


PACE_LOAD = 0.5e-15  # times the drive: below every table's first load


def limit(bench: Bench, corner: sim.Corner, bias: sim.Bias, run_dir: Path) -> tuple[float, float, float, float]:
    """(limit, shortest edges at the fastest and slowest slew, delay): the load (F) at
    which the arc's slower output edge, with MAX_TRANSITION input edges, reaches
    MAX_TRANSITION, by secant steps from two starting loads; and, near no load (PACE_LOAD),
    its output's shorter edge at the fastest and at the slowest input slew and its longer
    delay at the fastest, which pace the tables' runs. One ngspice run."""
    shape = driver_shape(corner, bias)
    name = f"{bench.name}_{corner.name}_{bias.name}_limit"
    lines = _deck(bench, corner, bias, name)
    n = len(bench.edges)
    d = drive(bench.cell)

    def at(slew: float, reach: float) -> tuple[list[str], dict]:
        t = _timing(bench, shape, slew, reach, 1.0)
        return [f"alterparam tslew={slew:g}", f"alterparam t1={t['t1']:g}", f"alterparam gap={t['gap']:g}"], t

    def evaluate(load: str, t: dict, step: str) -> list[str]:
        out = [f"alterparam cload={load}", "reset", f"tran {step} {t['stop']:g}"]
        for k in range(n):
            # an edge that does not end in time counts as far too slow
            out += [f"let r{k} = {10 * MAX_TRANSITION:g}", f"meas tran r{k} {bench.meas[2 * k + 1]}",
                    f"let d{k} = {10 * MAX_TRANSITION:g}", f"meas tran d{k} {bench.meas[2 * k]}"]
        return out

    def fold(result: str, prefix: str, larger: bool) -> list[str]:
        out = [f"let {result} = {prefix}0"]
        for k in range(1, n):
            out += [f"if {prefix}{k} {'>' if larger else '<'} {result}", f"  let {result} = {prefix}{k}", "end"]
        return out + ["destroy all"]

    pace_load = PACE_LOAD * d
    # steps: a quarter of the fastest edges seen (10 ps); the slowest slew's edges near no
    # load are at least its driver's own edge (some 30 ps). Only the pace: within 80 %.
    for slew, tag, step in ((SLEWS[0], "FAST", "2.5p"), (MAX_TRANSITION, "SLOW", "8p")):
        params, t = at(slew, pace_load / (LIMIT_START[1] * d))
        lines += params + evaluate(f"{pace_load:g}", t, step)
        lines += [f"let e{k} = r{k}" for k in range(n)] + fold("emin", "e", False)[:-1]
        lines += ["let delay = d0"] + [x for k in range(1, n) for x in (f"if d{k} > delay", f"  let delay = d{k}", "end")]
        lines += [f'echo "{tag} $&emin $&delay"', "destroy all"]
    # edge times for transitions up to LIMIT_REACH x the limit; an edge that does not end
    # in time counts as far too slow, and the next step goes back
    params, t = at(MAX_TRANSITION, LIMIT_REACH)
    lines += params
    lines += [f"let la = {LIMIT_START[0] * d:g}", f"let lb = {LIMIT_START[1] * d:g}", "let ta = 0", "let tb = 0",
              "let lc = 0", "let tc = 0"]
    lines += evaluate("$&la", t, LIMIT_STEP) + fold("ta", "r", True)
    lines += evaluate("$&lb", t, LIMIT_STEP) + fold("tb", "r", True)
    lines += [f"repeat {LIMIT_ITERATIONS}",
              "  let lc = lb", "  if tb <> ta",  # converged: stay
              f"    let lc = lb + ({MAX_TRANSITION:g} - tb) * (lb - la) / (tb - ta)", "  end",
              "  if lc < lb / 2", "    let lc = lb / 2", "  end", "  if lc > lb * 2", "    let lc = lb * 2", "  end"]
    lines += ["  " + x for x in evaluate("$&lc", t, LIMIT_STEP) + fold("tc", "r", True)]
    lines += ["  let la = lb", "  let ta = tb", "  let lb = lc", "  let tb = tc", "end",
              'echo "LIMIT $&lb $&tb"', ".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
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
              corner: sim.Corner, shape: dict) -> Bench:
    """A combinational arc (or the latch's D -> Q with GATE high in `side`) for one input
    edge ('rise'/'fall') at t1, from the operating point before it: a node between series
    devices that floats before the edge (omw_aoi21_1's, omw_nor2_1's PMOS stack) drifts for
    a long time after a previous edge, and the delay with it (omw_aoi21_1 A1 -> Y rising at
    20 ps, tt: 48.4 ps 0.4 ns after the input's rise, 51.1 ps from the operating point, the
    worst history)."""
    v = corner.vdd
    start, end = (0, v) if edge == "rise" else (v, 0)
    stimulus = [_pwl(pin, start, [("t1", end, "tslew")], shape)]
    stimulus += [f"V{p} {p} 0 {val * v}" for p, val in side.items()]
    out_edge = edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
    state = "".join(f"_{p}{val}" for p, val in sorted(side.items()))
    return Bench(cell, netlist, out, f"{cell}_{pin}_{edge}_{out}{state}", tuple(stimulus),
                 tuple(_edge_meas(pin, edge, 1, out, out_edge, v)), (out_edge,), ((0, None),), 0, 0.1e-9, 0.3e-9)


def clock_bench(netlist: Path, cell: str, seq: dict, corner: sim.Corner, shape: dict) -> Bench:
    """Clock (or enable) -> Q: Q rises at the clock's rising edge at t1 (D high), falls at
    the next at t1 + 2 gap (D low since just after the falling edge at t1 + gap, once that
    edge has ended). The flip-flop is reset first; the latch starts transparent with D low
    and closes at 0.5 ns."""
    v = corner.vdd
    clk = seq.get("clock") or seq["enable"]
    d, q = seq["data"], seq["output"]
    fast = PRESET
    latch = "enable" in seq
    early = [("0.5n", 0, fast)] if latch else []
    stimulus = [_pwl(clk, v if latch else 0, early + [("t1", v, "tslew"), ("t1+gap", 0, "tslew"),
                                                      ("t1+2*gap", v, "tslew")], shape),
                _pwl(d, 0, [("0.7n", v, fast), (f"t1+gap+{_tail(shape):.4f}*tslew+0.1n", 0, fast)], shape)]
    if "reset_b" in seq:
        stimulus.append(_pwl(seq["reset_b"], 0, [("0.4n", v, fast)], shape))
    meas = _edge_meas(clk, "rise", 1, q, "rise", v) + _edge_meas(clk, "rise", 2, q, "fall", v)
    return Bench(cell, netlist, q, f"{cell}_{clk}_{q}", tuple(stimulus), tuple(meas), ("rise", "fall"),
                 ((0, 1), (2, None)), 2, 1.0e-9, 0.6e-9)


def clear_bench(netlist: Path, cell: str, seq: dict, corner: sim.Corner, shape: dict) -> Bench:
    """RESET_B -> Q of the flip-flop: Q is clocked high (D high, CLK at 0.4 ns), then RESET_B
    falls at t1: cell_fall, fall_transition and fall_power."""
    v = corner.vdd
    clk, d, q, r = seq["clock"], seq["data"], seq["output"], seq["reset_b"]
    fast = PRESET
    stimulus = [_pwl(clk, 0, [("0.4n", v, fast), ("0.8n", 0, fast)], shape), f"V{d} {d} 0 {v}",
                _pwl(r, 0, [("0.2n", v, fast), ("t1", 0, "tslew")], shape)]
    return Bench(cell, netlist, q, f"{cell}_{r}_{q}", tuple(stimulus), tuple(_edge_meas(r, "fall", 1, q, "fall", v)),
                 ("fall",), ((0, None),), 0, 1.0e-9, 0.6e-9, preset=True)


# The sense latch's clock stays high at least this long before the precharge: the decided
# latch's inner nodes move until then, and the precharge is slowest after it (tt, zero
# bias, 20 ps, 1.2 fF: 135.6 ps 0.68 ns after the clock's rise, 142.2 ps after 1 ns,
# 143.9 ps from 2 ns on).
SENSE_HOLD = 2e-9


def comparator_bench(netlist: Path, cell: str, comp: dict, out: str, corner: sim.Corner, shape: dict) -> Bench:
    """The sense latch's clock arcs of one output, at its stated bias current and smallest
    input difference around its common mode, signed so that this output resolves low: CLK
    rises at t1 (the output falls: rising_edge) and falls at t1 + gap, no sooner than
    SENSE_HOLD (precharge, the output rises again: falling_edge)."""
    v, spec = corner.vdd, comp["spec"]
    cm, dv = spec["input_common_mode_v"], spec["min_input_difference_mv"] * 1e-3
    low_wins = out == comp["output"]  # Q falls when INP < INN, QN when INP > INN
    plus, minus = (cm - dv / 2, cm + dv / 2) if low_wins else (cm + dv / 2, cm - dv / 2)
    clk = comp["clock"]
    stimulus = [_pwl(clk, 0, [("t1", v, "tslew"), ("t1+gap", 0, "tslew")], shape),
                f"V{comp['plus']} {comp['plus']} 0 {plus:g}", f"V{comp['minus']} {comp['minus']} 0 {minus:g}",
                # the bias current comes from its own source, not from VDD
                f"I{comp['bias']} 0 {comp['bias']} {spec['ibias_ua']:g}u"]
    meas = _edge_meas(clk, "rise", 1, out, "fall", v) + _edge_meas(clk, "fall", 1, out, "rise", v)
    return Bench(cell, netlist, out, f"{cell}_{clk}_{out}", tuple(stimulus), tuple(meas), ("fall", "rise"),
                 ((0, 1), (1, None)), 1, 0.3e-9, 1.0e-9, hold=SENSE_HOLD)


def comparator_arcs(t: dict) -> tuple[dict, dict]:
    """The sense latch's tables as its two arcs: (rising_edge: the output falls,
    falling_edge: it rises again)."""
    common = {"loads": t["loads"], "slews": t["slews"]}
    return ({k: t[k] for k in ("cell_fall", "fall_transition", "fall_power")} | common,
            {k: t[k] for k in ("cell_rise", "rise_transition", "rise_power")} | common)


CAP_EDGE = 2.5e-9  # the measured edge of an input (50 %); the preamble ends before 1.9 ns
CAP_SLEW = 0.1e-9  # its 20-80 % slew


def _store(seq: dict, levels: dict, stored: int, pin: str, new: int) -> int:
    """The flip-flop's or latch's content after `pin` moves to `new`."""
    if seq["kind"] == "flipflop":
        if (levels | {pin: new})[seq["reset_b"]] == 0:
            return 0
        return levels[seq["data"]] if pin == seq["clock"] and new and not levels[pin] else stored
    after = levels | {pin: new}
    return after[seq["data"]] if after[seq["enable"]] else stored


def cap_states(spec: dict, inputs: list[str], pin: str) -> list[tuple[dict, list, dict, int | None]]:
    """Every state from which `pin` makes its measured edge: (first levels of the inputs;
    events (time, input, level) that lead from them to the state; the levels of every
    input at the edge, the pin's own start level included; the stored value or None).
    Inputs that store nothing start at their levels (the operating point: internal nodes
    settled). A flip-flop starts in reset, a latch transparent: a clock edge writes the
    stored value, then the inputs move to their levels, clock first (its edge keeps the
    content), so no state is left undefined; the comparator's clock rises last."""
    seq = spec.get("sequential")
    clock = (spec.get("comparator") or {}).get("clock")
    out = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        target = dict(zip(inputs, bits))
        for q in ((0, 1) if seq else (None,)):
            if seq and seq["kind"] == "flipflop":
                c, d, r = seq["clock"], seq["data"], seq["reset_b"]
                first, stored = {c: 0, d: 0, r: 0}, 0
                steps = [(0.2e-9, r, 1), (0.4e-9, d, q), (0.6e-9, c, 1), (0.9e-9, c, 0)]
                order = [c, d, r]
            elif seq:
                g, d = seq["enable"], seq["data"]
                first, stored = {g: 1, d: 0}, 0
                steps = [(0.4e-9, d, q), (0.7e-9, g, 0)]
                order = [g, d]
            elif clock:
                # the comparator decides at its clock's rise, after its inputs are settled
                first, stored, steps, order = {**target, clock: 0}, None, [], [clock]
            else:
                first, stored, steps, order = dict(target), None, [], []
            steps += [(1.2e-9 + 0.25e-9 * k, p, target[p]) for k, p in enumerate(order)]
            levels, events = dict(first), []
            for t, p, new in steps:
                if levels[p] != new:
                    if seq:
                        stored = _store(seq, levels, stored, p, new)
                    levels[p] = new
                    events.append((t, p, new))
            # the value written counts even where a clear overwrote it: the flip-flop's
            # master may still hold it (RESET_B's capacitance differs by 2.5 % then)
            out.append((first, events, levels, stored))
    return out


def pin_capacitances(netlist: Path, cell: str, spec: dict, inputs: list[str], corner: sim.Corner,
                     bias: sim.Bias, run_dir: Path) -> dict[str, dict[str, list[float]]]:
    """Each input's capacitance in every state of the other inputs and of the stored value,
    for a rising and a falling edge: the charge the input draws (returns) during its edge
    (100 ps, 20-80 %) over VDD, in farads. One run: one copy of the cell per state."""
    v = corner.vdd
    ports = sim.subckt_ports(netlist, cell)
    name = f"{cell}_cap_{corner.name}_{bias.name}"
    lines = _head(netlist, cell, corner, bias, name)
    meas, copies = [], []
    for pin in inputs:
        for first, events, levels, _ in cap_states(spec, inputs, pin):
            k = len(copies)
            for p in inputs:
                edges = [(_ns(t), lv * v, PRESET) for t, q, lv in events if q == p]
                if p == pin:
                    edges.append((_ns(CAP_EDGE), (1 - levels[p]) * v, _ns(CAP_SLEW)))
                # plain ramps: the charge of an edge does not depend on its shape
                lines.append(_ramps(f"{p}_{k}", first[p] * v, edges))
            lines.append(f"X{k} {' '.join(p if p in verilog.POWER else f'{p}_{k}' for p in ports)} {cell}")
            meas.append(f".meas tran q{k} integ i(V{pin}_{k}) from={_ns(CAP_EDGE - 0.2e-9)} "
                        f"to={_ns(CAP_EDGE + 1.3e-9)}")
            copies.append((pin, "fall" if levels[pin] else "rise"))
    lines += [f".tran {TSTEP} {_ns(CAP_EDGE + 1.5e-9)}"]
    found = sim.run("\n".join(lines + meas + [".end"]) + "\n", run_dir, name)
    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in inputs}
    for k, (pin, edge) in enumerate(copies):
        caps[pin][edge].append(abs(found[f"q{k}"]) / v)
    return caps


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


# Every bisection's preamble (reset, a first clock edge) ends by PREAMBLE; its test clock
# edge (50 %) follows it by the range searched and the slower edge's lead, and Q has
# settled SETTLE after the test clock edge's 50 % point and half its slew (a data edge
# that comes later than that can no longer change what is stored: it passes). A
# constraint's range widens on both sides by WIDEN x the slower of the two slews (at
# 1 ns slews the flip-flop's hold passed 0.8 ns early).
PREAMBLE = 1.3e-9
TEST_CLOCK_MIN = 2.4e-9  # after the preamble, the flip-flop's master is ready (its setup)
SETTLE = 1.2e-9
WIDEN = 1.2


@dataclass(frozen=True)
class Probe:
    """One bisection: sources with the parameters tt (the bisected time), cs and ds (clock
    and data slews) and tc (the test clock edge). check 'rise'/'fall': Q must cross 50 % by
    event + PUSH_OUT x its delay (measured at tt = hi, the passing end) and end beyond 80 % /
    below 20 %; event = tc + k x tt is what Q's delay counts from. check 'low'/'high': Q
    stays within 10 % of VDD of its level from `after` on. Passing lies at large tt."""
    sources: tuple[str, ...]
    check: str
    lo: float
    hi: float
    k: float = 0.0
    after: float = 0.3e-9
    widen: bool = True  # a constraint; a pulse width's range stays


def probe_timing(probe: Probe, shape: dict, cs: float, ds: float) -> tuple[float, float, float, float]:
    """(lo, hi, tc, stop) of one (clock slew, data slew) point."""
    w = WIDEN * max(cs, ds) if probe.widen else 0.0
    lo, hi = probe.lo - w, probe.hi + w
    lead = _lead(shape) * max(cs, ds) + 0.05e-9
    # how far before the clock edge the other edge may lie: tc + tt, or tc - tt
    early = max(-lo, 0.0) if any("+tt" in source for source in probe.sources) else hi
    tc = max(PREAMBLE + lead + early, TEST_CLOCK_MIN)
    return lo, hi, tc, tc + max(cs, ds) / 2 + SETTLE


def bisect(netlist: Path, cell: str, out: str, probe: Probe, points: list[tuple[float, float]],
           corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str, shape: dict) -> list[float]:
    """The smallest passing tt at each (clock slew, data slew) point: seconds."""
    v = corner.vdd
    h = v / 2
    ports = sim.subckt_ports(netlist, cell)
    lines = _head(netlist, cell, corner, bias, name)
    lines += [f".param tt={probe.hi:g} cs=100p ds=100p tc=2.4n"] + list(probe.sources)
    lines += [f"Xdut {' '.join(ports)} {cell}", f"Cload {out} 0 {CLOAD * drive(cell):g}", ".control"]
    # Q's reference delay with the data edge far away: from the clock edge it depends on
    # the clock's slew alone; from the data edge (the latch's setup) on both. Declared
    # before the first run, so `destroy all` leaves them.
    ref_of = lambda cs, ds: cs if probe.k == 0 else (cs, ds)
    refs = {r: f"dref{j}" for j, r in enumerate(dict.fromkeys(ref_of(*p) for p in points))}
    lines += [f"let {x} = 0" for x in ("lo", "hi", "mid", "tlim", *refs.values())]
    ranges, refs_run = [], {}
    for cs, ds in points:
        lo, hi, tc, stop = probe_timing(probe, shape, cs, ds)
        ranges.append((lo, hi))
        tran = f"tran {_step(PROBE_TSTEP, [cs, ds]):g} {_ns(stop)}"
        lines += [f"alterparam cs={cs:g}", f"alterparam ds={ds:g}", f"alterparam tc={tc:g}"]
        ref = ref_of(cs, ds)
        if probe.check in ("rise", "fall") and ref not in refs_run:
            refs_run[ref] = refs[ref]
            lines += [f"alterparam tt={hi:g}", "reset", tran,
                      f"meas tran tq when v({out})={h:g} {probe.check}=1 td={_ns(PREAMBLE)}",
                      f"let {refs_run[ref]} = tq - {tc + probe.k * hi:g}", f'echo "REF $&{refs_run[ref]}"',
                      "destroy all"]
        lines += [f"let lo = {lo:g}", f"let hi = {hi:g}", f"repeat {STEPS}",
                  "  let mid = (lo + hi) / 2", "  alterparam tt=$&mid", "  reset", "  " + tran]
        if probe.check in ("rise", "fall"):
            lines += [f"  let tlim = {tc:g} + {probe.k:g} * mid + {PUSH_OUT} * {refs_run[ref]}",
                      f"  meas tran qa find v({out}) at=$&tlim",
                      f"  meas tran qe find v({out}) at={_ns(stop - 20e-12)}"]
            cond = (f"(qa > {h:g}) & (qe > {0.8 * v:g})" if probe.check == "rise"
                    else f"(qa < {h:g}) & (qe < {0.2 * v:g})")
        else:
            lines.append(f"  meas tran qm {'max' if probe.check == 'low' else 'min'} v({out}) "
                         f"from={_ns(probe.after)} to={_ns(stop)}")
            cond = f"qm < {0.1 * v:g}" if probe.check == "low" else f"qm > {0.9 * v:g}"
        lines += [f"  if {cond}", "    let hi = mid", "  else", "    let lo = mid", "  end",
                  "  destroy all", "end", 'echo "POINT $&lo $&hi"']
    lines += [".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    found, refs = [], []
    for line in stdout.splitlines():
        for tag, into in (("POINT ", found), ("REF ", refs)):
            if line.startswith(tag):
                try:
                    into.append(float(line.split()[-1]))
                except ValueError:
                    pass
    log = run_dir / f"{name}.log"
    if len(found) != len(points) or len(refs) != len(refs_run):
        raise RuntimeError(f"{name}: not every point was measured; see {log}")
    for t, (lo, hi) in zip(found, ranges):
        step = (hi - lo) / 2 ** STEPS
        if t >= hi - step / 2 or t <= lo + 1.5 * step:
            raise RuntimeError(f"{name}: {t:g} s is at the end of the range searched "
                               f"({lo:g} .. {hi:g}); see {log}")
    return found


def _constraint_points() -> list[tuple[float, float]]:
    return [(c, d) for c in CSLEWS for d in CSLEWS]


def flop_probes(seq: dict, v: float, shape: dict) -> dict[tuple[str, str, str], Probe]:
    """(constrained pin, timing type, rise/fall constraint) -> probe of the flip-flop, and
    (pin, 'min_pulse_width', high/low) -> probe. CLK rises at tc for the test; before it,
    RESET_B is released at 0.2 ns, a first CLK edge at 0.6 ns stores D's first level and
    CLK falls again at 1.2 ns; Q's delay counts from tc."""
    clk, d, r = seq["clock"], seq["data"], seq["reset_b"]
    fast = PRESET
    pwl = lambda pin, first, edges: _pwl(pin, first, edges, shape)
    clk_test = pwl(clk, 0, [("0.6n", v, fast), ("1.2n", 0, fast), ("tc", v, "cs")])
    release = pwl(r, 0, [("0.2n", v, fast)])
    dd = lambda first, edges: pwl(d, first, edges)
    su, ho = dict(lo=-0.3e-9, hi=0.9e-9), dict(lo=-0.8e-9, hi=0.4e-9)
    pw = dict(lo=PULSE_NARROWEST, hi=0.85e-9, widen=False)
    return {
        (d, "setup_rising", "rise"): (Probe((clk_test, release, dd(0, [("tc-tt", v, "ds")])), "rise", **su)),
        (d, "setup_rising", "fall"): (Probe((clk_test, release, dd(v, [("tc-tt", 0, "ds")])), "fall", **su)),
        (d, "hold_rising", "rise"): (Probe((clk_test, release, dd(v, [("0.9n", 0, fast), ("tc+tt", v, "ds")])),
                                           "fall", **ho)),
        (d, "hold_rising", "fall"): (Probe((clk_test, release, dd(0, [("0.9n", v, fast), ("tc+tt", 0, "ds")])),
                                           "rise", **ho)),
        (r, "recovery_rising", "rise"): (Probe((clk_test, f"V{d} {d} 0 {v:g}", pwl(r, 0, [("tc-tt", v, "ds")])),
                                               "rise", **su)),
        (r, "removal_rising", "rise"): (Probe((clk_test, f"V{d} {d} 0 {v:g}", pwl(r, 0, [("tc+tt", v, "ds")])),
                                              "low", **ho)),
        (clk, "min_pulse_width", "high"): (Probe((
            pwl(clk, 0, [("0.6n", v, fast), ("1.2n", 0, fast), ("tc", v, "cs"), ("tc+tt", 0, "cs")]),
            release, dd(0, [("0.9n", v, fast)])), "rise", **pw)),
        (clk, "min_pulse_width", "low"): (Probe((
            pwl(clk, 0, [("0.6n", v, fast), ("tc-tt", 0, "cs"), ("tc", v, "cs")]),
            release, dd(0, [("0.9n", v, fast)])), "rise", **pw)),
        (r, "min_pulse_width", "low"): (Probe((
            pwl(clk, 0, [("0.6n", v, fast), ("1.2n", 0, fast)]),
            pwl(r, 0, [("0.2n", v, fast), ("tc", 0, "cs"), ("tc+tt", v, "cs")]),
            f"V{d} {d} 0 {v:g}"), "fall", **pw)),
    }


def latch_probes(seq: dict, v: float, shape: dict) -> dict[tuple[str, str, str], Probe]:
    """The latch's: GATE falls at tc (transparent before, D's first level on Q); setup
    counts Q's delay from D's edge (D -> Q push-out), hold watches Q stay put."""
    g, d = seq["enable"], seq["data"]
    fast = PRESET
    pwl = lambda pin, first, edges: _pwl(pin, first, edges, shape)
    close = pwl(g, v, [("tc", 0, "cs")])
    su, ho = dict(lo=-0.3e-9, hi=0.9e-9, k=-1.0), dict(lo=-0.8e-9, hi=0.4e-9)
    return {
        (d, "setup_falling", "rise"): (Probe((close, pwl(d, 0, [("tc-tt", v, "ds")])), "rise", **su)),
        (d, "setup_falling", "fall"): (Probe((close, pwl(d, v, [("tc-tt", 0, "ds")])), "fall", **su)),
        (d, "hold_falling", "rise"): (Probe((close, pwl(d, 0, [("tc+tt", v, "ds")])), "low", **ho)),
        (d, "hold_falling", "fall"): (Probe((close, pwl(d, v, [("tc+tt", 0, "ds")])), "high", **ho)),
        (g, "min_pulse_width", "high"): (Probe((
            pwl(g, v, [("0.5n", 0, fast), ("tc", v, "cs"), ("tc+tt", 0, "cs")]),
            pwl(d, 0, [("0.8n", v, fast)])), "rise", lo=PULSE_NARROWEST, hi=0.85e-9, widen=False)),
    }


def sequential_probes(seq: dict, v: float, shape: dict) -> dict:
    return flop_probes(seq, v, shape) if seq["kind"] == "flipflop" else latch_probes(seq, v, shape)


def _netlist_size(netlist: Path) -> int:
    return sum(1 for line in netlist.read_text().splitlines() if line[:1] in "RCXMrcxm")


def _inputs(cell: str, spec: dict) -> list[str]:
    sub = build.cdl.read(ROOT / "cells" / cell / f"{cell}.cdl")[cell]
    analog = {spec["comparator"]["bias"]} if "comparator" in spec else set()
    return [p for p in sub.ports if sub.pin_dirs.get(p) == "input" and p not in analog]


def benches(cell: str, netlist: Path, corner: sim.Corner, shape: dict) -> list[tuple[tuple, Bench]]:
    """Every arc of the cell as (key, bench): key ('arc', pin, output, timing sense, timing
    type, side state, the state's sense, the input edge or 'both') or ('comparator', output)
    for the sense latch's two clock arcs of one output."""
    spec = verilog.definition(ROOT / "cells" / cell)
    seq = spec.get("sequential")
    out = []

    def each_edge(pin: str, o: str, sense: str, kind: str, side: dict, state_sense: str) -> None:
        for edge in ("rise", "fall"):
            out.append((("arc", pin, o, sense, kind, tuple(side.items()), state_sense, edge),
                        arc_bench(netlist, cell, pin, o, side, state_sense, edge, corner, shape)))

    if seq:
        clk = seq.get("clock") or seq["enable"]
        out.append((("arc", clk, seq["output"], "non_unate", "rising_edge", (), "non_unate", "both"),
                    clock_bench(netlist, cell, seq, corner, shape)))
        if seq["kind"] == "latch":
            each_edge(seq["data"], seq["output"], "positive_unate", "combinational", {seq["enable"]: 1},
                      "positive_unate")
        else:
            out.append((("arc", seq["reset_b"], seq["output"], "positive_unate", "clear", (), "positive_unate",
                         "fall"), clear_bench(netlist, cell, seq, corner, shape)))
    elif "comparator" in spec:
        comp = {**spec["comparator"], "spec": spec["spec"]}
        for o in (comp["output"], comp["output_b"]):
            out.append((("comparator", o), comparator_bench(netlist, cell, comp, o, corner, shape)))
    else:
        for arc in arcs(spec):
            for state, sense in zip(arc.states, arc.senses):
                each_edge(arc.pin, arc.out, arc.sense, "combinational", dict(state), sense)
    return out


def _sweep_cost(size: int, bench: Bench, shape: dict, cmax: float) -> float:
    return size * sum(t["stop"] / t["step"] for s in SLEWS for c in output_loads(cmax)
                      for t in [_timing(bench, shape, s, c, cmax)]) * 1e-3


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
        copies = sum(len(cap_states(spec, inputs, p)) for p in inputs)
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
        for (pin, kind, edge), probe in sequential_probes(seq, corner.vdd, shape).items():
            points = [(PULSE_SLEW, PULSE_SLEW)] if kind == "min_pulse_width" else _constraint_points()
            name = f"{cell}_{pin}_{kind}_{edge}_{corner.name}_{bias.name}"
            cost = size * (STEPS + 1) * sum(probe_timing(probe, shape, cs, ds)[3] for cs, ds in points) / 20e-12
            out.append((cost * 1e-3, key + ("probe", pin, kind, edge),
                        lambda probe=probe, points=points, name=name: bisect(
                            netlist, cell, seq["output"], probe, points, corner, bias, run, name, shape)))
    return out


# Seconds each task took, by its key: (cell, corner, bias, part, ...). A task is ngspice runs
# of one thread, so with no more jobs than free cores its time is its CPU time.
TASK_SECONDS: dict[tuple, float] = {}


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
    driver's edge shapes, then every output's max_capacitance, then the tables, pin
    capacitances, leakages and constraints; each stage one pool of `jobs` workers, the
    costliest runs first."""
    cases = [(corner, bias) for corner in sim.CORNERS for bias in sim.BIASES]
    with ThreadPoolExecutor(jobs or tool.cores()) as pool:
        netlists = dict(zip(cells, pool.map(lambda c: extract.cached(c).resolve(), cells)))
        shapes = dict(zip(cases, pool.map(lambda cb: driver_shape(*cb), cases)))
    start = time.time()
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
            for kind, t in zip(("rising_edge", "falling_edge"), comparator_arcs(value)):
                data["arcs"][(clk, key[4], "non_unate", kind)] = {((), "non_unate"): t}
        elif part == "probe":
            pin, kind, edge = key[4:]
            if kind == "min_pulse_width":
                data["pulse"][(pin, edge)] = value[0]
            else:
                data["constraints"].setdefault((pin, kind), {})[edge] = value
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
        sim_tables = comparator_arcs(tables(bench, corner, bias, run_dir, cmax, (SPOT_SLEW,), [load]))[0]
    timing = next(t for t in opin.get_groups("timing")
                  if str(t["related_pin"]).strip('"') == pin and t["when"] is None)
    result = {}
    for key in ("cell_rise", "cell_fall"):
        if key not in sim_tables:
            continue
        table = timing.get_groups(key)[0]
        index_1 = [float(v) * 1e-9 for v in table.get_array("index_1")[0]]
        index_2 = [float(v) * 1e-12 for v in table.get_array("index_2")[0]]
        values = [[float(v) * 1e-9 for v in row] for row in table.get_array("values")]
        result[key] = (sim_tables[key][0][0], _interpolate(index_1, index_2, values, SPOT_SLEW, load))
    return result


def logic_cells() -> list[str]:
    return [c for c in build.cell_names() if set(verilog.definition(ROOT / "cells" / c)) & {"function", "sequential", "comparator"}]


def generate(out_dir: Path, jobs: int | None = None, log=print) -> list[Path]:
    """Characterize every logic cell and write the four Liberty files into out_dir."""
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
                        "and per kind of run (limits, tables, probes, caps, leakages) to this Markdown file")
    args = parser.parse_args(argv)
    start = time.time()
    for path in generate(args.out, args.jobs):
        print(f"wrote {path}")
    print(f"characterization: {time.time() - start:.0f} s with {args.jobs} jobs")
    if args.profile:
        args.profile.write_text(profile(TASK_SECONDS, args.jobs))
        print(f"wrote {args.profile}")
    return 0


def profile(seconds: dict[tuple, float], jobs: int) -> str:
    """A Markdown table of the task seconds per cell (rows) and corner x bias (columns),
    and per kind of run."""
    kind = lambda key: {"limit": "limits", "arc": "tables", "comparator": "tables", "probe": "probes",
                        "caps": "caps", "leakages": "leakages"}[key[3]]
    cases = [f"{c.name} {b.name}" for c in sim.CORNERS for b in sim.BIASES]
    kinds = ["limits", "tables", "probes", "caps", "leakages"]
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
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
