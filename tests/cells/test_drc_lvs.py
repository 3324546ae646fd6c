"""The kit's DRC and LVS on every Omwell cell, on rows and on the abutment array
(needs `make build`).

Each deck starts once for all the items here and in test_damage.py: every item is a cell of
one batch layout (checks.drc_batch, checks.lvs_batch, run once per session and shared by the
xdist workers), and each item's result is mapped back to its own test."""
import re
from pathlib import Path

import pytest

from omwell import build, checks

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "gds"
NETLISTS = ROOT / "build" / "cdl"
RUNS = ROOT / "build" / "checks"
DRC_RUN = RUNS / "batch_drc"
LVS_RUN = RUNS / "batch_lvs"
CELLS = build.cell_names()
DEVICELESS = [c for c in CELLS if c in checks.FRAME or c.startswith("omw_fill_")]
WITH_DEVICES = [c for c in CELLS if c not in DEVICELESS]
ROW_CELLS = [c for c in CELLS if c not in checks.FRAME]


@pytest.fixture(scope="module", autouse=True)
def built():
    missing = [c for c in CELLS if not (GDS / f"{c}.gds").exists()]
    if missing:
        pytest.fail(f"run `make build` first: no layout for {', '.join(missing)}")


@pytest.fixture(scope="module")
def drc(testrun_uid):
    return checks.drc_batch(GDS, CELLS, DRC_RUN, testrun_uid)


@pytest.fixture(scope="module")
def lvs(testrun_uid):
    return checks.lvs_batch(GDS, NETLISTS, CELLS, LVS_RUN, testrun_uid)


def drc_clean(drc, item: str) -> None:
    assert drc["items"][item] == {}, f"kit DRC on {item}: {drc['items'][item]}; see {DRC_RUN}"


def lvs_matches(lvs, item: str) -> dict:
    verdict = lvs["items"][item]
    assert not verdict["faults"], \
        f"LVS of {item} does not match: {'; '.join(verdict['faults'][:12])}; see {LVS_RUN}"
    return verdict


def body_nets(verdict: dict) -> set[frozenset[str]]:
    """The NMOS bodies' nets, each as the set of names joined in it ("VPW,VSS")."""
    return {frozenset(re.split(r"[,|]", net)) for net in verdict["nmos_bulks"]}


@pytest.mark.xdist_group("kit_drc")
@pytest.mark.parametrize("cell", ROW_CELLS)
def test_drc_cell_between_taps(drc, cell):
    """END | TAP | cell | TAP | END, and the same row flipped above it."""
    drc_clean(drc, f"row_{cell}")


@pytest.mark.xdist_group("kit_drc")
def test_drc_foundation_array(drc):
    """Three rows END|TAP|INV|TAP|END, the middle one flipped."""
    drc_clean(drc, "test_array")


@pytest.mark.xdist_group("kit_drc")
def test_drc_array_of_every_cell(drc):
    """Every two row cells side by side somewhere (a pair walk over 14 rows), the rows
    alternately flipped so that cells also meet cells above and below."""
    drc_clean(drc, "omw_array")


@pytest.mark.xdist_group("kit_drc")
def test_drc_batch_has_no_marker_outside_its_items(drc):
    """A marker in no item's box (or one that could not be placed) is never dropped."""
    assert drc["outside"] == [], f"kit DRC markers outside every item: {drc['outside']}; see {DRC_RUN}"


@pytest.mark.xdist_group("kit_lvs")
@pytest.mark.parametrize("cell", WITH_DEVICES)
def test_lvs_matches_hand_written_cdl(lvs, cell):
    verdict = lvs_matches(lvs, cell)
    # every NMOS body on VPW, a net of its own (not merged with VSS or the substrate)
    assert verdict["nmos_bulks"] and body_nets(verdict) == {frozenset({"VPW"})}, verdict["nmos_bulks"]


@pytest.mark.xdist_group("kit_lvs")
@pytest.mark.parametrize("cell", DEVICELESS)
def test_lvs_deviceless_cell_beside_an_inverter(lvs, cell):
    """A cell without transistors sits in the row of an inverter, which must still match."""
    lvs_matches(lvs, f"omw_inv_1__beside_{cell}")


@pytest.mark.xdist_group("kit_lvs")
def test_lvs_tap_ties_the_wells(lvs):
    """END | TAP | INV | END: the one tap alone brings VPW and VNW to the wells."""
    lvs_matches(lvs, "omw_inv_1__one_tap")


@pytest.mark.xdist_group("kit_lvs")
def test_lvs_fails_without_tap(lvs):
    """END | INV | END: the p-well floats, no NMOS body is on VPW."""
    verdict = lvs["items"]["omw_inv_1__no_tap"]
    # compared, not absent from the database (an absent item has faults and no bodies)
    assert verdict["status"] != "absent", verdict
    assert verdict["faults"], "LVS of END | INV | END matches"
    assert verdict["nmos_bulks"] and frozenset({"VPW"}) not in body_nets(verdict), verdict


@pytest.mark.xdist_group("kit_lvs")
def test_lvs_fails_with_broken_nwell_ring(lvs):
    """A gap in the left end cell's NWell column merges the p-well with the substrate."""
    verdict = lvs["items"]["omw_inv_1__broken_ring"]
    assert verdict["faults"], "LVS with a broken NWell ring matches"
    assert any({"VPW", "VSS"} <= net for net in body_nets(verdict)), verdict  # the body on the substrate tie


@pytest.mark.xdist_group("kit_lvs")
def test_lvs_batch_sees_a_ring_opened_past_the_item(lvs):
    """A gap in the NWell column at the item's edge opens the p-well past the item: alone
    (flat) it matches, for nothing is there; in the batch, as in a chip, the substrate is
    there, and its joining VPW to VSS outside the item must fail the item."""
    verdict = lvs["items"]["omw_inv_1__ring_open_at_edge"]
    assert any(f.startswith("net VPW joined outside the item") for f in verdict["faults"]), verdict


@pytest.mark.xdist_group("kit_lvs")
def test_lvs_batch_has_no_circuit_outside_its_items(lvs):
    """A circuit of no item that does not match is never dropped."""
    assert lvs["outside"] == [], f"LVS mismatches outside every item: {lvs['outside']}; see {LVS_RUN}"


def test_lvs_array_of_every_cell_flat():
    """The abutment array of test_drc_array_of_every_cell, flat, against all the CDLs
    (a run of its own: one circuit)."""
    rows = checks.array_rows(ROW_CELLS, checks.row_widths(GDS, ROW_CELLS))
    run = RUNS / "array"
    gds = checks.array_layout(GDS, rows, run / "lvs" / "omw_array.gds")
    netlist = checks.array_netlist(NETLISTS, rows, run / "lvs" / "omw_array.cdl")
    match, _ = checks.run_lvs(gds, netlist, "omw_array", run / "lvs")
    assert match, f"flat LVS of the array does not match; see {run / 'lvs'}"
