"""The project's aims beside the kit, judged in every run: a cell above its aim fails here
and is a row of docs/unmet.md (omwell.unmet checks the row's value against this run's)."""
import pytest

from omwell import report

RATIOS = report.ratios()


@pytest.mark.parametrize("cell", sorted(RATIOS))
def test_area_within_the_aim_beside_the_kit(cell, measured):
    kit, ratio = RATIOS[cell]
    measured(f"area-{cell}", f"{ratio:.2f}")
    assert ratio <= report.AREA_AIM, f"{cell}: {ratio:.2f} x the area of {kit} (aim: at most {report.AREA_AIM})"
