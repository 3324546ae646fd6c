import json
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# the stages of the time summary, the same as python -m omwell.benchmark times
from omwell.benchmark import stage_of  # noqa: E402

_durations: dict[str, float] = {}
_start = time.monotonic()
# the longest: the Liberty regeneration (its own pool of nproc ngspice runs), then the block
FIRST = ("test_regenerate.py::test_liberty_regenerates_byte_for_byte", "test_block.py::")


def pytest_collection_modifyitems(items):
    """The longest tests go first, so that xdist starts them at once and the others fill
    in around them."""
    def rank(item):
        return next((k for k, key in enumerate(FIRST) if key in item.nodeid), len(FIRST))
    items.sort(key=rank)


# each test's outcome and the values it measured for rows of docs/unmet.md, for
# `python -m omwell.unmet check` (.ci/run): the controller gathers every worker's reports
_outcomes: dict[str, dict] = {}
UNMET_RUN = Path(os.environ.get("OMWELL_UNMET_RUN", ROOT / "build" / "unmet" / "run.json"))


@pytest.fixture
def measured(record_property):
    """measured(row, value): the value this test measured for a row of docs/unmet.md,
    recorded before the test judges it."""
    def record(row: str, value: str) -> None:
        record_property("unmet", json.dumps([row, value]))
    return record


def pytest_runtest_logreport(report):
    stage = stage_of(report.nodeid)
    _durations[stage] = _durations.get(stage, 0.0) + report.duration
    # xdist's loadgroup appends "@group" to a grouped test's id; the list names the test
    nodeid = report.nodeid.rsplit("@", 1)[0] if "@" in report.nodeid.rpartition("::")[2] else report.nodeid
    test = _outcomes.setdefault(nodeid, {"outcome": "passed", "measured": {}})
    if report.failed or (report.skipped and test["outcome"] == "passed"):
        test["outcome"] = "failed" if report.failed else "skipped"
    for key, value in report.user_properties:
        if key == "unmet":
            row, val = json.loads(value)
            test["measured"][row] = val


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Nothing is skipped: a test that skips itself at run time fails, naming why."""
    outcome = yield
    report = outcome.get_result()
    if report.skipped:
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid}: skipped ({report.longrepr}); nothing in this suite may skip"


def pytest_collectreport(report):
    if report.failed:  # a module that cannot be collected runs none of its tests
        _outcomes[report.nodeid] = {"outcome": "failed", "measured": {}}


def pytest_sessionfinish(session, exitstatus):
    if hasattr(session.config, "workerinput"):
        return  # an xdist worker: the controller writes the run
    UNMET_RUN.parent.mkdir(parents=True, exist_ok=True)
    tmp = UNMET_RUN.with_suffix(".tmp")
    run = {"exitstatus": int(exitstatus), "tests": _outcomes}
    tmp.write_text(json.dumps(run, indent=1, sort_keys=True) + "\n")
    tmp.replace(UNMET_RUN)


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_sep("-", "time per stage (test seconds, summed over parallel workers)")
    for stage, seconds in sorted(_durations.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{stage:38s} {seconds:8.1f} s")
    terminalreporter.write_line(f"{'wall time of the suite':38s} {time.monotonic() - _start:8.1f} s")
