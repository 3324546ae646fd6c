"""Benches of their own for the Liberty's arcs, limits and pin capacitances: decks, stimuli
and measurements written here, apart from the characterizer's (omwell/liberty.py and its
modules). From the project they take only the extracted netlists (omwell.extract), the kit
models, corners and well biases (omwell.sim.header), the ngspice runner (omwell.sim.run,
run_deck) with its bound on a control section's transients (omwell.sim.control_tran), and
the counts of omwell.bounds.

Input edges are shaped as a real driver's: the output edge of the 4th omw_inv_1 in a chain
of five (each stage loaded with 10 fF, the first driven by a linear 50 ps ramp), simulated
here at the same corner and bias and normalized (v/VDD against (t - t50)/t2080); "slew s"
is that shape with its time axis scaled by s. Rising and falling edges have their own shape.

Every case is one copy of the cell in one deck, so a group of cases is one transient run.
Times are read where a node crosses a level (`when`, after the edge begins), so the
direction of an output's edge is found, not assumed, and the delay runs from the input's
simulated 50 % crossing."""
from __future__ import annotations

import fcntl
import functools
import hashlib
import json
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from omwell import bounds, extract, sim

POWER = ("VDD", "VSS", "VPW", "VNW")
# Fixed steps but in the pin capacitance decks (cap_tran): ngspice's truncation-error control
# does not act on these cells at its default charge floor (chgtol 1e-14 C against nodes of a
# few fF), and made to act (chgtol 1e-18 C, trtol 1) it takes the 20-80 % edges in too few
# steps (transitions 1 to 2 % off; 0.6 % at reltol 3e-4, for as many points as a fixed
# step). The step follows the fastest output edge a deck expects: a 20-80 % edge of
# STEPS_PER_EDGE steps at least, between STEP and MAX_STEP (`step_for`; before, the limit
# runs had 10 ps, the others at most 5 ps). Against 0.25 ps (steps.py: every bench of
# omw_inv_4, omw_buf_8, omw_nand2_1 and omw_dfrtp_1, tt, zero bias): within 0.04 % in delay
# and 0.24 % in transition (the fastest edges, at 1 ps), the limit runs' transitions within
# 0.02 %; at 8 steps per edge up to 0.93 %; without MAX_STEP (1 ns edges at 60 ps) delays
# moved by up to 1.1 % (the sense latch's; 0.3 % the flip-flop's, omw_mux2_1's: inner nodes).
STEP = 1e-12
STEPS_PER_EDGE = 16
MAX_STEP = 20e-12
# the accuracy study (steps.py) runs every bench at this fixed step instead (None: the
# benches' own steps)
FIXED_STEP: float | None = None


def step_for(fastest: float) -> float:
    """The fixed step for a deck whose fastest output edge (20-80 %) is `fastest` s."""
    if FIXED_STEP is not None:
        return FIXED_STEP
    return min(MAX_STEP, max(STEP, round(fastest / STEPS_PER_EDGE / STEP) * STEP))
CAP_START = 0.05e-9  # the 50 % of a pin capacitance deck's first set-up edge
T_EDGE = CAP_START + 2.7e-9  # the edge whose charge gives a pin capacitance (50 %)
# the same edge in a deck where nothing moves before it (every input at its level from the
# start: the operating point holds until the edge)
T_EDGE_AT_REST = 0.3e-9
CAP_BEFORE, CAP_AFTER = 0.25e-9, 1.3e-9  # the charge: from this before the edge to this after
CAP_SLEW = 0.1e-9  # its 20-80 % slew, the characterizer's
QUICK = 20e-12  # 20-80 % of the set-up edges (linear) before a measured edge
QUICK_GAP = 0.25e-9  # between set-up edges
SETUP_GAP = 1.0e-9  # data settled before a clock edge: beyond the flip-flop's setup at ss
# the sense latch's clock stays high this long after its 50 % before it falls (precharge):
# its precharge delay (tt, 20 ps, 1.2 fF) is 134.8 ps after 0.6 ns high, 142.8 ps after
# 1 ns and 144.0 ps from 2 ns on (the decided latch's inner nodes still move until then)
SENSE_HIGH = 2.0e-9
START = 20e-12  # the first edge begins here; the operating point is read before it

# --- the driver's edge ------------------------------------------------------------------------

CHAIN = "omw_inv_1"
CHAIN_STAGES = 5
CHAIN_TAP = 4  # the stage whose output edge is the shape
CHAIN_LOAD = 10e-15
CHAIN_RAMP = 50e-12  # 20-80 % of the linear ramp into the first stage
CHAIN_STEP = "0.25p"
SHAPE_TAIL = 1e-3  # the shape begins and ends where it is within this of its rail (of VDD)
SHAPE_FIT = 2e-4  # points kept where a straight line between them is off by more (of VDD)


def netlist(cell: str) -> Path:
    return extract.cached(cell).resolve()


def _ports(path: Path, cell: str) -> list[str]:
    return sim.subckt_ports(path, cell)


def _instance(k, ports: list[str], cell: str, nodes: dict | None = None) -> str:
    nodes = nodes or {}
    return f"X{k} " + " ".join(nodes.get(p, p if p in POWER else f"{p}_{k}") for p in ports) + f" {cell}"


def _crossing(points, level: float, after: float | None = None) -> float:
    """The first time (linear between points) a (t, y) sequence crosses `level`."""
    for (t0, y0), (t1, y1) in zip(points, points[1:]):
        if after is not None and t1 < after:
            continue
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return t0 + (level - y0) * (t1 - t0) / (y1 - y0)
    raise ValueError(f"no crossing of {level}")


def _simplify(points, tolerance: float):
    """Keep the fewest points whose straight lines stay within `tolerance` of every point."""
    kept = [points[0]]
    anchor = 0
    k = 2
    while k < len(points):
        (ta, ya), (tk, yk) = points[anchor], points[k]
        off = max(abs(y - (ya + (yk - ya) * (t - ta) / (tk - ta))) for t, y in points[anchor + 1:k])
        if off > tolerance:
            anchor = k - 1
            kept.append(points[anchor])
        k += 1
    kept.append(points[-1])
    return kept


