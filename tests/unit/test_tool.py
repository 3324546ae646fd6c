"""The one way to run an outside tool: a stalled tool and everything it started are killed
at its hang guard, with an error naming the command and its log, and it is not run again;
stdin is never the caller's. Every hang guard and every bound on work is named in
omwell/bounds.py, and ngspice runs are bounded by counts."""
import ast
import inspect
import os
import time
from pathlib import Path

import pytest

from omwell import bounds, converter, proof, route, sim, switchsim, tool

ROOT = Path(__file__).resolve().parent.parent.parent


def test_stalled_tool_and_its_children_are_killed(tmp_path):
    pidfile = tmp_path / "child.pid"
    t0 = time.monotonic()
    with pytest.raises(tool.ToolTimeout, match="did not finish within its hang guard of 2 s"):
        tool.run(["sh", "-c", f"sleep 300 & echo $! > {pidfile}; wait"], 2, log=tmp_path / "log")
    assert time.monotonic() - t0 < 30
    child = int(pidfile.read_text())
    time.sleep(0.2)
    assert not os.path.exists(f"/proc/{child}") or "Z" in open(f"/proc/{child}/stat").read().split()[2]
    assert "killed by its hang guard after 2 s" in (tmp_path / "log").read_text()


def test_a_tool_that_stalls_once_fails_naming_its_command_and_is_not_run_again(tmp_path):
    """A rerun after a stall would hide the fault: one start, one failure."""
    starts, log = tmp_path / "starts", tmp_path / "stall.log"
    cmd = ["sh", "-c", f"echo started >> {starts}; sleep 300", "stalling-tool"]
    with pytest.raises(tool.ToolTimeout) as failure:
        tool.run(cmd, 1, log=log)
    assert starts.read_text() == "started\n"
    message = str(failure.value)
    assert f"echo started >> {starts}; sleep 300" in message and "stalling-tool" in message
    assert str(log) in message and "not run again" in message
    assert "retries" not in inspect.signature(tool.run).parameters


def test_output_log_and_stdin(tmp_path):
    proc = tool.run(["sh", "-c", "cat; echo out; echo err >&2; exit 3"], 10, log=tmp_path / "log")
    assert proc.returncode == 3 and proc.stdout == "out\n" and proc.stderr == "err\n"
    assert (tmp_path / "log").read_text() == "out\nerr\n"


# --- every hang guard and every count in omwell/bounds.py --------------------------------

# but bounds.py, tool.py (which hands its hang_s on to subprocess) and this file (the tests
# of the guard itself pass small guards of their own)
SOURCES = sorted(p for p in [*ROOT.glob("omwell/*.py"), *ROOT.glob("tests/**/*.py")]
                 if p.relative_to(ROOT).as_posix() not in ("omwell/bounds.py", "omwell/tool.py")
                 and p != Path(__file__).resolve())
# a file whose guards are not yet named in bounds.py would be listed here (and fail once fixed)
PENDING: dict[str, str] = {}


def _guards(tree: ast.AST):
    """(line, expression) of every time limit given to a tool: tool.run's second argument,
    any timeout= or hang_s=, and a module-level number named like a time limit."""
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            func = node.func
            if (isinstance(func, ast.Attribute) and func.attr == "run" and isinstance(func.value, ast.Name)
                    and func.value.id == "tool" and len(node.args) > 1):
                yield node.lineno, node.args[1]
            for kw in node.keywords:
                if kw.arg in ("timeout", "hang_s"):
                    yield node.lineno, kw.value
    for node in getattr(tree, "body", []):
        if (isinstance(node, ast.Assign) and isinstance(node.value, ast.Constant)
                and isinstance(node.value.value, (int, float))):
            for target in node.targets:
                if isinstance(target, ast.Name) and any(w in target.id for w in ("TIMEOUT", "HANG", "SECONDS_LIMIT")):
                    yield node.lineno, node.value


def _named_in_bounds(expr: ast.AST) -> bool:
    return (isinstance(expr, ast.Attribute) and isinstance(expr.value, ast.Name) and expr.value.id == "bounds"
            and isinstance(getattr(bounds, expr.attr, None), (int, float)))


