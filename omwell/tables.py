"""Delay, transition and internal-energy tables of an arc's output edge over input slews x
output loads (`tables`: one ngspice run per bench), the benches of the combinational arcs,
and each output's max_capacitance with the edges and delay that pace its tables (`limit`)."""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from . import bounds, held, sim
from .stimulus import MAX_TRANSITION, _head, _lead, _ns, _pwl, _step, _tail, drive, driver_shape

# Input slews (20-80 %) of every delay and energy table, up to MAX_TRANSITION: about twice
# apart where delays bend (fast edges), wider where they are straight.
SLEWS = (0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.4e-9, 0.7e-9, MAX_TRANSITION)
# Loads of an output's tables as fractions of its max_capacitance in that file: dense at
# small loads (where the input slew still sets the delay), up to the limit itself.
LOAD_FRACTIONS = (0.005, 0.02, 0.05, 0.12, 0.25, 0.5, 1.0)
# The table sweeps' time step (issue 31): ngspice's own truncation error control with the
# tolerances below, its longest step an eighth of the input's slew (never under the fixed
# step a point had before), its first step and its bound on time points that fixed step: an
# eighth of the shortest output edge the point can have (at 10 ps steps a 10 ps edge came
# out 17 % long, at 5 ps 5 %). At ngspice's default charge tolerance (1e-14 C, above a
# few-fF node's charge) the error control does not act, and a 1 ns input edge sampled
# every eighth of its slew left transitions 70 to 270 % off; at these, against a fixed step
# a quarter as long, delays within 0.4 %, transitions 1.4 %, charges 0.3 % on the studied
# decks, in 0.49 to 0.70 of the fixed step's Newton iterations ("The characterization's
# cost: design notes", section "The table sweeps' step"). The step follows the netlist's
# order of elements in its last digits: every run reads the canonical netlist (omwell/canon.py).
TABLE_OPTIONS = ".option chgtol=1e-17 trtol=1 reltol=3e-4"
TMAX_PER_SLEW = 8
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
    lines = _deck(bench, corner, bias, name, run_dir)
    lines = lines[:-1] + [TABLE_OPTIONS] + lines[-1:] + _start_lines(bench)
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
            lines += [f"alter cload = {c:g}",
                      *sim.control_tran(t["step"], t["stop"], 0.0, max(t["step"], s / TMAX_PER_SLEW), bound=t["step"])]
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