def _normalize(points, rising: bool):
    """(u, y): y = v/VDD against u = (t - t50)/t2080, from where the edge first leaves its
    rail by more than SHAPE_TAIL (the bump its input couples in comes first) to where it
    stays within SHAPE_TAIL of the other, its ends set on the rails, the 50 % point at u = 0."""
    t50 = _crossing(points, 0.5)
    t2080 = abs(_crossing(points, 0.8) - _crossing(points, 0.2))
    first, last = (0.0, 1.0) if rising else (1.0, 0.0)
    k50 = next(k for k, (t, _) in enumerate(points) if t >= t50)
    leaves = next(k for k in range(k50 + 1) if abs(points[k][1] - first) > SHAPE_TAIL)
    begin = leaves - 1 if leaves > 0 else None
    outside = [k for k in range(k50, len(points)) if abs(points[k][1] - last) > SHAPE_TAIL]
    end = outside[-1] + 1 if outside and outside[-1] + 1 < len(points) else None
    if begin is None or end is None:
        raise ValueError("the driver's edge did not settle on its rails inside its window")
    inner = [((t - t50) / t2080, y) for t, y in points[begin + 1:end] if t != t50]
    shape = [((points[begin][0] - t50) / t2080, first)] + inner + [((points[end][0] - t50) / t2080, last)]
    shape = sorted(shape + [(0.0, 0.5)])
    return _simplify(shape, SHAPE_FIT)


_SHAPE_LOCK = threading.Lock()


def driver_shape(corner: sim.Corner, bias: sim.Bias) -> dict[str, tuple]:
    """The driver's normalized edges at this corner and bias (see _driver_shape), made once
    even when several threads ask at once."""
    with _SHAPE_LOCK:
        return _driver_shape(corner, bias)


@functools.lru_cache(maxsize=None)
def _driver_shape(corner: sim.Corner, bias: sim.Bias) -> dict[str, tuple]:
    """{'rise': ((u, y), ...), 'fall': (...)}: the normalized output edges of the 4th of five
    omw_inv_1 in a chain, each stage loaded with 10 fF, the first driven by a linear 50 ps
    ramp (rising at 0.3 ns, falling at 2.3 ns), at this corner and bias. Cached per corner
    and bias (in this process and, under xdist, for the session on disk)."""
    path = netlist(CHAIN)
    ports = _ports(path, CHAIN)
    v = corner.vdd
    half = CHAIN_RAMP / 0.6 / 2
    t_up, t_down, t_stop = 0.3e-9, 2.3e-9, 4.3e-9
    lines = [f"* driver shape {corner.name} {bias.name}", f".include {path}"] + sim.header(corner, bias)
    lines.append(f"Vin n0 0 PWL(0 0 {(t_up - half) * 1e9:.6f}n 0 {(t_up + half) * 1e9:.6f}n {v:g} "
                 f"{(t_down - half) * 1e9:.6f}n {v:g} {(t_down + half) * 1e9:.6f}n 0)")
    for k in range(1, CHAIN_STAGES + 1):
        lines += [_instance(k, ports, CHAIN, {"A": f"n{k - 1}", "Y": f"n{k}"}), f"C{k} n{k} 0 {CHAIN_LOAD:g}"]
    lines += [".option klu", ".control", *sim.control_tran(CHAIN_STEP, f"{t_stop * 1e9:g}n"),
              f"wrdata shape_{corner.name}_{bias.name}.txt v(n{CHAIN_TAP})", "quit", ".endc", ".end"]
    run_dir = (RUNS / "driver").resolve()
    name = f"shape_{corner.name}_{bias.name}"
    deck = "\n".join(lines) + "\n"

    def run():
        # under the deck's lock (_memo_run): no other run writes the file meanwhile
        sim.run_deck(deck, run_dir, name)
        rows = [tuple(float(x) for x in line.split()) for line in
                (run_dir / f"shape_{corner.name}_{bias.name}.txt").read_text().splitlines() if line.strip()]
        wave = [(t, y / v) for t, y in rows]
        # an even number of inversions: the tap rises with the ramp
        first = _normalize([p for p in wave if p[0] < t_down - half], CHAIN_TAP % 2 == 0)
        second = _normalize([p for p in wave if p[0] >= t_down - half], CHAIN_TAP % 2 == 1)
        return {"rise": first, "fall": second} if CHAIN_TAP % 2 == 0 else {"rise": second, "fall": first}

    shape = _memo_run(run, deck, run_dir, name)
    return {k: tuple(tuple(p) for p in v) for k, v in shape.items()}


def shape_span(shape: dict) -> tuple[float, float]:
    """(before, after): how far (in slews) the edges begin before and end after their 50 %."""
    return (max(-s[0][0] for s in shape.values()), max(s[-1][0] for s in shape.values()))


# --- decks of several copies ------------------------------------------------------------------

RUNS = Path(__file__).resolve().parent.parent.parent / "build" / "checks" / "independent"


