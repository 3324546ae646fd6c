"""The input edges of the characterization's runs: the driver's edge shape (an inverter
chain's output edge, measured once per corner and bias), the sources made of it or of plain
ramps, a storing cell's held state as a preamble, a run's step and its deck's head; and
RUNS, the folder the runs go to (liberty.generate sets it: read it as stimulus.RUNS)."""
from __future__ import annotations

import fcntl
import re
import threading
from bisect import bisect_right
from pathlib import Path

from . import build, extract, held, sim

ROOT = build.ROOT
# the folder of a characterization's runs: liberty.generate sets it (build/char/<output>)
RUNS = ROOT / "build" / "char"
# The slowest edge a pin may see or make (20-80 %), everywhere: input pins, outputs and the
# library's default. Why 1 ns: see MAX_TRANSITION in the README (the cells' short-circuit
# energy and the block's clock); every output's max_capacitance is measured against it.
MAX_TRANSITION = 1.0e-9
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
