"""The one list of what is not met (docs/unmet.md): every figure the project states as an
aim and does not meet, and every part of the mission not yet built. Each row names the
check that measures it again in every CI run; this module judges a run against the list
and prints it.

    python -m omwell.unmet check RUN.json [--ci-seconds S --ci-cores N]   # what .ci/run does
    python -m omwell.unmet release                                       # refuses while a row is listed

A row holds when its check ran, did not pass (the figure is still unmet) and measured the
value the list gives (exactly, or within the spread the row states). A row whose figure is
met now, whose value moved, or whose check did not run fails the run; so does a failed
test that no row lists. Standard library only: .ci/run prints the list even when the
project's venv could not be built.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIST = ROOT / "docs" / "unmet.md"
RUN = ROOT / "build" / "unmet" / "run.json"
COLUMNS = ("row", "what", "target", "source", "measured", "agrees", "run", "check")
# the check of the row measured by .ci/run itself (its wall time and cores), not by a test
CI_CHECK = ".ci/run"


class ListError(ValueError):
    """docs/unmet.md cannot be read: names the file, the line and the cause."""


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    target: str
    source: str
    measured: str
    agrees: str  # "exactly", or "within N %" for a figure that varies from run to run
    run: str
    check: str  # a pytest node id, or .ci/run
    line: int


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def read(path: Path = LIST) -> list[Row]:
    """The rows of the list's one table (header COLUMNS). A table that is missing, a row of
    the wrong width, an empty cell, a repeated row id or an unknown `agrees` is an error."""
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise ListError(f"{path}: cannot be read ({err})") from None
    head = next((k for k, l in enumerate(lines) if l.startswith("|") and tuple(_cells(l)) == COLUMNS), None)
    if head is None:
        raise ListError(f"{path}: no table with the columns {' | '.join(COLUMNS)}")
    if head + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[head + 1].strip()):
        raise ListError(f"{path}:{head + 2}: the table's separator line is missing")
    rows, seen = [], set()
    for k in range(head + 2, len(lines)):
        line = lines[k]
        if not line.startswith("|"):
            break
        cells = _cells(line)
        if len(cells) != len(COLUMNS):
            raise ListError(f"{path}:{k + 1}: {len(cells)} cells, the table has {len(COLUMNS)}")
        if any(not c for c in cells):
            raise ListError(f"{path}:{k + 1}: empty cell in column {COLUMNS[cells.index('')]}")
        row = Row(*cells, line=k + 1)
        if row.id in seen:
            raise ListError(f"{path}:{k + 1}: row {row.id} listed twice")
        if spread(row) is None:
            raise ListError(f"{path}:{k + 1}: agrees must be 'exactly' or 'within N %', not {row.agrees!r}")
        seen.add(row.id)
        rows.append(row)
    return rows


def spread(row: Row) -> float | None:
    """The relative spread a row's value may show between runs (0 for exactly)."""
    if row.agrees == "exactly":
        return 0.0
    m = re.fullmatch(r"within (\d+(?:\.\d+)?) %", row.agrees)
    return float(m.group(1)) / 100 if m else None


def _number(text: str) -> float | None:
    m = re.search(r"[-+]?\d+(?:\.\d+)?", text)
    return float(m.group()) if m else None


def agrees(row: Row, value: str) -> bool:
    """Does a value measured now agree with the row's? Exactly, or its first number within
    the row's spread of the listed one."""
    rel = spread(row)
    if rel == 0.0:
        return value == row.measured
    now, listed = _number(value), _number(row.measured)
    if now is None or listed is None:
        return False
    return abs(now - listed) <= rel * abs(listed)


def ci_time(row: Row, seconds: float | None, cores: int | None) -> tuple[str | None, bool | None, str]:
    """The CI row, measured by .ci/run: (value, met, why not measured). Its target is
    'at most N s on C cores'."""
    m = re.search(r"(\d+) s on (\d+) cores", row.target)
    if m is None:
        return None, None, f"target {row.target!r} is not 'at most N s on C cores'"
    limit, want = int(m.group(1)), int(m.group(2))
    if seconds is None or cores is None:
        return None, None, "this run gave no CI time (run by .ci/run, which passes --ci-seconds and --ci-cores)"
    if cores != want:
        return None, None, f"this run had {cores} cores; the row is measured on {want}"
    return f"{seconds:.0f} s on {cores} cores", seconds <= limit, ""


@dataclass
class Verdict:
    row: Row | None
    now: str
    fault: str  # empty when the row holds


