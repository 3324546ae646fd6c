"""Two sets of Liberty files compared value by value, per kind of entry: the largest
difference of each kind (relative to the first set's value; constraints and pulse widths
in picoseconds and in units of their search's resolution), where it lies, and how many
values were compared.

    python -m omwell.libdiff OLD_DIR NEW_DIR [--out FILE.md]

Both sets must hold the same files, cells, pins, arcs and table shapes; any entry in one
and not the other is listed as missing and makes the command exit with 1.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, sequential, verilog

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
PIN_VALUES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")
PULSES = ("min_pulse_width_high", "min_pulse_width_low")


@dataclass
class Kind:
    """The largest difference of one kind of entry."""
    count: int = 0
    worst: float = 0.0  # relative, or for constraints in resolutions
    worst_ps: float = 0.0
    where: str = ""
    missing: list[str] = field(default_factory=list)


def _s(value) -> str:
    return str(value).strip('"')


def _entries(path: Path) -> dict[tuple, list[float]]:
    """{(kind, where...): values} of one Liberty file."""
    from liberty.parser import parse_liberty

    lib = parse_liberty(path.read_text())
    out: dict[tuple, list[float]] = {}
    for cell in lib.get_groups("cell"):
        name = _s(cell.args[0])
        if cell["cell_leakage_power"] is not None:  # absent is missing, not 0
            out[("cell_leakage_power", name)] = [float(cell["cell_leakage_power"])]
        for leak in cell.get_groups("leakage_power"):
            out[("leakage_power", name, _s(leak["when"]))] = [float(leak["value"])]
        for pin in cell.get_groups("pin"):
            pname = _s(pin.args[0])
            for key in PIN_VALUES + PULSES:
                if pin[key] is not None:
                    out[(key, name, pname)] = [float(pin[key])]
            for key in RANGES:
                for attr in pin.attributes:
                    if attr.name == key:
                        out[(key, name, pname)] = [float(x) for x in attr.value]
            for timing in pin.get_groups("timing"):
                arc = (_s(timing["related_pin"]), _s(timing["timing_type"]), _s(timing["when"]))
                for key in TABLES + CONSTRAINTS:
                    for table in timing.get_groups(key):
                        kind = f"{arc[1]} {key}" if key in CONSTRAINTS else key
                        out[(kind, name, pname) + arc] = [float(v) for row in table.get_array("values") for v in row]
            for power in pin.get_groups("internal_power"):
                arc = (_s(power["related_pin"]), _s(power["when"]))
                for key in ("rise_power", "fall_power"):
                    for table in power.get_groups(key):
                        out[(key, name, pname) + arc] = [float(v) for row in table.get_array("values") for v in row]
    return out


def _resolutions(cell: str, pin: str, timing_type: str, edge: str) -> list[float] | None:
    """The search resolution (ns) of each point of a constraint table, or None."""
    spec = verilog.definition(liberty.ROOT / "cells" / cell)
    seq = spec.get("sequential")
    probe = seq and sequential.sequential_probes(seq).get((pin, timing_type, edge))
    if not probe:
        return None
    return [sequential.search_range(probe, cs, ds)[2] * 1e9 for cs, ds in sequential._constraint_points()]


def _pulse_resolution(cell: str, pin: str, key: str) -> float | None:
    spec = verilog.definition(liberty.ROOT / "cells" / cell)
    seq = spec.get("sequential")
    probe = seq and sequential.sequential_probes(seq).get((pin, "min_pulse_width", key.rsplit("_", 1)[1]))
    return sequential.search_range(probe, sequential.PULSE_SLEW, sequential.PULSE_SLEW)[2] * 1e9 if probe else None


def compare(old_dir: Path, new_dir: Path) -> dict[str, Kind]:
    kinds: dict[str, Kind] = {}
    names = sorted({p.name for p in old_dir.glob("*.lib")} | {p.name for p in new_dir.glob("*.lib")})
    for folder in (old_dir, new_dir):  # two empty (or mistyped) folders differ nowhere, yet compare nothing
        if not list(folder.glob("*.lib")):
            kinds.setdefault("file", Kind()).missing.append(f"no .lib file in {folder}")
    for name in names:
        old_path, new_path = old_dir / name, new_dir / name
        if not old_path.exists() or not new_path.exists():
            kinds.setdefault("file", Kind()).missing.append(name)
            continue
        old, new = _entries(old_path), _entries(new_path)
        for key in sorted(set(old) | set(new), key=str):
            kind = kinds.setdefault(key[0], Kind())
            where = f"{name[:-4]} {' '.join(k for k in key[1:] if k and k != 'None')}"
            if key not in old or key not in new or len(old[key]) != len(new[key]):
                kind.missing.append(where)
                continue
            constraint = key[0].endswith(CONSTRAINTS)
            if constraint:
                timing_type, edge = key[0].split()[0], key[0].split()[1].split("_")[0]
                res = _resolutions(key[1], key[2], timing_type, edge)
            elif key[0] in PULSES:
                one = _pulse_resolution(key[1], key[2], key[0])
                res = [one] if one else None
            else:
                res = None
            for k, (a, b) in enumerate(zip(old[key], new[key])):
                kind.count += 1
                if res:
                    diff = abs(b - a) / res[k]
                    ps = (b - a) * 1e3
                else:
                    diff = abs(b - a) / abs(a) if a else abs(b - a)
                    ps = 0.0
                if diff > kind.worst:
                    kind.worst, kind.worst_ps, kind.where = diff, ps, f"{where} [{k}]: {a:g} -> {b:g}"
    return kinds


def report(kinds: dict[str, Kind]) -> str:
    lines = ["| entry | values | largest difference | where |", "|---|---:|---:|---|"]
    for name, kind in sorted(kinds.items()):
        if kind.count and (name.endswith(CONSTRAINTS) or name in PULSES):
            worst = f"{kind.worst_ps:+.1f} ps ({kind.worst:.2f} of its resolution)"
        elif kind.count:
            worst = f"{kind.worst * 100:.3f} %"
        else:
            worst = "-"
        lines.append(f"| {name} | {kind.count} | {worst} | {kind.where} |")
    for name, kind in sorted(kinds.items()):
        for where in kind.missing:
            lines.append(f"| {name} | missing | | {where} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    parser.add_argument("--out", type=Path, help="also write the table to this Markdown file")
    args = parser.parse_args(argv)
    kinds = compare(args.old, args.new)
    text = report(kinds)
    print(text, end="")
    if args.out:
        args.out.write_text(text)
    return 1 if any(k.missing for k in kinds.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
