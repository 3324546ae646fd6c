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
    faults = [] if lib.get_groups("cell") else [f"{label}: no cell"]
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



# --- tables: axes, values, interpolation --------------------------------------------------------

def _template(lib, name: str):
    for kind in ("lu_table_template", "power_lut_template"):
        found = lib.get_groups(kind, name)
        if found:
            return found[0]
    return None


def axes(lib, table) -> tuple[list[float], list[float]]:
    """(index_1, index_2) of a table: its own, else its template's (an axis it has neither
    is an empty list)."""
    template = _template(lib, _s(table.args[0])) if table.args else None
    out = []
    for key in ("index_1", "index_2"):
        own = table.get_array(key) if table.get_attributes(key) else None
        if own is None and template is not None and template.get_attributes(key):
            own = template.get_array(key)
        out.append([float(x) for x in own[0]] if own is not None else [])
    return out[0], out[1]


def values(table) -> list[list[float]]:
    return [[float(x) for x in row] for row in table.get_array("values")]


def _bracket(axis: list[float], x: float) -> tuple[int, float]:
    """(k, f): x lies between axis[k] and axis[k + 1], a fraction f of the way."""
    if len(axis) < 2:
        raise ValueError("an axis of fewer than two points")
    if not axis[0] * (1 - 5e-3) <= x <= axis[-1] * (1 + 5e-3):  # a driven slew is within 0.5 %
        raise ValueError(f"{x} outside the axis {axis[0]}..{axis[-1]}")
    x = min(max(x, axis[0]), axis[-1])  # a point within 0.5 % of an end is the end
    k = max(0, min(len(axis) - 2, next((n for n in range(len(axis) - 1) if x <= axis[n + 1]), len(axis) - 2)))
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(index_1: list[float], index_2: list[float], table: list[list[float]], x: float, y: float) -> float:
    """Bilinear interpolation of a table (rows along index_1) at (x, y), inside its axes."""
    i, f = _bracket(index_1, x)
    j, g = _bracket(index_2, y)
    return ((1 - f) * (1 - g) * table[i][j] + f * (1 - g) * table[i + 1][j]
            + (1 - f) * g * table[i][j + 1] + f * g * table[i + 1][j + 1])


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def _number(value) -> float | None:
    return None if value is None else float(_s(value))


def limit_faults(text: str, label: str) -> list[str]:
    """The transition and load limits against the file: every input and output pin has
    max_transition equal to the library's default_max_transition; every output has
    max_capacitance; every timing and power table reaches them (last index_1 >=
    max_transition, last index_2 >= its pin's max_capacitance) and every constraint table's
    axes reach max_transition. An analog pin, and a tie's constant output without either
    limit (it has no edge to limit), are exempt."""
    lib = parse_liberty(text)
    faults = []
    default = _number(lib["default_max_transition"])
    if default is None:
        return [f"{label}: no default_max_transition"]
    if not lib.get_groups("cell"):
        return [f"{label}: no cell"]
    for cell in lib.get_groups("cell"):
        name = _s(cell.args[0])
        for pin in cell.get_groups("pin"):
            pname, direction = _s(pin.args[0]), _s(pin["direction"])
            where = f"{label}: {name} {pname}"
            if pin["is_analog"] is not None and _s(pin["is_analog"]) == "true":
                continue
            func = _s(pin["function"]) if pin["function"] is not None else None
            if direction == "output" and func in ("0", "1") and not pin.get_groups("timing") \
                    and pin["max_transition"] is None and pin["max_capacitance"] is None:
                continue  # a tie: no edges, no arcs to set a limit by (the default applies)
            mt = _number(pin["max_transition"])
            if mt is None:
                faults.append(f"{where}: no max_transition")
            elif mt != default:
                faults.append(f"{where}: max_transition {mt}, the library's default {default}")
            slew_limit = mt if mt is not None else default
            cap = _number(pin["max_capacitance"])
            if direction == "output" and cap is None:
                faults.append(f"{where}: no max_capacitance")
            groups = [(t, TIMING_TABLES) for t in pin.get_groups("timing")]
            groups += [(p, POWER_TABLES) for p in pin.get_groups("internal_power")]
            for group, keys in groups:
                related = _s(group["related_pin"]) if group["related_pin"] is not None else "?"
                kind = _s(group["timing_type"]) if group["timing_type"] is not None else "combinational"
                constraint = kind.startswith(("setup", "hold", "recovery", "removal"))
                for key in (CONSTRAINT_TABLES if constraint else keys):
                    for table in group.get_groups(key):
                        i1, i2 = axes(lib, table)
                        tag = f"{where} <- {related} {key}"
                        if not i1:
                            faults.append(f"{tag}: no index_1")
                            continue
                        if constraint:
                            # both axes are transitions (of the related and the constrained pin)
                            limit = default
                            for n, axis in ((1, i1), (2, i2)):
                                if axis and axis[-1] < limit:
                                    faults.append(f"{tag}: index_{n} ends at {axis[-1]}, "
                                                  f"below the max_transition {limit}")
                            continue
                        if i1[-1] < slew_limit:
                            faults.append(f"{tag}: index_1 ends at {i1[-1]}, below max_transition {slew_limit}")
                        if direction == "output" and cap is not None and (not i2 or i2[-1] < cap):
                            faults.append(f"{tag}: index_2 ends at {i2[-1] if i2 else None}, "
                                          f"below max_capacitance {cap}")
    return faults
