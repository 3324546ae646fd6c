"""The kit's DRC and LVS on every Omwell cell, on rows and on the abutment array
(needs `make build`)."""
import os
from pathlib import Path

import klayout.db as kdb
import pytest

from omwell import build, checks

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "gds"
NETLISTS = ROOT / "build" / "cdl"
RUNS = ROOT / "build" / "checks"
CELLS = build.cell_names()
DEVICELESS = [c for c in CELLS if c in ("omw_tap", "omw_end") or c.startswith("omw_fill_")]
WITH_DEVICES = [c for c in CELLS if c not in DEVICELESS]
ROW_CELLS = [c for c in CELLS if c not in ("omw_tap", "omw_end")]


@pytest.fixture(scope="module", autouse=True)
def built():
    missing = [c for c in CELLS if not (GDS / f"{c}.gds").exists()]
    if missing:
        pytest.fail(f"run `make build` first: no layout for {', '.join(missing)}")


def drc_clean(gds: Path, top: str, run: Path) -> None:
    faults = checks.run_drc(gds, top, run)
    assert faults == {}, f"kit DRC on {top}: {faults}; see {run}"


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_drc_cell_between_taps(cell):
    """END | TAP | cell | TAP | END, and the same row flipped above it."""
    row = ["omw_end", "omw_tap", cell, "omw_tap", "omw_end"]
    run = RUNS / f"drc_{cell}"
    gds = checks.make_layout(GDS, f"row_{cell}", [row, row], run / f"row_{cell}.gds")
    drc_clean(gds, f"row_{cell}", run / "drc")


def test_drc_foundation_array():
    """Three rows END|TAP|INV|TAP|END, the middle one flipped."""
    row = ["omw_end", "omw_tap", "omw_inv_1", "omw_tap", "omw_end"]
    run = RUNS / "foundation_array"
    gds = checks.make_layout(GDS, "test_array", [row] * 3, run / "test_array.gds")
    drc_clean(gds, "test_array", run / "drc")


@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_lvs_matches_hand_written_cdl(cell):
    run = RUNS / f"lvs_{cell}"
    gds = checks.lvs_wrapper(GDS, cell, run / f"{cell}.gds")
    match, _ = checks.run_lvs(gds, NETLISTS / f"{cell}.cdl", cell, run)
    assert match, f"LVS of {cell} does not match; see {run}"
    extracted = next(run.glob("*_extracted.cir")).read_text()
    nmos = [line for line in extracted.splitlines() if "sg13_lv_nmos" in line]
    # every NMOS body on VPW, a net of its own (not merged with VSS or the substrate)
    assert nmos and all(line.split()[4] == "VPW" for line in nmos), extracted


@pytest.mark.parametrize("cell", DEVICELESS)
def test_lvs_deviceless_cell_beside_an_inverter(cell):
    """A cell without transistors sits in the row of an inverter, which must still match."""
    run = RUNS / f"lvs_{cell}"
    names = ["omw_end", "omw_tap", cell, "omw_inv_1", "omw_tap", "omw_end"]
    gds = checks.lvs_wrapper(GDS, "omw_inv_1", run / "omw_inv_1.gds", names=names)
    assert checks.run_lvs(gds, NETLISTS / "omw_inv_1.cdl", "omw_inv_1", run)[0]


def test_lvs_tap_ties_the_wells():
    """END | TAP | INV | END: the one tap alone brings VPW and VNW to the wells."""
    run = RUNS / "lvs_one_tap"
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


def test_array_of_every_cell_drc_and_flat_lvs():
    """Every two row cells side by side somewhere (a pair walk over 14 rows), the rows
    alternately flipped so that cells also meet cells above and below."""
    widths = {}
    for c in ROW_CELLS:
        lay = kdb.Layout()
        lay.read(str(GDS / f"{c}.gds"))
        widths[c] = lay.top_cell().bbox_per_layer(lay.layer(189, 4)).width()
    rows = checks.array_rows(ROW_CELLS, widths)
    run = RUNS / "array"
    hier = checks.make_layout(GDS, "omw_array", rows, run / "hier" / "omw_array.gds")
    drc_clean(hier, "omw_array", run / "drc")
    gds = checks.array_layout(GDS, rows, run / "lvs" / "omw_array.gds")
    netlist = checks.array_netlist(NETLISTS, rows, run / "lvs" / "omw_array.cdl")
    match, _ = checks.run_lvs(gds, netlist, "omw_array", run / "lvs")
    assert match, f"flat LVS of the array does not match; see {run / 'lvs'}"
