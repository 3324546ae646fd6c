"""The storing cells' benches and searches: the flip-flop's and the latch's clock (enable)
and clear arcs from their held states, the sense latch's clock arcs, and the setup, hold,
recovery, removal and minimum pulse widths of the flip-flop and the latch, each searched
in one ngspice run of control code (`search`)."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import bounds, held, sim
from .stimulus import MAX_TRANSITION, _head, _lead, _ns, _pwl, _ramps, _step, drive, holding
from .tables import Bench, _edge_meas, arc_bench

CSLEWS = (0.02e-9, 0.2e-9, MAX_TRANSITION)  # constraint tables: clock (related) x data (constrained)
CLOAD = 4e-15  # load on Q for the constraints and pulse widths, times the drive
# Edges of the minimum-pulse-width tests: the fastest slew, so that the narrowest pulse is
# limited by the cell, not by its edges. The range searched starts at a pulse one edge wide:
# its edges overlap (they add up) and it stays a runt, which no cell takes.
PULSE_SLEW = 0.02e-9
PULSE_NARROWEST = PULSE_SLEW
PUSH_OUT = 1.1  # a constraint fails once Q crosses later than 110 % of its delay
# the constraint and pulse-width searches' runs: the checks read levels, not slopes (the
# flip-flop's setup and hold the same as at 2 ps), where the slews allow (`_step`)
PROBE_TSTEP = 20e-12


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
