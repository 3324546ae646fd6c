"""What a Liberty file says of its arcs, read with liberty-parser and judged against the
file's own `function` attributes, evaluated here (not by omwell): the timing sense of every
arc, the edges each arc carries, the side states of `when` arcs and their `sdf_cond`.

Each finding is one line naming the file, cell, pins and fault; no finding means the file
is consistent."""
from __future__ import annotations

import itertools
import re

from liberty.parser import parse_liberty

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _s(value) -> str:
    return str(value).strip('"')


# Liberty Boolean expressions: ! and ' (after) for not, & * and a space for and, | + for
# or, ^ for xor, 0 and 1
_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def _tokens(expr: str) -> list[str]:
    out = []
    for name, const, op in _TOKEN.findall(expr.strip()):
        out.append(name or const or op)
    return [t for t in out if t.strip()]


def boolean(expr: str, values: dict[str, int]) -> int:
    """The value of a Liberty Boolean expression for the given pin levels."""
    tokens, pos = _tokens(expr), 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = disjunction()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
            value = v
        elif t in ("0", "1"):
            value = int(t)
        elif re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in values:
                raise ValueError(f"{t} in {expr!r} is not an input")
            value = values[t]
        else:
            raise ValueError(f"unexpected {t!r} in {expr!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def conjunction():
        v = atom()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= atom()
        return v

    def exclusive():
        v = conjunction()
        while peek() == "^":
            take()
            v ^= conjunction()
        return v

    def disjunction():
        v = exclusive()
        while peek() in ("|", "+"):
            take()
            v |= exclusive()
        return v

    value = disjunction()
    if pos != len(tokens):
        raise ValueError(f"trailing {tokens[pos:]} in {expr!r}")
    return value


def names(expr: str) -> list[str]:
    return sorted({t for t in _tokens(expr) if re.fullmatch(r"[A-Za-z_]\w*", t)})


def sdf_state(cond: str) -> dict[str, int]:
    """`A0 == 1'b0 && A1 == 1'b1` as {A0: 0, A1: 1}."""
    state = {}
    for term in cond.split("&&"):
        m = re.fullmatch(r"\s*(\w+)\s*==\s*1'b([01])\s*", term)
        if not m:
            raise ValueError(f"sdf_cond term {term!r} is not `PIN == 1'bV`")
        state[m.group(1)] = int(m.group(2))
    return state


def states_of(func: str, pin: str, inputs: list[str]) -> dict[tuple, str]:
    """{side state: sense} of every side state in which `func` follows `pin`."""
    others = [p for p in inputs if p != pin]
    out = {}
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo, hi = boolean(func, {**side, pin: 0}), boolean(func, {**side, pin: 1})
        if lo != hi:
            out[tuple(sorted(side.items()))] = "positive_unate" if hi else "negative_unate"
    return out


def _when_state(when: str, inputs: list[str], pin: str) -> tuple | None:
    """The one full side state a `when` holds in, or None."""
    others = [p for p in inputs if p != pin]
    found = [tuple(sorted(zip(others, bits))) for bits in itertools.product((0, 1), repeat=len(others))
             if boolean(when, {**dict(zip(others, bits)), pin: 0})]
    return found[0] if len(found) == 1 else None


def arc_faults(text: str, label: str) -> list[str]:
    """Every arc of every combinational output against its function; every combinational
    non-unate arc's two output edges."""
    lib = parse_liberty(text)
    faults = []
    for cell in lib.get_groups("cell"):
        name = _s(cell.args[0])
        for pin in cell.get_groups("pin"):
            if _s(pin["direction"]) != "output":
                continue
            out = _s(pin.args[0])
            where = f"{label}: {name} {out}"
            timings = pin.get_groups("timing")
            for t in timings:
                # an edge arc (rising_edge, clear) has the output edges its clock edge can make
                sense = _s(t["timing_sense"]) if t["timing_sense"] is not None else None
                kind = _s(t["timing_type"]) if t["timing_type"] is not None else "combinational"
                if sense == "non_unate" and kind == "combinational" and \
                        not all(t.get_groups(k) for k in ("cell_rise", "cell_fall")):
                    faults.append(f"{where} <- {_s(t['related_pin'])}: non_unate arc without both output edges")
            func = pin["function"]
            if func is None or _s(func) in ("IQ", "IQN"):
                continue
            func = _s(func)
            for related in names(func):
                expected = states_of(func, related, names(func))
                if not expected:
                    continue
                arcs = [t for t in timings if _s(t["related_pin"]) == related]
                default = [t for t in arcs if t["when"] is None]
                senses = set(expected.values())
                want = senses.pop() if len(senses) == 1 else "non_unate"
                if len(default) != 1:
                    faults.append(f"{where} <- {related}: {len(default)} arcs without `when`, not 1")
                    continue
                got = _s(default[0]["timing_sense"])
                if got != want:
                    faults.append(f"{where} <- {related}: timing_sense {got}, the function gives {want}")
                for t in arcs:
                    missing = [k for k in DELAY_TABLES if not t.get_groups(k)]
                    if missing:
                        faults.append(f"{where} <- {related}: no {', '.join(missing)}")
                conditional = [t for t in arcs if t["when"] is not None]
                seen = set()
                for t in conditional:
                    when = _s(t["when"])
                    state = _when_state(when, names(func), related)
                    if state is None or state not in expected:
                        faults.append(f"{where} <- {related}: when {when!r} is not one sensitizing side state")
                        continue
                    seen.add(state)
                    if _s(t["timing_sense"]) != expected[state]:
                        faults.append(f"{where} <- {related} when {when}: timing_sense "
                                      f"{_s(t['timing_sense'])}, the function gives {expected[state]}")
                    cond = t["sdf_cond"]
                    if cond is None or tuple(sorted(sdf_state(_s(cond)).items())) != state:
                        faults.append(f"{where} <- {related} when {when}: sdf_cond {cond} does not match")
                if conditional and seen != set(expected):
                    faults.append(f"{where} <- {related}: `when` arcs for {len(seen)} of "
                                  f"{len(expected)} sensitizing states")
    return faults


def value_at(table, i: int, j: int) -> float:
    return float(table.get_array("values")[i][j])


def default_arc(cell, out: str, related: str):
    pin = cell.get_groups("pin", out)[0]
    return next(t for t in pin.get_groups("timing") if _s(t["related_pin"]) == related and t["when"] is None)


def when_arc(cell, out: str, related: str, state: tuple, inputs: list[str]):
    """The `when` arc of this side state, or None."""
    pin = cell.get_groups("pin", out)[0]
    return next((t for t in pin.get_groups("timing") if _s(t["related_pin"]) == related
                 and t["when"] is not None and _when_state(_s(t["when"]), inputs, related) == state), None)


def outside(value: float, reference: float, tolerance: float) -> bool:
    """True when value is off the reference by more than the tolerance (relative), either side."""
    return abs(value - reference) > tolerance * abs(reference)

