import sys
import time
from pathlib import Path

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


def pytest_runtest_logreport(report):
    stage = stage_of(report.nodeid)
    _durations[stage] = _durations.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_sep("-", "time per stage (test seconds, summed over parallel workers)")
    for stage, seconds in sorted(_durations.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{stage:38s} {seconds:8.1f} s")
    terminalreporter.write_line(f"{'wall time of the suite':38s} {time.monotonic() - _start:8.1f} s")
