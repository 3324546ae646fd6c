"""Held states: a storing cell (flip-flop, latch, sense latch) set up once, then every
measured run starts from it.

A held state is the cell at rest after a preamble that writes a value into it and moves
its inputs to their levels. It is simulated once per cell, corner and bias (`snapshot`):
one transient to the preamble's end, whose node voltages there become the `.ic` of every
run that starts from it (`initial`), with the inputs' sources at the same levels from time
0. Such a run simulates only the edges it measures, not the preamble again. An `.ic` of
every node, not a `.nodeset` or an operating point: the nodes a holding cell leaves
floating (between the series devices of a clocked inverter) keep the voltage their history
gave them, where an operating point would settle them elsewhere.

Every snapshot checks that its outputs hold the levels the preamble was to leave, and every
run that starts from one checks its output's level just after its start (`check_start`), so
a run from the opposite stored value fails, naming the state.
"""
from __future__ import annotations

import fcntl
import itertools
import threading
from dataclasses import dataclass
from pathlib import Path

from . import sim

# The snapshot is taken this long after the preamble's last event: about as long as the
# flip-flop had between its preamble's clock edge and its test edges in the bisections
# before held states (1.0 to 1.8 ns), whose constraints held states repeat within their
# resolution (a snapshot 2.3 ns after the clock edge moved the flip-flop's setup of D
# falling at ss by 6 ps, its floating stack nodes drifting on).
SETTLED = 1.2e-9
# The value to write is on D from the start (settled: the flip-flop's setup of D falling at
# ss came out 4 to 6 ps short where D had moved 2.5 ns before the snapshot), and the clock
# (enable) edge that stores it comes this long after the flip-flop's reset is released: more
# than the slowest recovery at 20 ps edges (ss, zero bias: 0.11 ns). The preambles of the
# pin capacitances before held states moved D 0.2 ns before the clock, and at ss the
# flip-flop kept 0 where a 1 was to be written (its setup there is 0.39 ns).
WRITE = 0.8e-9
SNAPSHOT_STEP = 10e-12  # the preamble's ramps are 20 ps (20-80 %): two steps each
PRESET_SLEW = 20e-12
# a node's voltage in an .ic, rounded so that a state repeats from run to run
DIGITS = 6
# the supplies, which every deck drives itself
SUPPLIES = ("vdd", "vss", "vpw", "vnw")


@dataclass(frozen=True)
class State:
    """Every input at a logic level, and the value the preamble's clock edge wrote (the
    flip-flop's or latch's; None for a cell that stores nothing written, for a flip-flop
    held in reset since the start and for a latch transparent since the start)."""
    levels: tuple[tuple[str, int], ...]
    written: int | None = None

    @property
    def name(self) -> str:
        w = "" if self.written is None else f"_w{self.written}"
        return "_".join(f"{p}{v}" for p, v in self.levels) + w

    def level(self, pin: str) -> int:
        return dict(self.levels)[pin]


def state(levels: dict[str, int], written: int | None = None) -> State:
    return State(tuple(sorted(levels.items())), written)


def _store(seq: dict, levels: dict, stored: int, pin: str, new: int) -> int:
    """The flip-flop's or latch's content after `pin` moves to `new`."""
    if seq["kind"] == "flipflop":
        if (levels | {pin: new})[seq["reset_b"]] == 0:
            return 0
        return levels[seq["data"]] if pin == seq["clock"] and new and not levels[pin] else stored
    after = levels | {pin: new}
    return after[seq["data"]] if after[seq["enable"]] else stored


