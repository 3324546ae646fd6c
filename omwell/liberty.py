"""Characterization from extracted netlists and the Liberty writer.

Every ngspice run is a batch: all table points of an arc in one run (`alterparam`, `reset`,
`tran` in a `.control` loop), every pin capacitance of a cell in one run, every leakage state
of a combinational cell in one run, and each constraint found by bisection inside one run
(the bisection is ngspice control code). The runs of all cells, corners and biases are one
pool of `jobs` workers, longest first.

- Combinational arcs (input -> output) in every side state that sensitizes them (from the
  function: omwell/function.py, which also gives the timing sense), clock (enable) -> Q of
  the flip-flop (latch), the latch's D -> Q while transparent and the flip-flop's RESET_B ->
  Q (clear): cell_rise/cell_fall and rise/fall transition over 5 input slews x 5 output
  loads. The default table is the worst state at every point; states that differ by more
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
import itertools
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import build, extract, report, sim, verilog
from .function import arcs, condition

ROOT = build.ROOT
RUNS = ROOT / "build" / "char"
SLEWS = (0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.4e-9)  # input transition, 20-80 %
LOADS = (1e-15, 2e-15, 4e-15, 8e-15, 16e-15)  # output load for a drive-1 cell; times the drive
CSLEWS = (0.02e-9, 0.1e-9, 0.4e-9)  # constraint tables: clock (related) x data (constrained)
CLOAD = 4e-15  # load on Q for the constraints and pulse widths, times the drive
PULSE_SLEW = 0.05e-9  # edges of the minimum-pulse-width tests
PUSH_OUT = 1.1  # a constraint fails once Q crosses later than 110 % of its delay
STEPS = 9  # bisection steps: about 2 ps
TSTEP = "10p"  # transient step: ngspice's largest step is min(TSTEP, stop/50)
# The table sweeps' step: ngspice's truncation error control does not act on these cells
# (its charge tolerance, 1e-14 C, is above a few-fF node's charge), so the step is the
# largest step. 10 ps made a 10 ps edge's transition 17 % long (omw_inv_1 at tt, 20 ps,
# 1 fF: 12.1 ps against 10.4 ps with 0.5 ps); 5 ps gives 10.9 ps there and is within
# 0.5 % from the middle of the tables on, at twice the run time. Letting the step follow
# the edges (a smaller chgtol) was within 1 % everywhere, but its steps follow the
# netlist's element order, which klayout-pex does not repeat from run to run: the tables
# moved in the fifth digit between clean clones. A fixed step repeats.
SWEEP_TSTEP = "5p"
PROBE_TSTEP = "20p"  # bisection runs: the checks read levels, not slopes (same results as 5p)


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def _ns(t: float) -> str:
    return f"{t * 1e9:.6g}n"


def _pwl(pin: str, level: float, edges: list[tuple[str, float, str]]) -> str:
    """A PWL source from its first level and edges (50 % time, new level, 20-80 % slew);
    times and slews may be parameter expressions."""
    points = [f"0 {level:g}"]
    for t50, new, slew in edges:
        points += [f"'{t50}-{slew}/1.2' {level:g}", f"'{t50}+{slew}/1.2' {new:g}"]
        level = new
    return f"V{pin} {pin} 0 PWL({' '.join(points)})"


def _head(netlist: Path, cell: str, corner: sim.Corner, bias: sim.Bias, name: str) -> list[str]:
    return [f"* {name}", f".include {netlist}"] + sim.header(corner, bias) + [".option klu"]


def _energy_meas(a: float, b: float) -> list[str]:
    return [f"integ i(V{s}) from={_ns(a)} to={_ns(b)}" for s in ("vdd", "vnw", "vpw")]


def _energy(q: list[float], corner: sim.Corner, bias: sim.Bias, load: float, rises: bool) -> float:
    """Internal energy (J) of one transition from the charges of VDD, VNW and VPW."""
    drawn = -(q[0] * corner.vdd + q[1] * bias.vnw(corner) + q[2] * bias.vpw(corner))
    return drawn - (load * corner.vdd * corner.vdd if rises else 0.0)


def _sweep(netlist: Path, cell: str, out: str, stimulus: list[str], meas: list[str],
           corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str,
           slews, loads, stop: float) -> list[list[float]]:
    """All slew x load points of one arc in one ngspice run: the measures per point."""
    ports = sim.subckt_ports(netlist, cell)
    lines = _head(netlist, cell, corner, bias, name)
    lines += [".param tslew=100p cload=4f"] + stimulus
    lines += [f"Xdut {' '.join(ports)} {cell}", f"Cload {out} 0 'cload'", ".control",
              f"foreach s {' '.join(f'{x * 1e12:g}p' for x in slews)}",
              f"  foreach c {' '.join(f'{x * 1e15:g}f' for x in loads)}",
              "    alterparam tslew=$s", "    alterparam cload=$c", "    reset",
              f"    tran {SWEEP_TSTEP} {_ns(stop)}"]
    lines += [f"    meas tran m{k} {m}" for k, m in enumerate(meas)]
    lines += ['    echo "POINT ' + " ".join(f"$&m{k}" for k in range(len(meas))) + '"',
              "    destroy all", "  end", "end", ".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    points = []
    for line in stdout.splitlines():
        if line.startswith("POINT"):
            try:
                points.append([float(x) for x in line.split()[1:]])
            except ValueError:
                break
    if len(points) != len(slews) * len(loads) or any(len(p) != len(meas) for p in points):
        raise RuntimeError(f"{name}: not every table point was measured; see {run_dir / name}.log")
    return points


def _grid(points, k, n_slews, n_loads, f=lambda x: x):
    return [[f(points[i * n_loads + j], k) for j in range(n_loads)] for i in range(n_slews)]


def _edge_meas(trig: str, trig_edge: str, n_trig: int, out: str, out_edge: str, v: float) -> list[str]:
    h, lo, hi = v / 2, 0.2 * v, 0.8 * v
    a, b = (lo, hi) if out_edge == "rise" else (hi, lo)
    return [f"trig v({trig}) val={h:g} {trig_edge}={n_trig} targ v({out}) val={h:g} {out_edge}=1",
            f"trig v({out}) val={a:g} {out_edge}=1 targ v({out}) val={b:g} {out_edge}=1"]


def _two_edge_tables(netlist, cell, out, stimulus, meas, windows, first, corner, bias, run_dir,
                     name, slews, loads, stop) -> dict:
    """Tables of an arc whose output makes its `first` transition, then the other one:
    meas holds (delay, transition) of each, windows the time spans of their energy."""
    meas = meas + _energy_meas(*windows[0]) + _energy_meas(*windows[1])
    points = _sweep(netlist, cell, out, stimulus, meas, corner, bias, run_dir, name, slews, loads, stop)
    second = "fall" if first == "rise" else "rise"
    n, m = len(slews), len(loads)
    energy = lambda k, rises: [[_energy(points[i * m + j][k:k + 3], corner, bias, loads[j], rises)
                                for j in range(m)] for i in range(n)]
    plain = lambda k: _grid(points, k, n, m, lambda p, k: p[k])
    return {f"cell_{first}": plain(0), f"{first}_transition": plain(1),
            f"cell_{second}": plain(2), f"{second}_transition": plain(3),
            f"{first}_power": energy(4, first == "rise"), f"{second}_power": energy(7, second == "rise"),
            "loads": list(loads), "slews": list(slews)}


def arc_tables(netlist: Path, cell: str, pin: str, out: str, side: dict, sense: str,
               corner: sim.Corner, bias: sim.Bias, run_dir: Path, slews=SLEWS, loads=None) -> dict:
    """A combinational arc (or the latch's D -> Q with GATE high in `side`): the input
    rises (at 0.3 ns), then falls (at 3 ns)."""
    v = corner.vdd
    stimulus = [f"V{pin} {pin} 0 PWL(0 0 0.3n 0 '0.3n+tslew/0.6' {v} 3n {v} '3n+tslew/0.6' 0)"]
    stimulus += [f"V{p} {p} 0 {val * v}" for p, val in side.items()]
    out_r, out_f = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    meas = _edge_meas(pin, "rise", 1, out, out_r, v) + _edge_meas(pin, "fall", 1, out, out_f, v)
    loads = loads or [c * drive(cell) for c in LOADS]
    state = "".join(f"_{p}{val}" for p, val in sorted(side.items()))
    return _two_edge_tables(netlist, cell, out, stimulus, meas, ((0.25e-9, 2.95e-9), (2.95e-9, 5.5e-9)),
                            out_r, corner, bias, run_dir,
                            f"{cell}_{pin}_{out}{state}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}",
                            slews, loads, 5.5e-9)


def clock_tables(netlist: Path, cell: str, seq: dict, corner: sim.Corner, bias: sim.Bias,
                 run_dir: Path, slews=SLEWS, loads=None) -> dict:
    """Clock (or enable) -> Q: Q rises at the first rising edge (1 ns, D high), falls at the
    second (4 ns, D low). The flip-flop is reset first; the latch starts transparent with D
    low."""
    v = corner.vdd
    clk = seq.get("clock") or seq["enable"]
    d, q = seq["data"], seq["output"]
    ramp = "'{t}+tslew/0.6'"
    start = v if "enable" in seq else 0
    stimulus = [f"V{clk} {clk} 0 PWL(0 {start} 0.5n {start} "
                f"0.52n 0 1n 0 {ramp.format(t='1n')} {v} 2.5n {v} {ramp.format(t='2.5n')} 0 "
                f"4n 0 {ramp.format(t='4n')} {v})",
                f"V{d} {d} 0 PWL(0 0 0.7n 0 0.72n {v} 3n {v} 3.02n 0)"]
    if "reset_b" in seq:
        stimulus.append(f"V{seq['reset_b']} {seq['reset_b']} 0 PWL(0 0 0.4n 0 0.42n {v})")
    meas = _edge_meas(clk, "rise", 1, q, "rise", v) + _edge_meas(clk, "rise", 2, q, "fall", v)
    loads = loads or [c * drive(cell) for c in LOADS]
    return _two_edge_tables(netlist, cell, q, stimulus, meas, ((0.95e-9, 2.45e-9), (3.95e-9, 6.5e-9)),
                            "rise", corner, bias, run_dir,
                            f"{cell}_{clk}_{q}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}",
                            slews, loads, 6.5e-9)


def clear_tables(netlist: Path, cell: str, seq: dict, corner: sim.Corner, bias: sim.Bias,
                 run_dir: Path, slews=SLEWS, loads=None) -> dict:
    """RESET_B -> Q of the flip-flop: Q is clocked high (D high, CLK at 0.6 ns), then RESET_B
    falls at 2 ns: cell_fall, fall_transition and fall_power."""
    v = corner.vdd
    clk, d, q, r = seq["clock"], seq["data"], seq["output"], seq["reset_b"]
    stimulus = [_pwl(clk, 0, [("0.6n", v, "20p"), ("1.2n", 0, "20p")]), f"V{d} {d} 0 {v}",
                f"V{r} {r} 0 PWL(0 0 0.2n 0 0.22n {v} 2n {v} '2n+tslew/0.6' 0)"]
    loads = loads or [c * drive(cell) for c in LOADS]
    meas = _edge_meas(r, "fall", 1, q, "fall", v) + _energy_meas(1.95e-9, 4e-9)
    points = _sweep(netlist, cell, q, stimulus, meas, corner, bias, run_dir,
                    f"{cell}_{r}_{q}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}",
                    slews, loads, 4e-9)
    n, m = len(slews), len(loads)
    return {"cell_fall": _grid(points, 0, n, m, lambda p, k: p[k]),
            "fall_transition": _grid(points, 1, n, m, lambda p, k: p[k]),
            "fall_power": [[_energy(points[i * m + j][2:5], corner, bias, loads[j], False)
                            for j in range(m)] for i in range(n)],
            "loads": list(loads), "slews": list(slews)}


def comparator_tables(netlist: Path, cell: str, comp: dict, out: str, corner: sim.Corner,
                      bias: sim.Bias, run_dir: Path, slews=SLEWS, loads=None) -> tuple[dict, dict]:
    """The sense latch's clock arcs of one output, at its stated bias current and smallest
    input difference around its common mode, signed so that this output resolves low: CLK
    rises at 0.5 ns (the output falls: rising_edge) and falls at 4.5 ns (precharge, the
    output rises again: falling_edge). Returns the two arcs' tables."""
    v, spec = corner.vdd, comp["spec"]
    cm, dv = spec["input_common_mode_v"], spec["min_input_difference_mv"] * 1e-3
    low_wins = out == comp["output"]  # Q falls when INP < INN, QN when INP > INN
    plus, minus = (cm - dv / 2, cm + dv / 2) if low_wins else (cm + dv / 2, cm - dv / 2)
    clk = comp["clock"]
    ramp = "'{t}+tslew/0.6'"
    stimulus = [f"V{clk} {clk} 0 PWL(0 0 0.5n 0 {ramp.format(t='0.5n')} {v} 4.5n {v} {ramp.format(t='4.5n')} 0)",
                f"V{comp['plus']} {comp['plus']} 0 {plus:g}", f"V{comp['minus']} {comp['minus']} 0 {minus:g}",
                # the bias current comes from its own source, not from VDD
                f"I{comp['bias']} 0 {comp['bias']} {spec['ibias_ua']:g}u"]
    meas = _edge_meas(clk, "rise", 1, out, "fall", v) + _edge_meas(clk, "fall", 1, out, "rise", v)
    meas += _energy_meas(0.45e-9, 4.45e-9) + _energy_meas(4.45e-9, 7e-9)
    loads = loads or [c * drive(cell) for c in LOADS]
    points = _sweep(netlist, cell, out, stimulus, meas, corner, bias, run_dir,
                    f"{cell}_{clk}_{out}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}",
                    slews, loads, 7e-9)
    n, m = len(slews), len(loads)
    plain = lambda k: _grid(points, k, n, m, lambda p, k: p[k])
    energy = lambda k, rises: [[_energy(points[i * m + j][k:k + 3], corner, bias, loads[j], rises)
                                for j in range(m)] for i in range(n)]
    common = {"loads": list(loads), "slews": list(slews)}
    return ({"cell_fall": plain(0), "fall_transition": plain(1), "fall_power": energy(4, False), **common},
            {"cell_rise": plain(2), "rise_transition": plain(3), "rise_power": energy(7, True), **common})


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
                edges = [(_ns(t), lv * v, "20p") for t, q, lv in events if q == p]
                if p == pin:
                    edges.append((_ns(CAP_EDGE), (1 - levels[p]) * v, _ns(CAP_SLEW)))
                lines.append(_pwl(f"{p}_{k}", first[p] * v, edges))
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


@dataclass(frozen=True)
class Probe:
    """One bisection: sources with the parameters tt (the bisected time), cs and ds (clock
    and data slews). check 'rise'/'fall': Q must cross 50 % by event + PUSH_OUT x its
    delay (measured at tt = hi, the passing end) and end beyond 80 % / below 20 %; event =
    base + k x tt is what Q's delay counts from. check 'low'/'high': Q stays within 10 % of
    VDD of its level from `after` on. Passing lies at large tt."""
    sources: tuple[str, ...]
    check: str
    lo: float
    hi: float
    base: float = 2.4e-9
    k: float = 0.0
    after: float = 0.3e-9
    stop: float = 4e-9


def bisect(netlist: Path, cell: str, out: str, probe: Probe, points: list[tuple[float, float]],
           corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str) -> list[float]:
    """The smallest passing tt at each (clock slew, data slew) point: seconds."""
    v = corner.vdd
    h = v / 2
    ports = sim.subckt_ports(netlist, cell)
    lines = _head(netlist, cell, corner, bias, name)
    lines += [f".param tt={probe.hi:g} cs=100p ds=100p"] + list(probe.sources)
    lines += [f"Xdut {' '.join(ports)} {cell}", f"Cload {out} 0 {CLOAD * drive(cell):g}", ".control"]
    lines += [f"let {x} = 0" for x in ("lo", "hi", "mid", "dref", "tlim")]
    tran = f"tran {PROBE_TSTEP} {_ns(probe.stop)}"
    for cs, ds in points:
        lines += [f"alterparam cs={cs:g}", f"alterparam ds={ds:g}"]
        if probe.check in ("rise", "fall"):
            lines += [f"alterparam tt={probe.hi:g}", "reset", tran,
                      f"meas tran tq when v({out})={h:g} {probe.check}=1 td=1.3n",
                      f"let dref = tq - {probe.base + probe.k * probe.hi:g}", 'echo "REF $&dref"',
                      "destroy all"]
        lines += [f"let lo = {probe.lo:g}", f"let hi = {probe.hi:g}", f"repeat {STEPS}",
                  "  let mid = (lo + hi) / 2", "  alterparam tt=$&mid", "  reset", "  " + tran]
        if probe.check in ("rise", "fall"):
            lines += [f"  let tlim = {probe.base:g} + {probe.k:g} * mid + {PUSH_OUT} * dref",
                      f"  meas tran qa find v({out}) at=$&tlim",
                      f"  meas tran qe find v({out}) at={_ns(probe.stop - 20e-12)}"]
            cond = (f"(qa > {h:g}) & (qe > {0.8 * v:g})" if probe.check == "rise"
                    else f"(qa < {h:g}) & (qe < {0.2 * v:g})")
        else:
            lines.append(f"  meas tran qm {'max' if probe.check == 'low' else 'min'} v({out}) "
                         f"from={_ns(probe.after)} to={_ns(probe.stop)}")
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
    if len(found) != len(points) or (probe.check in ("rise", "fall") and len(refs) != len(points)):
        raise RuntimeError(f"{name}: not every point was measured; see {log}")
    step = (probe.hi - probe.lo) / 2 ** STEPS
    for t in found:
        if t >= probe.hi - step / 2 or t <= probe.lo + 1.5 * step:
            raise RuntimeError(f"{name}: {t:g} s is at the end of the range searched "
                               f"({probe.lo:g} .. {probe.hi:g}); see {log}")
    return found


def _constraint_points() -> list[tuple[float, float]]:
    return [(c, d) for c in CSLEWS for d in CSLEWS]


def flop_probes(seq: dict, v: float) -> dict[tuple[str, str, str], Probe]:
    """(constrained pin, timing type, rise/fall constraint) -> probe of the flip-flop, and
    (pin, 'min_pulse_width', high/low) -> probe. CLK rises at 2.4 ns for the test; before
    it, RESET_B is released at 0.2 ns, a first CLK edge at 0.6 ns stores D's first level and
    CLK falls again at 1.2 ns; Q's delay counts from 2.4 ns."""
    clk, d, r = seq["clock"], seq["data"], seq["reset_b"]
    fast = "20p"
    clk_test = _pwl(clk, 0, [("0.6n", v, fast), ("1.2n", 0, fast), ("2.4n", v, "cs")])
    release = _pwl(r, 0, [("0.2n", v, fast)])
    dd = lambda first, edges: _pwl(d, first, edges)
    su, ho = dict(lo=-0.3e-9, hi=0.9e-9), dict(lo=-0.8e-9, hi=0.4e-9)
    pw = dict(lo=0.09e-9, hi=0.85e-9)
    return {
        (d, "setup_rising", "rise"): (Probe((clk_test, release, dd(0, [("2.4n-tt", v, "ds")])), "rise", **su)),
        (d, "setup_rising", "fall"): (Probe((clk_test, release, dd(v, [("2.4n-tt", 0, "ds")])), "fall", **su)),
        (d, "hold_rising", "rise"): (Probe((clk_test, release, dd(v, [("0.9n", 0, fast), ("2.4n+tt", v, "ds")])),
                                           "fall", **ho)),
        (d, "hold_rising", "fall"): (Probe((clk_test, release, dd(0, [("0.9n", v, fast), ("2.4n+tt", 0, "ds")])),
                                           "rise", **ho)),
        (r, "recovery_rising", "rise"): (Probe((clk_test, f"V{d} {d} 0 {v:g}", _pwl(r, 0, [("2.4n-tt", v, "ds")])),
                                               "rise", **su)),
        (r, "removal_rising", "rise"): (Probe((clk_test, f"V{d} {d} 0 {v:g}", _pwl(r, 0, [("2.4n+tt", v, "ds")])),
                                              "low", **ho)),
        (clk, "min_pulse_width", "high"): (Probe((
            _pwl(clk, 0, [("0.6n", v, fast), ("1.2n", 0, fast), ("2.4n", v, "cs"), ("2.4n+tt", 0, "cs")]),
            release, dd(0, [("0.9n", v, fast)])), "rise", **pw)),
        (clk, "min_pulse_width", "low"): (Probe((
            _pwl(clk, 0, [("0.6n", v, fast), ("2.4n-tt", 0, "cs"), ("2.4n", v, "cs")]),
            release, dd(0, [("0.9n", v, fast)])), "rise", **pw)),
        (r, "min_pulse_width", "low"): (Probe((
            _pwl(clk, 0, [("0.6n", v, fast), ("1.2n", 0, fast)]),
            _pwl(r, 0, [("0.2n", v, fast), ("2.4n", 0, "cs"), ("2.4n+tt", v, "cs")]),
            f"V{d} {d} 0 {v:g}"), "fall", **pw)),
    }


def latch_probes(seq: dict, v: float) -> dict[tuple[str, str, str], Probe]:
    """The latch's: GATE falls at 2.4 ns (transparent before, D's first level on Q); setup
    counts Q's delay from D's edge (D -> Q push-out), hold watches Q stay put."""
    g, d = seq["enable"], seq["data"]
    fast = "20p"
    close = _pwl(g, v, [("2.4n", 0, "cs")])
    su, ho = dict(lo=-0.3e-9, hi=0.9e-9, k=-1.0), dict(lo=-0.8e-9, hi=0.4e-9)
    return {
        (d, "setup_falling", "rise"): (Probe((close, _pwl(d, 0, [("2.4n-tt", v, "ds")])), "rise", **su)),
        (d, "setup_falling", "fall"): (Probe((close, _pwl(d, v, [("2.4n-tt", 0, "ds")])), "fall", **su)),
        (d, "hold_falling", "rise"): (Probe((close, _pwl(d, 0, [("2.4n+tt", v, "ds")])), "low", **ho)),
        (d, "hold_falling", "fall"): (Probe((close, _pwl(d, v, [("2.4n+tt", 0, "ds")])), "high", **ho)),
        (g, "min_pulse_width", "high"): (Probe((
            _pwl(g, v, [("0.5n", 0, fast), ("2.4n", v, "cs"), ("2.4n+tt", 0, "cs")]),
            _pwl(d, 0, [("0.8n", v, fast)])), "rise", lo=0.09e-9, hi=0.85e-9)),
    }


def sequential_probes(seq: dict, v: float) -> dict:
    return flop_probes(seq, v) if seq["kind"] == "flipflop" else latch_probes(seq, v)


def _netlist_size(netlist: Path) -> int:
    return sum(1 for line in netlist.read_text().splitlines() if line[:1] in "RCXMrcxm")


def tasks(cell: str, netlist: Path, corner: sim.Corner, bias: sim.Bias) -> list[tuple[float, tuple, object]]:
    """The runs of one cell at one corner and bias: (estimated cost, key, call)."""
    spec = verilog.definition(ROOT / "cells" / cell)
    run = (RUNS / cell).resolve()
    sub = build.cdl.read(ROOT / "cells" / cell / f"{cell}.cdl")[cell]
    analog = {spec["comparator"]["bias"]} if "comparator" in spec else set()
    inputs = [p for p in sub.ports if sub.pin_dirs.get(p) == "input" and p not in analog]
    size = _netlist_size(netlist)
    table = len(SLEWS) * len(LOADS)
    key = (cell, corner.name, bias.name)
    out = []
    if inputs:
        copies = sum(len(cap_states(spec, inputs, p)) for p in inputs)
        out.append((size * copies * (CAP_EDGE + 1.5e-9) * 1e9, key + ("caps",),
                    lambda: pin_capacitances(netlist, cell, spec, inputs, corner, bias, run)))
    seq = spec.get("sequential")
    if seq:
        # states that fix what is stored: the flip-flop in reset, the latch transparent
        fixed = {seq["reset_b"]: 0} if "reset_b" in seq else {seq["enable"]: 1}
        free = [p for p in inputs if p not in fixed]
        states = [{**dict(zip(free, bits)), **fixed} for bits in itertools.product((0, 1), repeat=len(free))]
        out.append((size * 0.2 * len(states), key + ("leakages",), lambda states=states: {
            tuple(sorted(st.items())): w for st, w in zip(states, leakages(netlist, cell, states, corner, bias, run))}))
        clk = seq.get("clock") or seq["enable"]
        out.append((size * table * 6.5, key + ("arc", clk, seq["output"], "non_unate", "rising_edge", (), "non_unate"),
                    lambda: clock_tables(netlist, cell, seq, corner, bias, run)))
        if seq["kind"] == "latch":
            side = {seq["enable"]: 1}
            out.append((size * table * 5.5, key + ("arc", seq["data"], seq["output"], "positive_unate",
                                                   "combinational", tuple(side.items()), "positive_unate"),
                        lambda: arc_tables(netlist, cell, seq["data"], seq["output"], side, "positive_unate",
                                           corner, bias, run)))
        else:
            out.append((size * table * 4, key + ("arc", seq["reset_b"], seq["output"], "positive_unate", "clear", (),
                                                "positive_unate"),
                        lambda: clear_tables(netlist, cell, seq, corner, bias, run)))
        for (pin, kind, edge), probe in sequential_probes(seq, corner.vdd).items():
            points = [(PULSE_SLEW, PULSE_SLEW)] if kind == "min_pulse_width" else _constraint_points()
            name = f"{cell}_{pin}_{kind}_{edge}_{corner.name}_{bias.name}"
            out.append((size * len(points) * (STEPS + 1) * probe.stop * 1e9, key + ("probe", pin, kind, edge),
                        lambda probe=probe, points=points, name=name: bisect(
                            netlist, cell, seq["output"], probe, points, corner, bias, run, name)))
    elif "comparator" in spec:
        comp = {**spec["comparator"], "spec": spec["spec"]}
        # precharged (CLK low, its idle state), without bias current: every node is driven.
        # With CLK held high and no decision (equal inputs) dn/dp float and the second
        # stage may stand half-way: an operating point there is no leakage figure.
        data_pins = [p for p in inputs if p != comp["clock"]]
        states = [{**dict(zip(data_pins, bits)), comp["clock"]: 0}
                  for bits in itertools.product((0, 1), repeat=len(data_pins))]
        out.append((size * 0.2 * len(states), key + ("leakages",), lambda states=states: {
            tuple(sorted(st.items())): w for st, w in zip(states, leakages(netlist, cell, states, corner, bias, run))}))
        for o in (comp["output"], comp["output_b"]):
            out.append((size * table * 7, key + ("comparator", o), lambda o=o: comparator_tables(
                netlist, cell, comp, o, corner, bias, run)))
    elif "function" in spec:
        states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
        out.append((size * 0.2 * len(states), key + ("leakages",), lambda: {
            tuple(sorted(s.items())): w for s, w in zip(states, leakages(netlist, cell, states, corner, bias, run))}))
        for arc in arcs(spec):
            for state, sense in zip(arc.states, arc.senses):
                out.append((size * table * 5.5, key + ("arc", arc.pin, arc.out, arc.sense, "combinational",
                                                       state, sense),
                            lambda arc=arc, state=state, sense=sense: arc_tables(
                                netlist, cell, arc.pin, arc.out, dict(state), sense, corner, bias, run)))
    return out


def characterize_all(cells: list[str], jobs: int | None = None, log=print) -> dict:
    """{(cell, corner name, bias name): data} for every cell at every corner and bias; all
    runs in one pool of `jobs` workers, the costliest first."""
    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as pool:
        netlists = dict(zip(cells, pool.map(lambda c: extract.cached(c).resolve(), cells)))
    work = [t for c in cells for corner in sim.CORNERS for bias in sim.BIASES
            for t in tasks(c, netlists[c], corner, bias)]
    work.sort(key=lambda t: -t[0])
    start = time.time()

    def run(task):
        value = task[2]()
        log(f"  {time.time() - start:6.0f} s  {' '.join(str(k) for k in task[1])}")
        return task[1], value

    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as pool:
        done = list(pool.map(run, work))
    results: dict = {}
    for key, value in done:
        data = results.setdefault(key[:3], {"arcs": {}, "caps": {}, "leakage": {}, "constraints": {},
                                            "pulse": {}})
        part = key[3]
        if part == "caps":
            data["caps"].update(value)
        elif part in ("leakage", "leakages"):
            data["leakage"].update(value)
        elif part == "arc":
            # (pin, output, timing sense, timing type) -> [(side state, its sense, tables)]
            data["arcs"].setdefault(key[4:8], []).append((key[8], key[9], value))
        elif part == "comparator":
            clk = verilog.definition(ROOT / "cells" / key[0])["comparator"]["clock"]
            for kind, tables in (("rising_edge", value[0]), ("falling_edge", value[1])):
                data["arcs"][(clk, key[4], "non_unate", kind)] = [((), "non_unate", tables)]
        elif part == "probe":
            pin, kind, edge = key[4:]
            if kind == "min_pulse_width":
                data["pulse"][(pin, edge)] = value[0]
            else:
                data["constraints"].setdefault((pin, kind), {})[edge] = value
    for data in results.values():
        data["arcs"] = {k: sorted(v, key=lambda s: s[0]) for k, v in sorted(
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
# the points is off by up to 3 % (the spot checks), an ideal input ramp by 2 to 10 %.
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
            out += [f"        {key} (delay_5x5) {{", f"          index_2 ({_index(tables['loads'], 1e12)});",
                    f"          values ({_vals(tables[key], 1e9)});", "        }"]
    return out + ["      }"]


def _power_group(pin: str, groups: dict, state: tuple = ()) -> list[str]:
    out = ["      internal_power () {", f'        related_pin : "{pin}";']
    out += [f'        when : "{_when(state)}";'] if state else []
    for key in POWER_KEYS:
        if key in groups:
            values, loads = groups[key]
            out += [f"        {key} (energy_5x5) {{", f"          index_2 ({_index(loads, 1e12)});",
                    f"          values ({_vals(values, 1e12, 6)});", "        }"]
    return out + ["      }"]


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
           f"  default_max_transition : {SLEWS[-1] * 1e9:g};",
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
           "  lu_table_template (delay_5x5) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_index(SLEWS, 1e9)});", f"    index_2 ({_index(LOADS, 1e12)});", "  }",
           "  power_lut_template (energy_5x5) {", "    variable_1 : input_transition_time;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_index(SLEWS, 1e9)});", f"    index_2 ({_index(LOADS, 1e12)});", "  }",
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
            # the tables' largest load is the largest one the cell is characterized for
            out += [f"    pin ({o}) {{", "      direction : output;"]
            out += [f'      function : "{func}";'] if func else []
            out += [
                    f"      max_capacitance : {LOADS[-1] * drive(cell) * 1e12:g};",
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
    import bisect as bs
    i = min(max(bs.bisect(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bs.bisect(ys, y) - 1, 0), len(ys) - 2)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - fx) * (1 - fy) * table[i][j] + fx * (1 - fy) * table[i + 1][j]
            + (1 - fx) * fy * table[i][j + 1] + fx * fy * table[i + 1][j + 1])


SPOT_SLEW = 0.15e-9  # between the table's 0.1 and 0.2 ns
SPOT_LOAD = 6e-15  # times the drive: between 4 and 8 fF


def spot_check(cell: str, lib_text: str, netlist: Path, corner: sim.Corner, bias: sim.Bias,
               run_dir: Path) -> dict[str, tuple[float, float]]:
    """One arc of the cell re-simulated between table points, in every side state: {table:
    (the worst state simulated, from the interpolation of the default table)} for cell_rise
    and cell_fall, in seconds."""
    from liberty.parser import parse_liberty

    lib = parse_liberty(lib_text)
    template = lib.get_groups("lu_table_template", "delay_5x5")[0]
    index_1 = [float(v) * 1e-9 for v in template.get_array("index_1")[0]]
    group = lib.get_groups("cell", cell)[0]
    spec = verilog.definition(ROOT / "cells" / cell)
    load = SPOT_LOAD * drive(cell)
    if "function" in spec:
        arc = arcs(spec)[0]
        pin, out = arc.pin, arc.out
        sim_tables = worst([(state, sense, arc_tables(netlist, cell, pin, out, dict(state), sense, corner, bias,
                                                      run_dir, (SPOT_SLEW,), [load]))
                            for state, sense in zip(arc.states, arc.senses)])
    elif "comparator" in spec:
        comp = {**spec["comparator"], "spec": spec["spec"]}
        pin, out = comp["clock"], comp["output"]
        sim_tables = comparator_tables(netlist, cell, comp, out, corner, bias, run_dir, (SPOT_SLEW,), [load])[0]
    else:
        seq = spec["sequential"]
        pin, out = seq.get("clock") or seq["enable"], seq["output"]
        sim_tables = clock_tables(netlist, cell, seq, corner, bias, run_dir, (SPOT_SLEW,), [load])
    timing = next(t for t in group.get_groups("pin", out)[0].get_groups("timing")
                  if str(t["related_pin"]).strip('"') == pin and t["when"] is None)
    result = {}
    for key in ("cell_rise", "cell_fall"):
        if key not in sim_tables:
            continue
        table = timing.get_groups(key)[0]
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
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    start = time.time()
    for path in generate(args.out, args.jobs):
        print(f"wrote {path}")
    print(f"characterization: {time.time() - start:.0f} s with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