@dataclass
class Copy:
    """One copy of the cell: its inputs' waveforms in time order, loads, fixed sources, and
    the edges to measure."""
    v: float
    shape: dict
    t: float = START
    waves: dict = field(default_factory=dict)  # pin -> [(t, volts)]
    level: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)  # output -> F
    dc: dict = field(default_factory=dict)  # pin -> volts
    currents: dict = field(default_factory=dict)  # pin -> A into the pin
    # (label, pin, begin, next event, output, pin level, end of the window if it is the last)
    marks: list = field(default_factory=list)
    driven: dict = field(default_factory=dict)  # pin -> drive of the inverter chain into it
    driven_slew: float = 0.0  # the slew a driven pin's chain is tuned to (its set-up edges too)

    def hold(self, pin: str, level: int) -> None:
        self.level[pin] = level
        self.waves[pin] = [(0.0, level * self.v)]

    def quick(self, pin: str, level: int) -> None:
        """A set-up edge (linear, 20 ps) unless the pin is there already; on a driven pin
        the chain's own edge (its input ramp), given the time a chain edge takes."""
        ramp = (CHAIN_RAMP if pin in self.driven else QUICK) / 0.6
        if self.level[pin] != level:
            self.waves[pin] += [(self.t, self.level[pin] * self.v), (self.t + ramp, level * self.v)]
            self.level[pin] = level
        # the same time whether it moves or not, so that copies of one deck stay in step
        # (through a chain, a set-up edge is as slow as the measured ones)
        self.t += ramp + QUICK_GAP + (DRIVEN_LEAD + 4.5 * self.driven_slew if pin in self.driven else 0.0)

    def edge(self, pin: str, level: int, slew: float, settle: float, out: str | None = None,
             label: str | None = None) -> None:
        """The pin moves to `level` with the driver's shape at `slew`; the output `out` is
        measured between the edge's beginning and the next event, which comes `settle` after
        the edge's 50 % point or when the edge ends, whichever is later."""
        if self.level[pin] == level:
            raise ValueError(f"{pin} is at {level} already")
        begin = self.t
        if pin in self.driven:
            # the chain's input ramp; the pin's edge follows a chain's delay later (at most
            # DRIVEN_LEAD + the slew; `transient` finds an output not settled in time)
            ramp = CHAIN_RAMP / 0.6
            self.waves[pin] += [(self.t, self.level[pin] * self.v), (self.t + ramp, level * self.v)]
            t50 = self.t + ramp / 2 + DRIVEN_LEAD + slew
            self.t = max(t50 + 3.2 * slew, t50 + settle)
            past = t50 + 0.75 * slew  # beyond the pin's 80 % (20 %)
        else:
            shape = self.shape["rise" if level else "fall"]
            t50 = self.t - shape[0][0] * slew
            self.waves[pin] += [(t50 + u * slew, y * self.v) for u, y in shape]
            self.t = max(t50 + shape[-1][0] * slew, t50 + settle)
            past = t50 + _crossing(shape, 0.8 if level else 0.2) * slew
        self.level[pin] = level
        if label is not None:
            # the end of the window if nothing follows: the last edge's (see `transient`)
            last = max(t50 + last_window(settle), past + TAIL_BASE)
            self.marks.append((label, pin, begin, self.t, out, level, min(self.t, last)))


def _source(name: str, node: str, points) -> str:
    """A voltage source that follows `points` (t, volts) linearly: a B source's pwl(time, ...),
    which sets no breakpoints. A PWL source makes every one of its points a breakpoint,
    after which ngspice takes a short step: with tens of points per shaped edge and copies
    whose edges fall apart, a deck of 15 flip-flops took 4851 steps where 4 ps asks for
    1737 (and 2192 with B sources, twice as fast, within 0.02 % in delay and 0.35 % in
    transition at that step)."""
    return f"B{name} {node} 0 V = pwl(time, " + ", ".join(f"{t * 1e9:.6f}n, {y:.6g}" for t, y in points) + ")"