def judge(rows: list[Row], run: dict, ci_seconds: float | None = None, ci_cores: int | None = None) -> list[Verdict]:
    """Each row against one run's results ({"tests": {nodeid: {"outcome", "measured"}}}),
    then every failed test that no row lists."""
    tests = run.get("tests")
    if not isinstance(tests, dict):
        raise ListError("the run's results hold no 'tests' table")
    verdicts = []
    # pytest's own status: 0 all passed, 1 some failed; anything else (interrupted, an
    # internal or usage error, no tests collected) leaves the run undecided
    if run.get("exitstatus") not in (0, 1):
        verdicts.append(Verdict(None, str(run.get("exitstatus")), f"pytest ended with status {run.get('exitstatus')}: the run is not whole"))
    for row in rows:
        if row.check == CI_CHECK:
            value, met, why = ci_time(row, ci_seconds, ci_cores)
        else:
            test = tests.get(row.check)
            if test is None:
                verdicts.append(Verdict(row, "—", f"not measured again: {row.check} did not run"))
                continue
            value = test.get("measured", {}).get(row.id)
            met = test.get("outcome") == "passed"
            why = "" if value is not None else f"{row.check} ({test.get('outcome')}) recorded no value for {row.id}"
        if value is None:
            verdicts.append(Verdict(row, "—", f"not measured again: {why}"))
        elif met:
            verdicts.append(Verdict(row, value, "met now: take the row off the list"))
        elif not agrees(row, value):
            verdicts.append(Verdict(row, value, f"measured {value!r}, the list says {row.measured!r}"))
        else:
            verdicts.append(Verdict(row, value, ""))
    listed = {r.check for r in rows}
    for nodeid, test in sorted(tests.items()):
        if test.get("outcome") != "passed" and nodeid not in listed:
            verdicts.append(Verdict(None, test.get("outcome", "?"), f"{nodeid} {test.get('outcome')} and no row lists it"))
    return verdicts


def render(verdicts: list[Verdict], path: Path = LIST) -> str:
    rows = [v for v in verdicts if v.row is not None]
    lines = [f"Unmet figures and parts not built ({path}): {len(rows)} rows", "",
             "| row | target | listed | this run | verdict |", "|---|---|---|---|---|"]
    for v in rows:
        lines.append(f"| {v.row.id} | {v.row.target} | {v.row.measured} | {v.now} | {v.fault or 'holds'} |")
    for v in verdicts:
        if v.row is None:
            lines.append(f"| — | — | — | {v.now} | {v.fault} |")
    faults = [v for v in verdicts if v.fault]
    lines += ["", f"unmet list: {len(faults)} fault(s)" if faults else
              f"unmet list: every row holds ({len(rows)} unmet, so no release)" if rows else
              "unmet list: empty"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m omwell.unmet", description=__doc__.split("\n\n")[0])
    sub = parser.add_subparsers(dest="job", required=True)
    check = sub.add_parser("check", help="judge one run against the list and print it")
    check.add_argument("run", type=Path, nargs="?", default=RUN, help="the run's results (tests/conftest.py writes them)")
    check.add_argument("--list", type=Path, default=LIST)
    check.add_argument("--ci-seconds", type=float)
    check.add_argument("--ci-cores", type=int)
    release = sub.add_parser("release", help="refuse while the list holds a row")
    release.add_argument("--list", type=Path, default=LIST)
    args = parser.parse_args(argv)
    try:
        rows = read(args.list)
    except ListError as err:
        print(f"unmet list: {err}", file=sys.stderr)
        return 2
    if args.job == "release":
        for row in rows:
            print(f"{row.id}: {row.what} — {row.measured} (target {row.target})")
        if rows:
            print(f"release refused: {len(rows)} rows in {args.list}", file=sys.stderr)
            return 1
        print("release: the unmet list is empty")
        return 0
    try:
        run = json.loads(args.run.read_text())
    except (OSError, ValueError) as err:
        run = {"tests": {}}
        print(f"unmet list: the run's results {args.run} cannot be read ({err}): no row is measured again",
              file=sys.stderr)
    verdicts = judge(rows, run, args.ci_seconds, args.ci_cores)
    print(render(verdicts, args.list.relative_to(ROOT) if args.list.is_relative_to(ROOT) else args.list), end="")
    return 1 if any(v.fault for v in verdicts) else 0


if __name__ == "__main__":
    sys.exit(main())
