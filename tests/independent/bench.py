"""Benches of their own for the Liberty's arcs and pin capacitances: decks, stimuli and
measurements written here, apart from omwell/liberty.py. From the project they take only
the extracted netlist (omwell.extract), the kit models, corners and well biases
(omwell.sim.header) and the ngspice runner (omwell.sim.run).

Every case is one copy of the cell in one deck, so a cell's cases at one corner and bias are
one transient run. Times are read where a node crosses a level (`when`), so the direction
of an output's edge is found, not assumed."""
from __future__ import annotations

from pathlib import Path

from omwell import extract, sim

POWER = ("VDD", "VSS", "VPW", "VNW")
STEP = "1p"  # fixed: within 0.2 % of a 0.5 ps step (the characterizer follows the edges)
T_RISE, T_FALL = 0.6e-9, 2.6e-9  # 50 % of the input's rising and falling edge
T_STOP = 4.6e-9
T_EDGE = 3.0e-9  # the edge whose charge gives a pin capacitance (50 %)
CAP_SLEW = 0.1e-9  # its 20-80 % slew, the characterizer's
CAP_STEP = "10p"  # a charge, not a crossing time: within 0.3 % of a 1 ps step


def netlist(cell: str) -> Path:
    return extract.cached(cell).resolve()


def _ports(path: Path, cell: str) -> list[str]:
    return sim.subckt_ports(path, cell)


def _ramp(t50: float, slew: float, a: float, b: float) -> list[str]:
    """A linear edge from a to b through its 50 % point at t50; 20-80 % in `slew`."""
    half = slew / 0.6 / 2
    return [f"{(t50 - half) * 1e9:.6f}n {a:.4f}", f"{(t50 + half) * 1e9:.6f}n {b:.4f}"]


def _instance(k: int, ports: list[str], cell: str) -> str:
    return f"X{k} " + " ".join(p if p in POWER else f"{p}_{k}" for p in ports) + f" {cell}"


def arc_runs(cell: str, cases: list[tuple[str, str, dict, float, float]], corner: sim.Corner,
             bias: sim.Bias, run_dir: Path, name: str) -> list[dict]:
    """cases: (input, output, levels of the other inputs, input slew 20-80 % s, load F).
    For each case, per input edge ('rise' at 1 ns, 'fall' at 4 ns): (output edge, delay
    50 %-50 %, output transition 20-80 %), in seconds."""
    path = netlist(cell)
    ports = _ports(path, cell)
    v = corner.vdd
    lines = [f"* {name}", f".include {path}"] + sim.header(corner, bias)
    meas = []
    for k, (pin, out, side, slew, load) in enumerate(cases):
        wave = ["0 0"] + _ramp(T_RISE, slew, 0, v) + _ramp(T_FALL, slew, v, 0)
        lines.append(f"Vin{k} {pin}_{k} 0 PWL({' '.join(wave)})")
        lines += [f"Vs{k}_{p} {p}_{k} 0 {level * v:g}" for p, level in side.items()]
        lines += [_instance(k, ports, cell), f"Cl{k} {out}_{k} 0 {load:g}"]
        node = f"v({out}_{k})"
        meas.append(f".meas tran lv{k} find {node} at=0.05n")  # the operating point, settled
        for n in (1, 2):
            for tag, level in (("m", 0.5), ("l", 0.2), ("h", 0.8)):
                meas.append(f".meas tran {tag}{n}x{k} when {node}={level * v:g} cross={n}")
    lines += [".option klu", f".tran {STEP} {T_STOP * 1e9:g}n"] + meas + [".end"]
    found = sim.run("\n".join(lines) + "\n", run_dir, name)
    results = []
    for k in range(len(cases)):
        first = "rise" if found[f"lv{k}"] < v / 2 else "fall"
        second = "fall" if first == "rise" else "rise"
        results.append({
            "rise": (first, found[f"m1x{k}"] - T_RISE, abs(found[f"h1x{k}"] - found[f"l1x{k}"])),
            "fall": (second, found[f"m2x{k}"] - T_FALL, abs(found[f"h2x{k}"] - found[f"l2x{k}"]))})
    return results


def cap_runs(cell: str, inputs: list[str], kind: dict, corner: sim.Corner, bias: sim.Bias,
             run_dir: Path, name: str) -> list[dict]:
    """Every input's edge from every state of the other inputs and the stored value: one
    copy each. kind: {'clock', 'data', 'clear', 'clear_level', 'output'} of a flip-flop,
    {'enable', 'data', 'output'} of a latch, {'last': pins set last} otherwise. The stored
    value is written first (a cleared flip-flop clocked with D at the value; a transparent
    latch closed on it), then the other inputs move to their levels, clock or enable first,
    and the stored value is read off the output just before the edge; a cell that stores
    nothing starts settled at its levels (its clock, if any, rising last). Returns dicts of pin,
    edge ('rise'/'fall'), levels, stored (the output's level or None) and capacitance (F)."""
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
                    k = len(cases)
                    waves = _preamble(inputs, kind, levels, value, v)
                    for p in inputs:
                        wave = waves[p]
                        if p == pin:
                            last = float(wave[-1].split()[1])
                            wave = wave + _ramp(T_EDGE, CAP_SLEW, last, v - last)
                        lines.append(f"V{k}_{p} {p}_{k} 0 PWL({' '.join(wave)})")
                    lines.append(_instance(k, ports, cell))
                    if value is not None:
                        meas.append(f".meas tran q{k} find v({kind['output']}_{k}) at={(T_EDGE - 0.3e-9) * 1e9:g}n")
                    meas.append(f".meas tran c{k} integ i(V{k}_{pin}) from={(T_EDGE - 0.25e-9) * 1e9:g}n "
                                f"to={(T_EDGE + 1.3e-9) * 1e9:g}n")
                    cases.append((pin, "fall" if start else "rise", levels, value is not None))
    lines += [".option klu", f".tran {CAP_STEP} {(T_EDGE + 1.5e-9) * 1e9:g}n"] + meas + [".end"]
    found = sim.run("\n".join(lines) + "\n", run_dir, name)
    return [{"pin": pin, "edge": edge, "levels": levels,
             "stored": (int(found[f"q{k}"] > v / 2) if held else None), "cap": abs(found[f"c{k}"]) / v}
            for k, (pin, edge, levels, held) in enumerate(cases)]


def _preamble(inputs: list[str], kind: dict, levels: dict, value: int | None, v: float) -> dict[str, list[str]]:
    """PWL points of each input up to its level before the measured edge: the stored value
    written first, then the inputs in turn (clock or enable first, pins in `last` last)."""
    now = {p: 0 for p in inputs}
    waves = {p: ["0 0"] for p in inputs}
    t = 0.3e-9

    def move(p, level):
        nonlocal t
        if now[p] != level:
            waves[p] += _ramp(t, 20e-12, now[p] * v, level * v)
            now[p] = level
        t += 0.3e-9

    if "clock" in kind:
        clear, active = kind["clear"], kind["clear_level"]
        now[clear] = active
        waves[clear] = [f"0 {active * v:g}"]
        move(clear, 1 - active)
        move(kind["data"], value)
        move(kind["clock"], 1)
        move(kind["clock"], 0)
        order = [kind["clock"], kind["data"], clear]
    elif "enable" in kind:
        now[kind["enable"]] = 1
        waves[kind["enable"]] = [f"0 {v:g}"]
        move(kind["data"], value)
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