def preamble(spec: dict, st: State) -> tuple[dict[str, int], list[tuple[float, str, int]], int | None]:
    """(first levels, events (time, input, level), content) that lead to the state. A
    flip-flop starts in reset, a latch transparent, D at the value to write: a clock edge
    writes it, then the inputs move to their levels, clock first (its edge keeps the
    content), so no state is left undefined; a flip-flop with nothing written stays in reset from the start (its
    floating nodes as a long reset leaves them), the clock pulsed once, and a latch with
    nothing written is transparent from the start (its operating point). Inputs that store
    nothing start at their levels (the operating point: internal nodes settled); the sense
    latch's clock rises last (it decides on its inputs)."""
    seq = spec.get("sequential")
    clock = (spec.get("comparator") or {}).get("clock")
    target = dict(st.levels)
    if seq and seq["kind"] == "flipflop":
        c, d, r = seq["clock"], seq["data"], seq["reset_b"]
        if st.written is None:  # held in reset from the start, the clock pulsed with D at its level
            first, stored = {c: 0, d: target[d], r: 0}, 0
            steps = [(0.2e-9 + WRITE, c, 1), (0.7e-9 + WRITE, c, 0)]
        else:
            first, stored = {c: 0, d: st.written, r: 0}, 0
            steps = [(0.2e-9, r, 1), (0.2e-9 + WRITE, c, 1), (0.7e-9 + WRITE, c, 0)]
        order = [c, d, r]
    elif seq and st.written is None:  # transparent from the start: the operating point
        first, stored, steps, order = dict(target), target[seq["data"]], [], []
    elif seq:
        g, d = seq["enable"], seq["data"]
        first, stored = {g: 1, d: st.written}, st.written
        steps = [(0.2e-9 + WRITE, g, 0)]
        order = [g, d]
    elif clock:
        first, stored, steps, order = {**target, clock: 0}, None, [], [clock]
    else:
        first, stored, steps, order = dict(target), None, [], []
    steps += [(2.0e-9 + 0.25e-9 * k, p, target[p]) for k, p in enumerate(order)]
    levels, events = dict(first), []
    for t, p, new in steps:
        if levels[p] != new:
            if seq:
                stored = _store(seq, levels, stored, p, new)
            levels[p] = new
            events.append((t, p, new))
    return first, events, stored


def states(spec: dict, inputs: list[str]) -> list[State]:
    """Every state of the inputs' levels and, for a flip-flop or latch, of the value written
    (also where a clear overwrote it: the flip-flop's master may still hold it)."""
    written = (0, 1) if spec.get("sequential") else (None,)
    return [state(dict(zip(inputs, bits)), w) for bits in itertools.product((0, 1), repeat=len(inputs))
            for w in written]


def content(spec: dict, st: State) -> int | None:
    return preamble(spec, st)[2]


@dataclass(frozen=True)
class Held:
    """A preamble as a deck: its stimulus (sources that end at the levels every run from it
    starts with), the input nets they drive, and the level (0/1) each output must hold at
    the snapshot."""
    name: str
    stimulus: tuple[str, ...]
    driven: tuple[str, ...]
    outputs: tuple[tuple[str, int], ...]
    at: float  # the snapshot's time


_SNAPSHOTS: dict = {}
_LOCKS: dict = {}
_LOCK = threading.Lock()


def snapshot(netlist: Path, cell: str, held: Held, corner: sim.Corner, bias: sim.Bias,
             run_dir: Path) -> dict[str, float]:
    """{node: volts} at the preamble's end, nodes named as in a deck whose cell instance is
    Xdut ('xdut.<net>' inside it, its ports by their own names); the supplies and the driven
    inputs left out. One transient per cell, state, corner and bias, kept for the process."""
    key = (cell, held.name, corner.name, bias.name)
    with _LOCK:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _SNAPSHOTS:
            run_dir.mkdir(parents=True, exist_ok=True)
            name = f"{cell}_held_{held.name}_{corner.name}_{bias.name}"
            # other processes (pytest-xdist workers) may take the same snapshot in the same
            # folder: one at a time, so that none reads another's half-written file
            with open(run_dir / f".{name}.lock", "w") as f:
                fcntl.flock(f, fcntl.LOCK_EX)
                _SNAPSHOTS[key] = _simulate(netlist, cell, held, corner, bias, run_dir, name)
        return _SNAPSHOTS[key]


