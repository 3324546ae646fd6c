"""A cell's logic function (definition.json, a Verilog expression per output) and the arcs
it implies: for every input, each side state (levels of the other inputs) in which the
output follows it, and the sense it follows in. The Liberty's arcs and timing senses and
the Verilog model's conditional paths both come from here, not from a simulation."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


def inputs(expr: str) -> list[str]:
    return sorted(set(re.findall(r"\b[A-Za-z_]\w*\b", expr)) - {"b1", "b0"})


def evaluate(expr: str, values: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\2 if \1 else \3)", py)
    py = py.replace("1'b1", "1").replace("1'b0", "0")
    return int(bool(eval(py, {}, dict(values))))


@dataclass(frozen=True)
class Arc:
    """An input -> output arc with every side state that sensitizes it ((pin, level) pairs)
    and the sense the output follows the input in, in each."""
    pin: str
    out: str
    states: tuple[tuple[tuple[str, int], ...], ...]
    senses: tuple[str, ...]

    @property
    def sense(self) -> str:
        """The arc's timing_sense: unate where every sensitizing state agrees, else non_unate."""
        return self.senses[0] if len(set(self.senses)) == 1 else "non_unate"


def arcs(spec: dict) -> list[Arc]:
    """Every sensitizable arc of the cell's function, with all of its sensitizing states."""
    out = []
    for o, expr in spec.get("function", {}).items():
        ins = inputs(expr)
        for pin in ins:
            others = [i for i in ins if i != pin]
            states, senses = [], []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo, hi = evaluate(expr, {**side, pin: 0}), evaluate(expr, {**side, pin: 1})
                if lo != hi:
                    states.append(tuple(sorted(side.items())))
                    senses.append("positive_unate" if hi else "negative_unate")
            if states:
                out.append(Arc(pin, o, tuple(states), tuple(senses)))
    return out


def condition(state: tuple) -> str:
    """A side state as a Verilog specify and SDF condition, in the kit's form:
    `A0 == 1'b0 && A1 == 1'b1`."""
    return " && ".join(f"{p} == 1'b{v}" for p, v in state)
