"""The kit's DRC and LVS on Omwell cells, rows and arrays (needs `make build`)."""
from pathlib import Path

import klayout.db as kdb
import pytest

from omwell import build, checks

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "gds"
NETLISTS = ROOT / "build" / "cdl"
RUNS = ROOT / "build" / "checks"
FRAME_CELLS = ("omw_tap", "omw_end")
LOGIC_CELLS = [p.stem for p in build.cell_sources() if p.stem not in FRAME_CELLS]
TEST_ROW = ["omw_end", "omw_tap", "omw_inv_1", "omw_tap", "omw_end"]


@pytest.fixture(scope="module", autouse=True)
def built():
    missing = [p.stem for p in build.cell_sources() if not (GDS / f"{p.stem}.gds").exists()]
    if missing:
        pytest.fail(f"run `make build` first: no layout for {', '.join(missing)}")


def test_drc_row_end_tap_inv_tap_end():
    gds = checks.make_layout(GDS, "test_row", [TEST_ROW], RUNS / "row" / "test_row.gds")
    assert checks.run_drc(gds, "test_row", RUNS / "row" / "drc") == {}


def test_drc_three_rows_middle_flipped():
    gds = checks.make_layout(GDS, "test_array", [TEST_ROW] * 3, RUNS / "array" / "test_array.gds")
    assert checks.run_drc(gds, "test_array", RUNS / "array" / "drc") == {}


@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_lvs_matches_hand_written_cdl(cell):
    run = RUNS / f"lvs_{cell}"
    gds = checks.lvs_wrapper(GDS, cell, run / f"{cell}.gds")
    match, log = checks.run_lvs(gds, NETLISTS / f"{cell}.cdl", cell, run)
    assert match, f"LVS of {cell} does not match; see {run}"
    extracted = next(run.glob("*_extracted.cir")).read_text()
    nmos = [line for line in extracted.splitlines() if "sg13_lv_nmos" in line]
    # every NMOS body on VPW, a net of its own (not merged with VSS or the substrate)
    assert nmos and all(line.split()[4] == "VPW" for line in nmos), extracted


def test_lvs_tap_ties_the_wells():
    """END | TAP | INV | END: the one tap alone brings VPW and VNW to the wells."""
    run = RUNS / "lvs_tap"
    gds = checks.lvs_wrapper(GDS, "omw_inv_1", run / "omw_inv_1.gds",
                             names=["omw_end", "omw_tap", "omw_inv_1", "omw_end"])
    assert checks.run_lvs(gds, NETLISTS / "omw_inv_1.cdl", "omw_inv_1", run)[0]


def test_lvs_fails_without_tap():
    run = RUNS / "lvs_no_tap"
    gds = checks.lvs_wrapper(GDS, "omw_inv_1", run / "omw_inv_1.gds",
                             names=["omw_end", "omw_inv_1", "omw_end"])
    assert not checks.run_lvs(gds, NETLISTS / "omw_inv_1.cdl", "omw_inv_1", run)[0]


def test_lvs_fails_with_broken_nwell_ring():
    """A gap in the left end cell's NWell column merges the p-well with the substrate."""
    run = RUNS / "lvs_broken_ring"
    gds = checks.lvs_wrapper(GDS, "omw_inv_1", run / "omw_inv_1.gds")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    nwell = top.shapes(layout.layer(31, 0))
    region = kdb.Region(nwell) - kdb.Region(kdb.Box(-10000, 500, 1300, 2100))
    nwell.clear()
    nwell.insert(region)
    layout.write(str(gds))
    match, _ = checks.run_lvs(gds, NETLISTS / "omw_inv_1.cdl", "omw_inv_1", run)
    assert not match
    extracted = next(run.glob("*_extracted.cir")).read_text()
    assert "VPW|VSS" in extracted  # the body merged with the substrate tie