@pytest.mark.parametrize("path", SOURCES, ids=lambda p: p.relative_to(ROOT).as_posix())
def test_every_hang_guard_is_named_in_bounds(path):
    tree = ast.parse(path.read_text(), str(path))
    loose = [f"{path.relative_to(ROOT)}:{line}: {ast.unparse(expr)}" for line, expr in _guards(tree)
             if not _named_in_bounds(expr)]
    pending = PENDING.get(path.relative_to(ROOT).as_posix())
    if pending:
        assert loose, f"{path.relative_to(ROOT)} names its guards in bounds.py now: take it off PENDING"
    else:
        assert not loose, "a time limit not named in omwell/bounds.py:\n" + "\n".join(loose)


def test_the_runs_of_ngspice_take_no_time_limit_of_their_own():
    for func in (sim.run, sim.run_deck):
        assert not {"timeout", "hang_s"} & set(inspect.signature(func).parameters), func.__name__


def test_the_counts_of_searches_come_from_bounds():
    assert inspect.signature(proof.highest_toggle).parameters["steps"].default == bounds.TOGGLE_BISECTIONS
    assert inspect.signature(route.Router.route).parameters["iterations"].default == bounds.ROUTE_ROUNDS
    assert inspect.signature(switchsim.settle).parameters["limit"].default == bounds.SWITCH_SIM_PASSES
    for module, names in ((route, ("ROUTE_STALL_ROUNDS", "ROUTE_SHAPE_PASSES")),
                          (converter, ("COLUMN_SEARCH_STEPS", "ORDER_ROUNDS"))):
        text = inspect.getsource(module)
        assert all(f"bounds.{n}" in text for n in names), (module.__name__, names)


def test_the_counts_read_under_names_of_their_own_come_from_bounds():
    """The characterizer's and the independent bench's counts, under the names those modules use."""
    from omwell import sequential, tables
    assert "MAX_RUNS = bounds.CONSTRAINT_SEARCH_RUNS" in inspect.getsource(sequential)
    assert "LIMIT_ITERATIONS = bounds.LIMIT_SECANT_STEPS" in inspect.getsource(tables)
    assert sequential.MAX_RUNS == bounds.CONSTRAINT_SEARCH_RUNS
    assert tables.LIMIT_ITERATIONS == bounds.LIMIT_SECANT_STEPS
    bench = ast.parse((ROOT / "tests" / "independent" / "bench.py").read_text())
    driven = [ast.unparse(n.value) for n in bench.body if isinstance(n, ast.Assign)
              and any(isinstance(t, ast.Name) and t.id == "DRIVEN_ITERATIONS" for t in n.targets)]
    assert driven == ["bounds.DRIVEN_SECANT_STEPS"]


# the modules that read a clock, each for a report of seconds only (no result depends on it)
CLOCK_READERS = {
    "benchmark.py": "each stage of the suite timed",
    "block.py": "the flow's wall time in docs/block.md",
    "build.py": "the build's time, printed",
    "liberty.py": "the seconds per task, for the profile",
}


def test_only_the_reports_read_a_clock():
    readers = set()
    for path in ROOT.glob("omwell/*.py"):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if (isinstance(node, ast.Import) and any(a.name == "time" for a in node.names)) or \
                    (isinstance(node, ast.ImportFrom) and node.module == "time"):
                readers.add(path.name)
    assert readers == set(CLOCK_READERS)


# --- ngspice: a transient's time points bounded by a count --------------------------------

def test_every_deck_header_states_the_newton_bound():
    head = sim.header(sim.CORNERS[0], sim.BIASES[0])
    assert f".option itl4={bounds.NGSPICE_NEWTON_PER_POINT}" in head