def _simulate(netlist: Path, cell: str, held: Held, corner: sim.Corner, bias: sim.Bias,
              run_dir: Path, name: str) -> dict[str, float]:
    ports = sim.subckt_ports(netlist, cell)
    raw = run_dir / f"{name}.raw"
    raw.unlink(missing_ok=True)
    lines = [f"* {name}", f".include {netlist}"] + sim.header(corner, bias) + [".option klu"]
    lines += list(held.stimulus) + [f"Xdut {' '.join(ports)} {cell}", ".control", "set filetype=ascii",
                                    # only the last steps are kept: the snapshot is the last
                                    # (`stop after` counts only these, not the preamble's)
                                    *sim.control_tran(SNAPSHOT_STEP, held.at, held.at - 2 * SNAPSHOT_STEP,
                                                      SNAPSHOT_STEP),
                                    f"write {raw.name}", ".endc", ".end"]
    sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    log = run_dir / f"{name}.log"
    if not raw.exists():
        raise RuntimeError(f"{name}: the preamble was not simulated; see {log}")
    found = last_point(raw)
    skip = {n.lower() for n in SUPPLIES + held.driven}
    # a device's own internal nodes (PSP's gate, source and noise nodes: 'n.xdut.x$1...#gp')
    # follow the nets around them: the operating point under the .ic finds them
    nodes = {n: round(v, DIGITS) for n, v in found.items() if n.lower() not in skip and "#" not in n}
    for out, level in held.outputs:
        v = nodes.get(out) if out in nodes else nodes.get(out.lower())
        if v is None or abs(v - level * corner.vdd) > 0.1 * corner.vdd:
            raise RuntimeError(f"{name}: {out} is at {v} V after the preamble, not {level * corner.vdd:g} V "
                               f"(the state it was to hold); see {log}")
    return nodes


def last_point(raw: Path) -> dict[str, float]:
    """The node voltages of an ASCII raw file's last point: {node: volts} (currents left out)."""
    text = raw.read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.startswith("Variables:"))
    values = next(i for i, line in enumerate(text) if line.startswith("Values:"))
    names, kinds = [], []
    for line in text[start + 1:values]:
        words = line.split()
        names.append(words[1])
        kinds.append(words[2])
    numbers = " ".join(text[values + 1:]).split()
    # each point: its index, then one value per variable
    width = len(names) + 1
    points = [numbers[i:i + width] for i in range(0, len(numbers), width)]
    if not points or len(points[-1]) != width:
        raise RuntimeError(f"{raw}: no complete point")
    last = points[-1][1:]
    out = {}
    for n, kind, v in zip(names, kinds, last):
        if kind == "voltage":
            node = n[2:-1] if n.lower().startswith("v(") else n
            out[node] = float(v)
    return out


def initial(nodes: dict[str, float], instance: str = "xdut", rename: dict[str, str] | None = None) -> list[str]:
    """`.ic` lines of a snapshot for a cell instance of another name (its internal nodes
    renamed, its ports by `rename`), a few nodes per line."""
    rename = rename or {}
    pairs = []
    for node, v in sorted(nodes.items()):
        if node.lower().startswith("xdut."):
            node = f"{instance}.{node[5:]}"
        else:
            node = rename.get(node, node)
        pairs.append(f"v({node})={v:.{DIGITS}f}")
    return [".ic " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]


START_AT = 20e-12  # before any measured edge begins (each leads its first input edge by 50 ps or more)


def start_lines(out: str) -> list[str]:
    """Control lines that report `out` just after a held run starts (echo START)."""
    return [*sim.control_tran("5p", START_AT), f"meas tran start find v({out}) at={START_AT:g}",
            'echo "START $&start"', "destroy all"]


def check_start(stdout: str, out: str, level: int, vdd: float, state_name: str, log: Path) -> None:
    """The run's output must start at the level its measured edge leaves: a run from a state
    that holds the opposite value fails here, naming the state."""
    found = [line.split()[1:] for line in stdout.splitlines() if line.startswith("START")]
    try:
        v = float(found[0][0])
    except (IndexError, ValueError):
        raise RuntimeError(f"{log}: the start from held state {state_name} was not measured") from None
    if abs(v - level * vdd) > 0.1 * vdd:
        raise RuntimeError(f"{log}: {out} starts at {v:.3f} V from held state {state_name}, "
                           f"not at {level * vdd:g} V as its measured edge needs")
