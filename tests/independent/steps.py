"""The benches' own accuracy: every bench of a few cells run twice, at its own steps and at a
fixed fine step (bench.FIXED_STEP), and each measured value compared (not a test: a study,
run by hand; README.md, "Steps").

    python tests/independent/steps.py [--file omwell_tt_zero] [--reference 0.25e-12]
        [--reference-caps 1e-12] [--jobs 3] [--runs /tmp/omwell-steps]
        [--tests arcs,caps,interp,limits,driven] [cells ...]

Per cell, test and quantity: the largest difference (relative to the reference) and the
number of values compared; the CPU seconds of the ngspice runs of both. Each (test, cell)
result is kept in the runs folder (results.pickle) and not run again. The pin capacitances'
reference is 1 ps (at 0.25 ps the flip-flop's deck passes ngspice's hang guard; 2.5 ps came
within 0.006 % of 1 ps)."""
from __future__ import annotations

import argparse
import pickle
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent.parent)]

import arcset  # noqa: E402
import bench  # noqa: E402
import test_arcs  # noqa: E402
import test_driven  # noqa: E402
import test_interp  # noqa: E402
import test_limits  # noqa: E402

CELLS = ["omw_inv_4", "omw_buf_8", "omw_nand2_1", "omw_dfrtp_1"]
TESTS = ("arcs", "caps", "interp", "limits", "driven")


def _arcs(name, cell):
    if cell not in test_arcs.COMBINATIONAL:
        return {}
    out = {}
    for case, result in test_arcs._arc_sims(name, cell):
        for edge, (_, delay, trans) in result.items():
            key = (case[0], case[1], case[5], case[6], case[7], edge)
            out[("delay",) + key] = delay
            out[("transition",) + key] = trans
    return out


def _caps(name, cell):
    if cell not in test_arcs.WITH_INPUTS:
        return {}
    return {("cap", s["pin"], s["edge"], tuple(sorted(s["levels"].items())), s["written"]): s["cap"]
            for s in test_arcs._cap_sims(name, cell)}


def _interp(name, cell):
    if cell not in test_interp.CELLS:
        return {}
    out = {}
    for arc, label, slew, load, m in test_interp._interp_sims(name, cell):
        out[("delay", arc, label, slew, load)] = m["delay"]
        out[("transition", arc, label, slew, load)] = m["transition"]
    return out


def _limits(name, cell):
    if cell not in test_limits.CELLS:
        return {}
    lib = arcset.reading(arcset.LIBS[name].read_text())
    group = arcset.cells(lib)[cell]
    out = {}
    for o in arcset.arcs_into(cell, group):
        pin = group.get_groups("pin", o)[0]
        mt = pin["max_transition"]
        mt = float(arcset._s(mt)) if mt is not None else float(arcset._s(lib["default_max_transition"]))
        cap = float(arcset._s(pin["max_capacitance"]))
        rows = test_limits._limit_sims(name, cell, o, mt * 1e-9, cap * 1e-12)
        for arc, label, m in rows:
            out[("transition", arc, label)] = m["transition"]
        out[("worst transition", o)] = max(m["transition"] for _, _, m in rows)
    return out


def _driven(name, cell):
    if cell not in test_driven.CELLS:
        return {}
    out = {}
    for arc, label, n, target, load, drive, cx, reached, m in test_driven._driven(name, cell):
        out[("delay", arc, label, n)] = m["delay"]
        out[("transition", arc, label, n)] = m["transition"]
        out[("slew reached", arc, label, n)] = reached
    return out


RUN = {"arcs": _arcs, "caps": _caps, "interp": _interp, "limits": _limits, "driven": _driven}


def _clear():
    for f in (test_arcs._arc_sims, test_arcs.point_sims, test_arcs._cap_sims, test_interp._interp_sims,
              test_limits._limit_sims, test_driven._driven, test_driven._shaped):
        f.cache_clear()


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


_LOCK = threading.Lock()


def _all(name, cells, tests, jobs, runs: Path, step, caps_step):
    """{(test, cell): {key: value}} and the CPU seconds of the ngspice runs (of this call)."""
    runs.mkdir(parents=True, exist_ok=True)
    store = runs / "results.pickle"
    kept = pickle.loads(store.read_bytes()) if store.exists() else {}
    work = [(t, c) for c in cells for t in tests if (name, t, c) not in kept]
    cpu = _cpu()
    for steps, todo in ((step, [w for w in work if w[0] != "caps"]), (caps_step, [w for w in work if w[0] == "caps"])):
        bench.FIXED_STEP = steps
        bench.RUNS = arcset.RUNS = test_arcs.RUNS = runs
        _clear()

        def one(tc):
            found = RUN[tc[0]](name, tc[1])
            with _LOCK:
                kept[(name,) + tc] = found
                store.write_bytes(pickle.dumps(kept))
            return found

        with ThreadPoolExecutor(jobs) as pool:
            list(pool.map(one, todo))
    return {(t, c): kept[(name, t, c)] for c in cells for t in tests}, _cpu() - cpu


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", default=CELLS)
    ap.add_argument("--file", default="omwell_tt_zero")
    ap.add_argument("--reference", type=float, default=0.25e-12, help="the fixed reference step, s")
    ap.add_argument("--reference-caps", type=float, default=1e-12, help="the pin capacitances' one, s")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--runs", type=Path, default=Path("/tmp/omwell-steps"))
    ap.add_argument("--tests", default=",".join(TESTS))
    args = ap.parse_args(argv)
    tests = [t for t in args.tests.split(",") if t]
    own, own_cpu = _all(args.file, args.cells, tests, args.jobs, args.runs / "own", None, None)
    ref, ref_cpu = _all(args.file, args.cells, tests, args.jobs, args.runs / "reference", args.reference,
                        args.reference_caps)
    print(f"{args.file}: own steps against a fixed {args.reference * 1e12:g} ps step (pin capacitances "
          f"{args.reference_caps * 1e12:g} ps; ngspice CPU of this run: own {own_cpu:.0f} s, reference "
          f"{ref_cpu:.0f} s)")
    print("| cell | test | quantity | values | largest difference (%) | at |")
    print("|---|---|---|---|---|---|")
    for (test, cell), values in own.items():
        refs = ref[(test, cell)]
        if set(values) != set(refs):
            raise RuntimeError(f"{test} {cell}: the runs measured different cases")
        by_q: dict[str, list] = {}
        for key, value in values.items():
            by_q.setdefault(key[0], []).append(((value - refs[key]) / refs[key], key))
        for q, diffs in by_q.items():
            worst = max(diffs, key=lambda d: abs(d[0]))
            where = " ".join(str(x) for x in worst[1][1:])[:70]
            print(f"| {cell} | {test} | {q} | {len(diffs)} | {worst[0] * 100:+.3f} | {where} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
