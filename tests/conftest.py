import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# Stage of each test file, for the time summary at the end of `make test`.
STAGES = {
    "test_cdl.py": "unit", "test_converter.py": "unit", "test_functions.py": "unit",
    "test_drc_lvs.py": "DRC and LVS", "test_views.py": "views",
    "test_extracted_function.py": "extraction and functional", "test_extracted_dc.py": "extraction and functional",
    "test_proof.py": "proof", "test_damage.py": "damage", "test_liberty.py": "Liberty",
    "test_block.py": "block",
    "test_regenerate.py": "Liberty regeneration",
}
_durations: dict[str, float] = {}
FIRST = "test_regenerate.py::test_liberty_regenerates_byte_for_byte"


def pytest_collection_modifyitems(items):
    """The Liberty regeneration (about ten minutes on its own pool of nproc ngspice runs)
    goes first, so that xdist starts it at once and the other tests fill in around it."""
    items.sort(key=lambda item: not item.nodeid.endswith(FIRST))


def pytest_runtest_logreport(report):
    stage = STAGES.get(report.nodeid.split("::")[0].rsplit("/", 1)[-1], "other")
    _durations[stage] = _durations.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    terminalreporter.write_sep("-", "time per stage (test seconds, summed over parallel workers)")
    for stage, seconds in sorted(_durations.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{stage:28s} {seconds:8.1f} s")
