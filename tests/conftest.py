import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# Stage of each test file, for the time summary at the end of `make test`.
STAGES = {
    "test_cdl.py": "unit", "test_converter.py": "unit", "test_functions.py": "unit", "test_tool.py": "unit",
    "test_function_arcs.py": "unit", "test_arcs.py": "Liberty arcs (independent)",
    "test_drc_lvs.py": "DRC and LVS (array)", "test_views.py": "views",
    "test_extracted_function.py": "extraction and functional", "test_extracted_dc.py": "extraction and functional",
    "test_proof.py": "proof", "test_damage.py": "damage", "test_liberty.py": "Liberty",
    "test_block.py": "block",
    "test_regenerate.py": "Liberty regeneration",
}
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


def stage_of(nodeid: str) -> str:
    path, _, name = nodeid.partition("::")
    stage = STAGES.get(path.rsplit("/", 1)[-1], "other")
    if stage == "DRC and LVS (array)" and name.startswith(("test_drc", "test_lvs")):
        stage = "DRC" if name.startswith("test_drc") else "LVS"
    return stage


def pytest_runtest_logreport(report):
    stage = stage_of(report.nodeid)
    _durations[stage] = _durations.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_sep("-", "time per stage (test seconds, summed over parallel workers)")
    for stage, seconds in sorted(_durations.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{stage:28s} {seconds:8.1f} s")
    terminalreporter.write_line(f"{'wall time of the suite':28s} {time.monotonic() - _start:8.1f} s")
