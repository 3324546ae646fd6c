"""Time per stage of the whole check on N cores: the build, the extraction and each test stage
of `make test`, one after the other, pinned to N cores. Per stage: wall time, CPU seconds
(user + sys of every process it ran) and the CPU per unit of what the stage grows with
(cells, corners, biases), and a projection of the Liberty characterization at 3 corners x
3 biases. The table is also written as Markdown to <out>.md.

    python -m omwell.benchmark --cores 2 [--stages build,unit] [--out build/benchmark_2cores]
    make benchmark CORES=2 [STAGES=build,unit]

Run it on a built tree whose extractions are cached in build/pex (after `make test`): the
extraction stage extracts into a folder of its own, the test stages find build/pex as
`make test` leaves it.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Stage:
    paths: tuple[str, ...]  # its test files and folders, from ROOT
    unit: str  # what its cost grows with: a key of unit_counts(), or "test"


# The test stages in the order the benchmark runs them; tests/conftest.py sums the time of
# `make test` per stage from this map too.
STAGES = {
    "unit": Stage(("tests/unit",), "test"),
    # the damaged copies are items of the same once-per-session DRC and LVS runs
    "DRC and LVS": Stage(("tests/cells/test_drc_lvs.py", "tests/cells/test_damage.py"), "cell"),
    "views": Stage(("tests/cells/test_views.py", "tests/cells/test_aims.py"), "cell"),
    "extracted function and DC": Stage(("tests/cells/test_extracted_function.py",
                                        "tests/cells/test_extracted_dc.py"), "logic cell x corner x bias"),
    "canonical netlists": Stage(("tests/cells/test_canonical_netlist.py",), "cell with devices"),
    "sense latch": Stage(("tests/cells/test_senselatch.py",), "corner x bias"),
    "Liberty in OpenSTA and spot checks": Stage(("tests/cells/test_liberty.py", "tests/cells/test_held.py"), "logic cell"),
    "Liberty arcs (independent)": Stage(("tests/independent/test_arcs.py",), "logic cell x corner x bias"),
    "Liberty limits (independent)": Stage(("tests/independent/test_limits.py",), "logic cell x corner x bias"),
    "Liberty between points (independent)": Stage(("tests/independent/test_interp.py",
                                                    "tests/independent/test_driven.py"), "logic cell"),
    "proof": Stage(("tests/cells/test_proof.py",), "run"),
    "block": Stage(("tests/block",), "run"),
    "Liberty regeneration": Stage(("tests/cells/test_regenerate.py",), "logic cell x corner x bias"),
}
# the stages before the tests, each a command of its own
TOOL_STAGES = {"build": "cell", "extraction": "cell with devices"}
REGENERATION = "Liberty regeneration"
# the next release: a fast corner and reverse bias, 3 corners x 3 biases
NEXT_CASES = 9


def stage_of(nodeid: str) -> str:
    path = nodeid.partition("::")[0]
    for name, stage in STAGES.items():
        if any(path == p or path.startswith(p + "/") for p in stage.paths):
            return name
    return "other"


def unit_counts() -> dict[str, int]:
    from . import build, extract, liberty, sim

    cases = len(sim.CORNERS) * len(sim.BIASES)
    logic = len(liberty.logic_cells())
    return {"cell": len(build.cell_names()), "cell with devices": len(extract.cells_with_devices()),
            "logic cell": logic, "logic cell x corner x bias": logic * cases, "corner x bias": cases, "run": 1}


def extract_every_cell(out: Path, jobs: int) -> None:
    """`python -m omwell.extract` into a folder of its own, on `jobs` threads."""
    from . import extract

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda cell: extract.extract(cell, out), extract.cells_with_devices()))


def command(stage: str, cores: int, out: Path) -> list[str]:
    """The stage's command; the build and the extraction start from empty folders in out."""
    py = sys.executable
    if stage == "build":
        shutil.rmtree(out / "build", ignore_errors=True)
        return [py, "-m", "omwell.build", "--jobs", str(cores), "--out", str(out / "build"),
                "--lef-dir", str(out / "build" / "lef")]
    if stage == "extraction":
        shutil.rmtree(out / "pex", ignore_errors=True)
        return [py, "-c", "import sys; from pathlib import Path; from omwell.benchmark import extract_every_cell; "
                          "extract_every_cell(Path(sys.argv[1]), int(sys.argv[2]))", str(out / "pex"), str(cores)]
    return [py, "-m", "pytest", "-q", "-n", str(cores), "--dist", "loadgroup", *STAGES[stage].paths]


