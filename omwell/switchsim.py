"""Switch-level evaluation of a hand-written CDL: which logic value each node settles to.

A transistor conducts when its gate is 1 (NMOS) or 0 (PMOS). Nodes joined by conducting
channels form a group; a group that reaches VDD alone is 1, VSS alone is 0, both is X,
neither keeps its charge (the previous value). The evaluation repeats until nothing
changes, so latches and flip-flops hold their state between steps.
"""
from __future__ import annotations

from . import bounds
from .cdl import Subckt

SUPPLIES = {"VDD": 1, "VSS": 0, "VNW": 1, "VPW": 0}


def _conducts(d, values) -> bool:
    if d.gate in (d.drain, d.source):
        return True  # a diode-connected device pulls its node to a threshold from the rail
    g = values.get(d.gate)
    return (g == 1) if d.kind == "nmos" else (g == 0)


def settle(sub: Subckt, inputs: dict[str, int], state: dict[str, object] | None = None,
           limit: int = bounds.SWITCH_SIM_PASSES) -> dict[str, object]:
    values: dict[str, object] = dict(state or {})
    values.update(SUPPLIES)
    values.update(inputs)
    nets = {n for d in sub.devices for n in (d.drain, d.gate, d.source)}
    for _ in range(limit):
        parent = {n: n for n in nets}

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n

        for d in sub.devices:
            if _conducts(d, values) and d.drain not in SUPPLIES and d.source not in SUPPLIES:
                parent[find(d.drain)] = find(d.source)
        drive: dict[str, set] = {}
        for d in sub.devices:
            if not _conducts(d, values):
                continue
            for a, b in ((d.drain, d.source), (d.source, d.drain)):
                if b in SUPPLIES and a not in SUPPLIES:
                    drive.setdefault(find(a), set()).add(SUPPLIES[b])
        # one node at a time (in a fixed order), as an asynchronous circuit moves: updating
        # all at once would make a feedback loop ring
        for n in sorted(nets - set(SUPPLIES) - set(inputs)):
            levels = drive.get(find(n))
            if levels:
                level = next(iter(levels)) if len(levels) == 1 else "X"
                if values.get(n) != level:
                    values = dict(values)
                    values[n] = level
                    break
        else:
            return values
    raise RuntimeError(f"{sub.name}: the nodes do not settle (an oscillation?)")


def run(sub: Subckt, vectors: list[dict[str, int]], outputs: list[str]) -> list[dict[str, object]]:
    """Apply the vectors in turn; the outputs after each one."""
    state: dict[str, object] = {}
    seen = []
    for vec in vectors:
        state = settle(sub, vec, state)
        seen.append({o: state.get(o, "X") for o in outputs})
    return seen