def _memo_run(call, deck: str, run_dir: Path, name: str):
    """`call()` (which writes and runs the deck `name` in run_dir) under a lock of that name,
    so that no other process (another worker, another session sharing build/) writes the
    same files at once; once per deck text in this process and, under pytest-xdist, once per
    session: another worker that needs the same deck waits for it and reads its result from
    disk (the simulations repeat to the last digit, so this saves only time)."""
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    if key in _MEMO:
        return _MEMO[key]
    uid = os.environ.get("PYTEST_XDIST_TESTRUNUID")
    run_dir.mkdir(parents=True, exist_ok=True)
    store = run_dir / f".{name}.{key}.json"
    with open(run_dir / f".{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if uid is not None and store.exists():
            saved = json.loads(store.read_text())
            if saved["uid"] == uid:
                _MEMO[key] = saved["result"]
                return _MEMO[key]
        _MEMO[key] = call()
        if uid is not None:
            store.write_text(json.dumps({"uid": uid, "result": _MEMO[key]}))
    return _MEMO[key]


_MEMO: dict[str, object] = {}


def _windows(c: Copy, trim: bool) -> list[float]:
    """The end of each mark's window: the next event, but for a copy's last edge, with
    `trim`, the shorter window of `last_window` (nothing follows it)."""
    ends = [m[3] for m in c.marks]
    if trim and c.marks and c.marks[-1][3] >= c.t:
        ends[-1] = c.marks[-1][6]
    return ends


def _end(c: Copy, trim: bool) -> float:
    return _windows(c, trim)[-1] if trim and c.marks and c.marks[-1][3] >= c.t else c.t


def _deck(cell: str, copies: list[Copy], corner: sim.Corner, bias: sim.Bias, name: str, trim: bool = False):
    """The circuit of a deck (every copy, its sources, loads and driving chains), its stop
    time and the measurements of every mark (as `meas` lines without the dot); with `trim`,
    each copy's last window the shorter one (`last_window`)."""
    path = netlist(cell)
    ports = _ports(path, cell)
    v = corner.vdd
    chains = sorted({d for c in copies for drive in c.driven.values() for d in chain_stages(drive)})
    lines = [f"* {name}", f".include {path}"]
    lines += [f".include {netlist(f'omw_inv_{d}')}" for d in chains if f"omw_inv_{d}" != cell]
    lines += sim.header(corner, bias)
    meas = []
    stop = max(_end(c, trim) for c in copies) + 20e-12
    for k, c in enumerate(copies):
        for pin, wave in c.waves.items():
            # a B source's pwl goes on along its last segment: held from the last point on
            wave = wave + [(max(stop, wave[-1][0]) + 1e-9, wave[-1][1])]
            if pin in c.driven:
                # an odd chain: its input moves the other way
                stages = chain_stages(c.driven[pin])
                lines.append(_source(f"{k}_{pin}", f"ch{k}_{pin}_0", [(t, v - y) for t, y in wave]))
                for n, d in enumerate(stages):
                    inv = f"omw_inv_{d}"
                    to = f"{pin}_{k}" if n == len(stages) - 1 else f"ch{k}_{pin}_{n + 1}"
                    lines.append(_instance(f"ch{k}_{pin}_{n}", _ports(netlist(inv), inv), inv,
                                           {"A": f"ch{k}_{pin}_{n}", "Y": to}))
                lines.append(f"Cx{k}_{pin} {pin}_{k} 0 1f")
            else:
                lines.append(_source(f"{k}_{pin}", f"{pin}_{k}", wave))
        lines += [f"V{k}_{pin} {pin}_{k} 0 {volts:.6g}" for pin, volts in c.dc.items()]
        lines += [f"I{k}_{pin} 0 {pin}_{k} {amps:.6g}" for pin, amps in c.currents.items()]
        lines.append(_instance(k, ports, cell))
        lines += [f"Cl{k}_{out} {out}_{k} 0 {load:.6g}" for out, load in c.loads.items()]
        for n, ((label, pin, begin, _, out, *_), after) in enumerate(zip(c.marks, _windows(c, trim))):
            tag, node, inp = f"k{k}m{n}", f"v({out}_{k})", f"v({pin}_{k})"
            td = f"td={begin * 1e9:.6f}n"
            meas += [f"meas tran {tag}o0 find {node} at={begin * 1e9:.6f}n",
                     f"meas tran {tag}oe find {node} at={after * 1e9:.6f}n"]
            for lvl, key in ((0.5, "i50"), (0.2, "i20"), (0.8, "i80")):
                meas.append(f"meas tran {tag}{key} when {inp}={lvl * v:.6g} {td} cross=1")
            for lvl, key in ((0.5, "o50"), (0.2, "o20"), (0.8, "o80")):
                meas.append(f"meas tran {tag}{key} when {node}={lvl * v:.6g} {td} cross=1")
    return lines, stop, meas


def _save(meas: list[str]) -> str:
    """A `.save` of the vectors the measurements read, and no others (ngspice keeps every
    node's otherwise: 3 % of a run's time, a third of its memory)."""
    vectors = sorted(set(re.findall(r"\b[vi]\([^()]+\)", "\n".join(meas))))
    return ".save " + " ".join(vectors)


class Unsettled(RuntimeError):
    """An output that did not cross or settle inside its window."""


def _read(copies: list[Copy], found: dict, v: float, where: str) -> list[dict]:
    results = []
    for k, c in enumerate(copies):
        res = {}
        for n, (label, pin, begin, after, out, *_) in enumerate(c.marks):
            tag = f"k{k}m{n}"
            missing = [key for key in ("o0", "oe", "i50", "i20", "i80", "o50", "o20", "o80") if f"{tag}{key}" not in found]
            if missing:
                before = found.get(f"{tag}o0")
                raise Unsettled(f"{where}: copy {k} {label}: {pin} or {out} did not cross "
                                f"({', '.join(missing)} not found; {out} at "
                                f"{'?' if before is None else f'{before:.3f}'} V before the edge)")
            before, settled = found[f"{tag}o0"], found[f"{tag}oe"]
            edge = "rise" if before < v / 2 else "fall"
            if abs(settled - (v if edge == "rise" else 0.0)) > 0.02 * v:
                raise Unsettled(f"{where}: copy {k} {label}: {out} at {settled:.3f} V "
                                f"when the next event begins (window too short)")
            res[label] = {"edge": edge, "delay": found[f"{tag}o50"] - found[f"{tag}i50"],
                          "transition": abs(found[f"{tag}o80"] - found[f"{tag}o20"]),
                          "slew": abs(found[f"{tag}i80"] - found[f"{tag}i20"])}
        results.append(res)
    return results


def transient(cell: str, copies: list[Copy], corner: sim.Corner, bias: sim.Bias, run_dir: Path,
              name: str, step: float = STEP) -> list[dict]:
    """All copies in one transient with a fixed step. For each copy, {label: {'edge': the
    output's edge ('rise'/'fall'), 'delay': input 50 % to output 50 % (s), 'transition':
    the output's 20-80 % (s), 'slew': the input's 20-80 % (s)}}. An output that has not
    settled (within 2 % of its rail) before the copy's next event is an error.

    The run first stops where every copy's last window of `last_window` ends; an output
    that has not crossed or settled by then runs the deck again to the full windows (as
    `<name>_full`). At a fixed step the points up to the earlier stop are the same, and so
    is every measurement but the settled level."""
    try:
        return _transient(cell, copies, corner, bias, run_dir, name, step, trim=True)
    except Unsettled:
        return _transient(cell, copies, corner, bias, run_dir, f"{name}_full", step, trim=False)


def _transient(cell: str, copies: list[Copy], corner: sim.Corner, bias: sim.Bias, run_dir: Path,
               name: str, step: float, trim: bool) -> list[dict]:
    lines, stop, meas = _deck(cell, copies, corner, bias, name, trim)
    lines += [_save(meas), ".option klu", f".tran {step * 1e12:g}p {stop * 1e9:.6f}n"]
    lines += [f".{m}" for m in meas] + [".end"]
    deck = "\n".join(lines) + "\n"
    # trimmed, a crossing that has not come yet is for _read to find (and the full run)
    optional = tuple(m.split()[2] for m in meas) if trim else ()
    found = _memo_run(lambda: sim.run(deck, run_dir, name, optional), deck, run_dir, name)
    return _read(copies, found, corner.vdd, f"{run_dir / name}.sp")


# --- a real driver: a chain of inverters whose last stage's load is tuned ----------------------

DRIVEN_LEAD = 0.15e-9  # the chain's first stages, before its last stage's edge
# secant steps on the load of the last stage, a fixed count: on omw_inv_1 and omw_aoi21_1
# (tt and ss) the slew came within 0.01 % of its target after the third
DRIVEN_ITERATIONS = bounds.DRIVEN_SECANT_STEPS
DRIVEN_TOL = 0.005  # the pin's slew must come within this of the target
# the last tuning transient is the measured one where every slew came this close (the third
# came within 0.08 % in every deck of test_driven on lib/)
DRIVEN_CLOSE = DRIVEN_TOL / 5


def chain_stages(drive: int) -> tuple[int, int, int]:
    """The drives of a chain of three inverters (odd: its input moves against the pin)
    whose last is omw_inv_<drive>, tapered by two per stage as a driver is built (at tt
    omw_inv_2, 4, 8 make 20 ps at a pin; at ss they do not, nor do three omw_inv_8: 26 ps)."""
    return (max(1, drive // 4), max(1, drive // 2), drive)


DRIVES = (1, 2, 4, 8)


def driven_transient(cell: str, copies: list[Copy], targets: list[tuple[str, int, float, float, float]],
                     corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str,
                     step: float = STEP) -> tuple[list[dict], list[tuple[float, float]]]:
    """Copies whose measured pin is driven by a chain of inverters (Copy.driven). targets,
    per copy: (pin, its edge to tune: 1 rising / 0 falling, the slew it must have, a first
    guess of the last stage's extra load, F, the slew's slope against that load, s/F, from
    the driver's table). In one ngspice run: DRIVEN_ITERATIONS transients, each followed by
    a secant step per copy on that load (the first a step along the slope: a proportional
    one left the 20 ps slews, where the chain's own edge is most of the slew, 10 % off after
    the second transient), towards the pin's 20-80 % slew of the copy's first edge in that
    direction; then the measured transient. The last tuning transient runs as long as the
    measured one: where every copy's slew came within DRIVEN_CLOSE of its target there (or
    its chain is at its fastest, no extra load and still slower), it is the measured one.
    Returns the measurements (as `transient`) and, per copy, (the extra load, F; the
    pin's slew reached, s); a slew off its target by more than DRIVEN_TOL is the caller's
    to judge. Windows as `transient`'s: the last edge's the shorter, and the deck runs
    again (`<name>_full`) to the full ones where an output has not settled by then."""
    try:
        return _driven_transient(cell, copies, targets, corner, bias, run_dir, name, step, trim=True)
    except Unsettled:
        return _driven_transient(cell, copies, targets, corner, bias, run_dir, f"{name}_full", step,
                                 trim=False)


def _driven_transient(cell: str, copies: list[Copy], targets: list[tuple[str, int, float, float, float]],
                      corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str, step: float,
                      trim: bool) -> tuple[list[dict], list[tuple[float, float]]]:
    lines, stop, meas = _deck(cell, copies, corner, bias, name, trim)
    v = corner.vdd
    ctl = [".option klu", ".control"]
    saved = sorted({f"v({p}_{k})" for k, c in enumerate(copies) for _, p, *_ in c.marks}
                   | {f"v({m[4]}_{k})" for k, c in enumerate(copies) for m in c.marks})
    tune = []
    for k, (pin, level, target, guess, slope) in enumerate(targets):
        begin = next(m[2] for m in copies[k].marks if m[1] == pin and m[5] == level)
        way = "rise" if level else "fall"
        ctl += [f"let c{k} = {guess:.6g}", f"let cp{k} = 0", f"let sp{k} = 0", f"let sn{k} = 0",
                f"let cn{k} = 0"]
        tune.append((k, pin, begin, way, target, slope))
    last = DRIVEN_ITERATIONS - 1
    ctl += [f"save {' '.join(saved)}", "let it = 0", "let tuned = 0", f"while it < {DRIVEN_ITERATIONS}"]
    for k, pin, begin, way, target, _ in tune:
        ctl.append(f"  alter Cx{k}_{pin} = c{k}")
    # the tuning transients end once every tuned edge has ended; the last runs as long as
    # the measured one (and is the measured one where the slews came close)
    tuned_end = min(stop, max(begin + CHAIN_RAMP / 0.6 + DRIVEN_LEAD + 4.5 * target + 0.1e-9
                              for _, _, begin, _, target, _ in tune))
    ctl += [f"  if it < {last}"]
    ctl += ["    " + x for x in sim.control_tran(f"{step * 1e12:g}p", f"{tuned_end * 1e9:.6f}n")]
    ctl += ["  else"]
    ctl += ["    " + x for x in sim.control_tran(f"{step * 1e12:g}p", f"{stop * 1e9:.6f}n")]
    ctl += ["  end", "  let close = 1"]
    for k, pin, begin, way, target, slope in tune:
        node, td = f"v({pin}_{k})", f"td={begin * 1e9:.6f}n"
        ctl += [f"  meas tran a{k} when {node}={0.2 * v:.6g} {td} {way}=1",
                f"  meas tran b{k} when {node}={0.8 * v:.6g} {td} {way}=1",
                f"  let sn{k} = abs(b{k} - a{k})",
                f"  let ok{k} = 0",
                f"  if abs(sn{k} - {target:.6g}) < {DRIVEN_CLOSE * target:.6g}",
                f"    let ok{k} = 1",
                "  end",
                f"  if c{k} = 0",
                f"    if sn{k} > {target:.6g}",
                f"      let ok{k} = 1",
                "    end",
                "  end",
                f"  if ok{k} = 0",
                "    let close = 0",
                "  end",
                "  if it = 0",
                f"    let cn{k} = c{k} + ({target:.6g} - sn{k}) / {slope:.6g}",
                "  else",
                f"    let cn{k} = c{k}",
                f"    if abs(sn{k} - sp{k}) > 1e-16",
                f"      let cn{k} = c{k} + ({target:.6g} - sn{k}) * (c{k} - cp{k}) / (sn{k} - sp{k})",
                "    end",
                "  end",
                f"  if cn{k} < 0",
                f"    let cn{k} = 0",
                "  end"]
    ctl += [f"  if it = {last}", "    let tuned = close", "  end", "  if tuned = 0"]
    for k, pin, begin, way, target, _ in tune:
        ctl += [f"    let cp{k} = c{k}", f"    let sp{k} = sn{k}", f"    let c{k} = cn{k}"]
    ctl += ["    destroy all", "  end", "  let it = it + 1", "end", "if tuned = 0"]
    for k, pin, begin, way, target, _ in tune:
        ctl += [f"  alter Cx{k}_{pin} = c{k}"]
    ctl += ["  " + x for x in sim.control_tran(f"{step * 1e12:g}p", f"{stop * 1e9:.6f}n")]
    ctl += ["end"]
    for k, pin, begin, way, target, _ in tune:
        ctl += [f'echo "cx{k} = $&c{k}"']
    ctl += meas + ["quit", ".endc", ".end"]
    deck = "\n".join(lines + ctl) + "\n"
    found = _memo_run(lambda: sim.run(deck, run_dir, name), deck, run_dir, name)
    results = _read(copies, found, v, f"{run_dir / name}.sp")
    tuned = []
    for k, (pin, level, target, *_) in enumerate(targets):
        label = next(m[0] for m in copies[k].marks if m[1] == pin and m[5] == level)
        tuned.append((found[f"cx{k}"], results[k][label]["slew"]))
    return results, tuned


SETTLE_BASE = 0.2e-9


def settle_window(delay: float, transition: float) -> float:
    """How long after an input edge's 50 % point its output is given to settle: from the
    expected delay and transition (the Liberty's, only to size the window; an output that has not
    settled at its end is an error, not a measurement)."""
    return SETTLE_BASE + 1.5 * delay + 4.0 * transition


TAIL_BASE = 20e-12
TAIL_SHARE = 0.8


def last_window(settle: float) -> float:
    """The window after a copy's last edge (nothing follows it): TAIL_BASE and TAIL_SHARE of
    `settle` without its SETTLE_BASE (1.2 delays and 3.2 transitions), and past the input's
    80 % (20 %) point. `transient` runs the deck again to the full windows where an output
    has not crossed or settled by then."""
    return TAIL_BASE + TAIL_SHARE * max(0.0, settle - SETTLE_BASE)


# --- combinational arcs -----------------------------------------------------------------------

def arc_runs(cell: str, cases: list[tuple[str, str, dict, float, float]], corner: sim.Corner,
             bias: sim.Bias, run_dir: Path, name: str, expect: list[tuple[float, float]] | None = None,
             step: float = STEP) -> list[dict]:
    """cases: (input, output, levels of the other inputs, input slew 20-80 % s, load F);
    expect: the expected (delay, transition) of each case (to size its window). For each
    case, per input edge ('rise' first, then 'fall'): (output edge, delay 50 %-50 %, output
    transition 20-80 %), in seconds. One transient for all cases."""
    shape = driver_shape(corner, bias)
    copies = []
    for k, (pin, out, side, slew, load) in enumerate(cases):
        delay, trans = expect[k] if expect else (1e-9, 1e-9)
        for level in (1, 0):
            c = _from_rest(Copy(corner.vdd, shape), pin, level, {p: lv for p, lv in side.items()})
            c.loads[out] = load
            c.edge(pin, level, slew, settle_window(delay, trans), out, "rise" if level else "fall")
            copies.append(c)
    found = transient(cell, copies, corner, bias, run_dir, name, step)
    return [{e: (r[e]["edge"], r[e]["delay"], r[e]["transition"]) for r in found[2 * k:2 * k + 2] for e in r}
            for k in range(len(cases))]


def _from_rest(c: Copy, pin: str, level: int, side: dict) -> Copy:
    """A copy whose measured edge (pin to `level`) starts from the operating point: a node
    between series devices that floats before the edge (a NOR's PMOS stack) stands where
    its leakage leaves it after a long wait, not where the previous edge left it (at 0.3 ns
    after an edge omw_nor2_1's rising delay came out 1.5 % short)."""
    c.hold(pin, 1 - level)
    for p, lv in side.items():
        c.dc[p] = lv * c.v
    return c


# --- every arc into an output, sequential ones included ---------------------------------------

@dataclass(frozen=True)
class Arc:
    """One arc of a cell as the bench drives it: the related pin, the output, the side state
    (combinational) or the kind of sequence, and the Liberty timing group it belongs to."""
    pin: str
    out: str
    kind: str  # 'comb', 'ff_clock', 'ff_clear', 'latch_data', 'latch_enable', 'sense'
    side: tuple = ()  # combinational: ((pin, level), ...)
    timing_type: str = "combinational"


def arc_copies(arc: Arc, cell_kind: dict, slew: float, load: float, corner: sim.Corner,
               settle: float, sense_spec: dict | None = None,
               drive: int | None = None) -> list[tuple[Copy, list[str]]]:
    """The copies that drive `arc` at this slew and load, each with its measured labels
    ('rise'/'fall' for the input edge; an edge arc's labels name the output edge it makes).
    With `drive`, the arc's pin is driven by a chain of omw_inv_<drive> (driven_transient)."""
    v = corner.vdd
    shape = cell_kind["shape"]

    def copy(levels: dict) -> Copy:
        c = Copy(v, shape)
        if drive is not None:
            c.driven[arc.pin] = drive
            c.driven_slew = slew
        for p, level in levels.items():
            c.hold(p, level)
        c.loads[arc.out] = load
        return c

    k = cell_kind
    if arc.kind == "comb":
        # each input edge from the operating point (see _from_rest)
        out = []
        for level in (1, 0):
            c = _from_rest(copy({}), arc.pin, level, dict(arc.side))
            c.edge(arc.pin, level, slew, settle, arc.out, "rise" if level else "fall")
            out.append((c, ["rise" if level else "fall"]))
        return out
    if arc.kind == "ff_clock":
        # from reset (Q = 0): D = 1, clock rises (Q rises); D = 0, clock falls (a set-up
        # edge), rises (Q falls)
        clk, d, clr = k["clock"], k["data"], k["clear"]
        c = copy({clk: 0, d: 0, clr: k["clear_level"]})
        c.quick(clr, 1 - k["clear_level"])
        c.quick(d, 1)
        c.t += SETUP_GAP
        c.edge(clk, 1, slew, settle, arc.out, "rise")
        c.quick(d, 0)
        c.quick(clk, 0)
        c.t += SETUP_GAP
        c.edge(clk, 1, slew, settle, arc.out, "fall")
        return [(c, ["rise", "fall"])]
    if arc.kind == "ff_clear":
        # Q = 1 written by a clock edge; then the clock at each level (a side state of the
        # clear: with the clock high the slave's loop is open), and the clear asserts (Q
        # falls). Labels: fall/<clock>=<level>. (The data's level moved the clear's delay by
        # at most 0.2 %, at max_capacitance in all four files; the clock's by 0.7 %, and its
        # transition at small loads by 5 %.)
        clk, d, clr = k["clock"], k["data"], k["clear"]
        out = []
        for clk_level in (1, 0):
            c = copy({clk: 0, d: 0, clr: k["clear_level"]})
            c.quick(clr, 1 - k["clear_level"])
            c.quick(d, 1)
            c.t += SETUP_GAP
            c.quick(clk, 1)
            c.t += settle
            c.quick(clk, clk_level)
            c.t += SETUP_GAP
            label = f"fall/{clk}={clk_level}"
            c.edge(clr, k["clear_level"], slew, settle, arc.out, label)
            out.append((c, [label]))
        return out
    if arc.kind == "latch_data":
        # transparent; each data edge from the operating point
        en, d = k["enable"], k["data"]
        out = []
        for level in (1, 0):
            c = copy({en: 1, d: 1 - level})
            c.edge(d, level, slew, settle, arc.out, "rise" if level else "fall")
            out.append((c, ["rise" if level else "fall"]))
        return out
    if arc.kind == "latch_enable":
        # transparent on the old value, closed, data changed, then the enable opens
        en, d = k["enable"], k["data"]
        c = copy({en: 1, d: 0})
        c.t += 0.3e-9
        c.quick(en, 0)
        c.quick(d, 1)
        c.edge(en, 1, slew, settle, arc.out, "rise")
        c.quick(en, 0)
        c.quick(d, 0)
        c.edge(en, 1, slew, settle, arc.out, "fall")
        return [(c, ["rise", "fall"])]
    if arc.kind == "sense":
        # the stated difference, both signs: the clock's rise makes the losing output fall,
        # its fall precharges it (rise); `out` loses when its sign is the one given
        spec, comp = sense_spec, k["comparator"]
        dv = spec["min_input_difference_mv"] * 1e-3
        cm = spec["input_common_mode_v"]
        # Q = (INP > INN): Q falls when INP < INN; QN falls when INP > INN
        sign = -1 if arc.out == comp["output"] else 1
        c = copy({comp["clock"]: 0})
        c.dc[comp["plus"]] = cm + sign * dv / 2
        c.dc[comp["minus"]] = cm - sign * dv / 2
        c.currents[comp["bias"]] = spec["ibias_ua"] * 1e-6
        c.t += 0.3e-9
        c.edge(comp["clock"], 1, slew, max(settle, SENSE_HIGH), arc.out, "fall")
        c.edge(comp["clock"], 0, slew, settle, arc.out, "rise")
        return [(c, ["fall", "rise"])]
    raise ValueError(arc.kind)


def arc_sweep(cell: str, arcs: list[Arc], cell_kind: dict, points: list[tuple[float, float, float]],
              corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str, step: float = STEP,
              sense_spec: dict | None = None) -> dict:
    """Every arc at every (slew, load, settle) point, one transient. Returns
    {(arc, slew, load): {label: measured dict}} (see `transient`); for an edge arc the
    label is the output edge it makes, for the others the input edge."""
    kind = dict(cell_kind, shape=driver_shape(corner, bias))
    copies, keys = [], []
    for arc in arcs:
        for slew, load, settle in points:
            for c, labels in arc_copies(arc, kind, slew, load, corner, settle, sense_spec):
                copies.append(c)
                keys.append((arc, slew, load))
    found = transient(cell, copies, corner, bias, run_dir, name, step)
    out: dict = {}
    for key, res in zip(keys, found):
        out.setdefault(key, {}).update(res)
    return out


def driven_copies(arc: Arc, cell_kind: dict, slew: float, load: float, corner: sim.Corner,
                  settle: float, drive: int, sense_spec: dict | None = None) -> list[tuple[Copy, int]]:
    """The copies of `arc` with its pin driven by a chain, one per direction of the pin's
    measured edges (each chain's load is tuned for one direction): (copy, the pin's level
    after its measured edges)."""
    if arc.kind in ("comb", "latch_data"):
        # the measured edge first: the pin starts at the other level
        out = []
        for level in (1, 0):
            c = Copy(corner.vdd, cell_kind["shape"])
            c.driven[arc.pin] = drive
            c.driven_slew = slew
            c.hold(arc.pin, 1 - level)
            if arc.kind == "comb":
                for p, lv in arc.side:
                    c.dc[p] = lv * corner.vdd
            else:
                c.hold(cell_kind["enable"], 1)
            c.loads[arc.out] = load
            c.edge(arc.pin, level, slew, settle, arc.out, "rise" if level else "fall")
            out.append((c, level))
        return out

    def build():
        return [c for c, _ in arc_copies(arc, cell_kind, slew, load, corner, settle, sense_spec, drive)]

    out = []
    for n, c in enumerate(build()):
        for level in sorted({m[5] for m in c.marks if m[1] == arc.pin}):
            d = build()[n]
            d.marks = [m for m in d.marks if m[1] == arc.pin and m[5] == level]
            # the copy ends with its last measured edge's window
            d.t = d.marks[-1][3]
            d.waves = {p: [pt for pt in w if pt[0] <= d.t] for p, w in d.waves.items()}
            out.append((d, level))
    return out


# --- pin capacitance --------------------------------------------------------------------------

def _ramp(t50: float, slew: float, a: float, b: float) -> list[str]:
    """A linear edge from a to b through its 50 % point at t50; 20-80 % in `slew`."""
    half = slew / 0.6 / 2
    return [f"{(t50 - half) * 1e9:.6f}n {a:.4f}", f"{(t50 + half) * 1e9:.6f}n {b:.4f}"]


def cap_runs(cell: str, inputs: list[str], kind: dict, corner: sim.Corner, bias: sim.Bias,
             run_dir: Path, name: str) -> list[dict]:
    """Every input's edge from every state of the other inputs and the stored value: one
    copy each. kind: {'clock', 'data', 'clear', 'clear_level', 'output'} of a flip-flop,
    {'enable', 'data', 'output'} of a latch, {'last': pins set last} otherwise. The stored
    value is written first (a cleared flip-flop clocked with D at the value since the start;
    a transparent latch closed on it), then the other inputs move to their levels, clock or
    enable first, and the stored value is read off the output just before the edge; a cell that stores
    nothing starts settled at its levels (its clock, if any, rising last). Returns dicts of pin,
    edge ('rise'/'fall'), levels, written (the value written or None), stored (the output's
    level or None) and capacitance (F).
    The edges are linear ramps: a charge does not depend on the edge's shape."""
    path = netlist(cell)
    ports = _ports(path, cell)
    v = corner.vdd
    lines = [f"* {name}", f".include {path}"] + sim.header(corner, bias)
    meas, cases = [], []
    stored_values = (0, 1) if ("clock" in kind or "enable" in kind) else (None,)
    for pin in inputs:
        for start in (0, 1):
            others = [p for p in inputs if p != pin]
            for code in range(2 ** len(others)):
                levels = {p: (code >> n) & 1 for n, p in enumerate(others)} | {pin: start}
                for value in stored_values:
                    cases.append((pin, "fall" if start else "rise", levels, value,
                                  _preamble(inputs, kind, levels, value, v)))
    # where no input moves before the edge, the edge comes early (the operating point is the
    # state it would settle to)
    moved = any(len(w) > 1 for *_, waves in cases for w in waves.values())
    edge = T_EDGE if moved else T_EDGE_AT_REST
    for k, (pin, _, _, value, waves) in enumerate(cases):
        for p in inputs:
            wave = waves[p]
            if p == pin:
                last = float(wave[-1].split()[1])
                wave = wave + _ramp(edge, CAP_SLEW, last, v - last)
            lines.append(f"V{k}_{p} {p}_{k} 0 PWL({' '.join(wave)})")
        lines.append(_instance(k, ports, cell))
        if value is not None:
            meas.append(f".meas tran q{k} find v({kind['output']}_{k}) at={(edge - 0.3e-9) * 1e9:g}n")
        meas.append(f".meas tran c{k} integ i(V{k}_{pin}) from={(edge - CAP_BEFORE) * 1e9:g}n "
                    f"to={(edge + CAP_AFTER) * 1e9:g}n")
    lines += [_save(meas), ".option klu", *cap_tran(edge + CAP_AFTER + 20e-12)] + meas + [".end"]
    deck = "\n".join(lines) + "\n"
    found = _memo_run(lambda: sim.run(deck, run_dir, name), deck, run_dir, name)
    return [{"pin": pin, "edge": edge, "levels": levels, "written": value,
             "stored": (int(found[f"q{k}"] > v / 2) if value is not None else None), "cap": abs(found[f"c{k}"]) / v}
            for k, (pin, edge, levels, value, _) in enumerate(cases)]


# The pin capacitance decks: a charge, integrated, with ngspice's truncation-error control on
# the charges (its default floor, chgtol = 1e-14 C, lets it pass over nodes of a few fF), at
# most CAP_TMAX a step. Against 1 ps, the flip-flop's 48 cases (tt, zero bias): within 0.09 %
# for 0.95 of the CPU of 10 ps fixed steps, which were within 0.15 % (chgtol 1e-17: 0.06 %, as
# costly; 3e-17: 0.26 %; 25 ps fixed steps: 1.5 %; the edge through a B source, without
# breakpoints: 1.9 % at 10 ps).
CAP_TMAX = 40e-12
CAP_CHGTOL = 2e-17


def cap_tran(stop: float) -> list[str]:
    """The .tran (and its option) of a pin capacitance deck that stops at `stop` s."""
    if FIXED_STEP is not None:
        return [f".tran {FIXED_STEP * 1e12:g}p {stop * 1e9:.6f}n"]
    return [f".option chgtol={CAP_CHGTOL:g}", f".tran 10p {stop * 1e9:.6f}n 0 {CAP_TMAX * 1e12:g}p"]


def _preamble(inputs: list[str], kind: dict, levels: dict, value: int | None, v: float) -> dict[str, list[str]]:
    """PWL points of each input up to its level before the measured edge: the stored value
    written first (on the data input from the start), then the inputs in turn (clock or
    enable first, pins in `last` last)."""
    now = {p: 0 for p in inputs}
    waves = {p: ["0 0"] for p in inputs}
    t = CAP_START

    def move(p, level):
        nonlocal t
        if now[p] != level:
            waves[p] += _ramp(t, 20e-12, now[p] * v, level * v)
            now[p] = level
        t += 0.3e-9

    if "clock" in kind or "enable" in kind:
        # the data input holds the value from the start: settled, far beyond the setup (at
        # ss, moved 0.3 ns before the clock edge, a 1 was not written)
        now[kind["data"]], waves[kind["data"]] = value, [f"0 {value * v:g}"]
    if "clock" in kind:
        clear, active = kind["clear"], kind["clear_level"]
        now[clear] = active
        waves[clear] = [f"0 {active * v:g}"]
        move(clear, 1 - active)
        move(kind["clock"], 1)
        move(kind["clock"], 0)
        order = [kind["clock"], kind["data"], clear]
    elif "enable" in kind:
        now[kind["enable"]] = 1
        waves[kind["enable"]] = [f"0 {v:g}"]
        move(kind["enable"], 0)
        order = [kind["enable"], kind["data"]]
    else:
        # nothing stored: the inputs start at their levels, settled; clocks move last
        for p in inputs:
            if p not in kind.get("last", ()):
                now[p], waves[p] = levels[p], [f"0 {levels[p] * v:g}"]
        order = list(kind.get("last", ()))
    for p in order + [p for p in inputs if p not in order]:
        move(p, levels[p])
    if t > T_EDGE - 0.5e-9:
        raise ValueError(f"the preamble ({t * 1e9:g} ns) runs into the measured edge")
    return waves