def timed(cmd: list[str], log: Path) -> tuple[float, float, int]:
    """Wall seconds, CPU seconds of every child process (the stages run one at a time, so
    the children's usage before and after is this command's) and the exit code."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.run(cmd, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return wall, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, code


def tests_run(log: Path) -> int:
    """Passed and failed tests from pytest's closing line."""
    lines = [l for l in log.read_text().splitlines() if re.search(r"\d+ (passed|failed)", l)]
    return sum(int(n) for n in re.findall(r"(\d+) (?:passed|failed)", lines[-1])) if lines else 0


def pin(cores: int) -> list[int]:
    """The first `cores` of the cores this process may use (so `taskset -c 4,5` is kept);
    every stage inherits them, and nproc in it reports that many."""
    available = sorted(os.sched_getaffinity(0))
    if cores > len(available):
        sys.exit(f"error: {cores} cores asked, {len(available)} available")
    os.sched_setaffinity(0, available[:cores])
    return available[:cores]


def cpu_model() -> str:
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    return "unknown CPU"


def main(argv=None) -> int:
    names = [*TOOL_STAGES, *STAGES]
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cores", type=int, required=True)
    ap.add_argument("--stages", default=",".join(names), help="comma-separated, of: " + ", ".join(names))
    ap.add_argument("--out", type=Path, help="run folder (default build/benchmark_<N>cores)")
    args = ap.parse_args(argv)
    picked = [s.strip() for s in args.stages.split(",") if s.strip()]
    if unknown := [s for s in picked if s not in names]:
        ap.error(f"unknown stages {unknown}; known: {names}")
    out = args.out or ROOT / "build" / f"benchmark_{args.cores}cores"
    out.mkdir(parents=True, exist_ok=True)
    table = out.with_suffix(".md")
    cores = pin(args.cores)
    counts = unit_counts()

    lines = [f"Time per stage on {args.cores} cores ({cpu_model()}, `python -m omwell.benchmark "
             f"--cores {args.cores}`); CPU = user + sys of every process.", "",
             "| stage | wall (s) | CPU (s) | CPU / wall | unit | units | CPU per unit (s) |",
             "|---|---:|---:|---:|---|---:|---:|"]
    print(f"pinned to cores {','.join(map(str, cores))}; logs in {out}")
    print("\n".join(lines), flush=True)
    results: dict[str, tuple[float, float]] = {}  # stage: wall and CPU seconds
    failed = False
    for stage in [s for s in names if s in picked]:
        log = out / (re.sub(r"\W+", "_", stage).strip("_") + ".log")
        wall, cpu, code = timed(command(stage, args.cores, out), log)
        unit = TOOL_STAGES.get(stage) or STAGES[stage].unit
        units = tests_run(log) if unit == "test" else counts[unit]
        results[stage] = wall, cpu
        failed |= code != 0
        name = stage if code == 0 else f"{stage} (FAILED, exit {code}: {log.name})"
        lines.append(f"| {name} | {wall:.0f} | {cpu:.0f} | {cpu / wall:.1f} | {unit} | {units} "
                     f"| {cpu / max(units, 1):.1f} |")
        print(lines[-1], flush=True)
        table.write_text("\n".join(lines) + "\n")
    wall, cpu = (sum(r[k] for r in results.values()) for k in (0, 1))
    tail = [f"| total | {wall:.0f} | {cpu:.0f} | {cpu / max(wall, 1e-9):.1f} | | | |"]
    if REGENERATION in results:
        per_case = results[REGENERATION][1] / counts["logic cell x corner x bias"]
        cells = counts["logic cell"]
        tail += ["", f"Projection: the Liberty characterization of {cells} cells x {NEXT_CASES} corner-bias cases "
                     f"(3 corners x 3 biases) at {per_case:.1f} CPU s per cell x corner x bias, on {args.cores} "
                     f"cores: {per_case * cells * NEXT_CASES / args.cores / 60:.0f} min."]
    print("\n".join(tail))
    lines += tail
    table.write_text("\n".join(lines) + "\n")
    print(f"wrote {table}")
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
