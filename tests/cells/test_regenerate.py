"""Regeneration is deterministic: the four Liberty files characterized again (every ngspice
run of `make lib`, on nproc cores) into build/lib_regen/ equal the committed lib/ files byte
for byte, and the datasheets written again from lib/ equal docs/cells/. The Liberty test is
put first in the run (tests/conftest.py) so that its ten minutes overlap the rest."""
import filecmp
import os
from pathlib import Path

from omwell import datasheet, liberty, report, sim, tool

ROOT = Path(__file__).resolve().parent.parent.parent
LIBERTY = [f"omwell_{c.name}_{b.name}.lib" for c in sim.CORNERS for b in sim.BIASES]
DATASHEETS = [f"{name}.md" for name in report.lef_sizes(ROOT / "lef" / "omwell.lef")]


def _differences(new: list[Path], committed: Path, pattern: str, expected: list[str]) -> list[str]:
    """What differs between the regenerated files and the committed ones; `expected` names
    every file there must be, so that nothing on both sides is never a pass."""
    old = sorted(p.name for p in committed.glob(pattern))
    names = sorted(p.name for p in new)
    faults = [f"{n}: expected, neither regenerated nor committed" for n in expected
              if n not in names and n not in old]
    faults += [f"{n}: not committed" for n in sorted(set(names) - set(old))]
    faults += [f"{n}: not regenerated" for n in sorted(set(old) - set(names))]
    faults += [f"{p.name}: differs from {committed / p.name}" for p in new
               if p.name in old and not filecmp.cmp(p, committed / p.name, shallow=False)]
    return faults


def test_liberty_regenerates_byte_for_byte():
    out = ROOT / "build" / "lib_regen"
    new = liberty.generate(out, jobs=tool.cores(), log=lambda *a: None)
    # the seconds per cell, corner and bias (CPU seconds when nothing else runs: make benchmark)
    (out / "profile.md").write_text(liberty.profile(liberty.TASK_SECONDS, tool.cores(), liberty.SEARCH_RUNS))
    assert _differences(new, ROOT / "lib", "omwell_*.lib", LIBERTY) == []


def test_datasheets_regenerate_from_the_committed_liberty(tmp_path):
    new = datasheet.write_all(tmp_path)
    assert _differences(new, ROOT / "docs" / "cells", "*.md", DATASHEETS) == []


def test_changed_datasheet_is_caught(tmp_path):
    new = datasheet.write_all(tmp_path)
    new[0].write_text(new[0].read_text().replace("|", "||", 1))
    assert _differences(new, ROOT / "docs" / "cells", "*.md", DATASHEETS) != []


def test_nothing_regenerated_and_nothing_committed_is_caught(tmp_path):
    assert _differences([], tmp_path, "*.lib", LIBERTY) == [f"{n}: expected, neither regenerated nor committed"
                                                           for n in LIBERTY]