def test_a_deck_of_dot_commands_is_bounded_in_time_points():
    deck = "* rc\nR1 a 0 1k\n.tran 10p 2n\n.meas tran x find v(a) at=1n\n.end\n"
    points = bounds.NGSPICE_POINTS_PER_TMAX * 200  # 2 ns in steps of at most 10 ps
    assert sim.point_bound(deck) == points
    assert sim.bounded(deck).endswith(f".control\nstop after {points}\nrun\nquit\n.endc\n.end\n")
    assert sim.point_bound("* x\n.tran 1p 14n uic\n.end\n") == bounds.NGSPICE_POINTS_PER_TMAX * 14000
    assert sim.point_bound("* x\n.tran 1n 10n\n.end\n") == bounds.NGSPICE_POINTS_PER_TMAX * 50  # tmax <= span / 50
    control = "* c\nR1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n"
    assert sim.point_bound(control) is None and sim.bounded(control) == control


RC = ("* rc\nV1 in 0 PWL(0 0 1n 0 1.05n 1)\nR1 in out 1k\nC1 out 0 1p\n.tran 10p 4n\n"
      ".meas tran vout find v(out) at=2n\n.end\n")


def test_a_run_within_its_bound_measures_as_without_it(tmp_path):
    found = sim.run(RC, tmp_path, "rc")
    assert 0.60 < found["vout"] < 0.64  # 1 - exp(-1) about 1 ns after the step
    assert "stop after" in (tmp_path / "rc.sp").read_text()


def test_a_run_past_its_bound_of_time_points_fails_naming_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(bounds, "NGSPICE_POINTS_PER_TMAX", 0.5)  # half the points the run takes
    with pytest.raises(RuntimeError, match=r"reached the bound of 200 time points .*rc_short\.sp: see rc_short\.log"):
        sim.run(RC, tmp_path, "rc_short")


RC_CONTROL = """* RC step, its transient from its own .control section
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
{lines}
echo "DONE $&vout"
.endc
.end
"""


def _rc(tmp_path, lines):
    text = "\n".join(lines + ["let vout = v(out)[length(v(out)) - 1]"])
    return sim.run_deck(RC_CONTROL.format(lines=text), tmp_path, "rc")


def test_a_control_tran_within_its_bound_runs_and_a_stop_when_is_not_the_bound(tmp_path):
    out = _rc(tmp_path, ["stop when v(out) > 0.5"] + sim.control_tran(10e-12, 4e-9))
    assert "DONE" in out


def test_a_control_tran_past_its_bound_fails_naming_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(bounds, "NGSPICE_POINTS_PER_TMAX", 0.2)  # a fifth of the points the run needs
    with pytest.raises(RuntimeError, match=r"reached the bound of \d+ time points .*rc\.sp"):
        _rc(tmp_path, sim.control_tran(10e-12, 4e-9))


def test_a_control_tran_under_error_control_takes_its_bound_from_the_stated_step():
    """A tmax above the step (ngspice's own step control, as the table sweeps run) takes the
    bound of a run at the stated `bound` step, not of its tmax."""
    lines = sim.control_tran(2e-12, 4e-9, 0.0, 100e-12, bound=2e-12)
    assert lines[:2] == [f"stop after {bounds.NGSPICE_POINTS_PER_TMAX * 2000}", "tran 2e-12 4e-09 0 1e-10"]
    # without it, the tmax's (at most span / 50: 80 ps)
    assert sim.control_tran(2e-12, 4e-9, 0.0, 100e-12)[0] == f"stop after {bounds.NGSPICE_POINTS_PER_TMAX * 50}"


def test_a_control_tran_under_error_control_past_its_bound_fails(tmp_path, monkeypatch):
    """The RC step under the error control runs within the bound of its stated step, and
    fails naming its deck past it (a hundredth of the points allowed: 4 for 4 ns at 10 ps)."""
    assert "DONE" in _rc(tmp_path, sim.control_tran(10e-12, 4e-9, 0.0, 80e-12, bound=10e-12))
    monkeypatch.setattr(bounds, "NGSPICE_POINTS_PER_TMAX", 0.01)
    with pytest.raises(RuntimeError, match=r"reached the bound of 4 time points .*rc\.sp"):
        _rc(tmp_path, sim.control_tran(10e-12, 4e-9, 0.0, 80e-12, bound=10e-12))
