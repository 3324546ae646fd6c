"""Damaged copies of good layouts: the check meant for each damage must catch it, and for
its own reason. The damages (omwell/checks.py: metal1_squeeze, drop_poly_contacts, swap_a1_b1,
cut_inner_node) are made on copies inside the DRC and LVS batches, never on the sources; each
is an item of its own there, so the deck names it."""
import re
from pathlib import Path

import pytest

from omwell import build, checks

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "gds"
NETLISTS = ROOT / "build" / "cdl"
RUNS = ROOT / "build" / "checks"
CELLS = build.cell_names()


# the same batches as test_drc_lvs.py's (run once per session, whichever module asks first)
@pytest.fixture(scope="module")
def drc(testrun_uid):
    return checks.drc_batch(GDS, CELLS, RUNS / "batch_drc", testrun_uid)


@pytest.fixture(scope="module")
def lvs(testrun_uid):
    return checks.lvs_batch(GDS, NETLISTS, CELLS, RUNS / "batch_lvs", testrun_uid)


def failed(lvs, item: str) -> str:
    """The item's LVS faults as one text; the item must have some, from a comparison (an
    item absent from the database is no catch)."""
    assert lvs["items"][item]["status"] != "absent", lvs["items"][item]
    faults = lvs["items"][item]["faults"]
    assert faults, f"LVS of {item} matches"
    return "\n".join(faults)


@pytest.mark.xdist_group("kit_drc")
def test_metal1_spacing_cut_is_reported_as_m1_b(drc):
    """A Metal1 bar 0.10 um below the VPW track of END|TAP|INV|TAP|END."""
    assert "M1.b" in drc["items"]["damaged_row"], drc["items"]["damaged_row"]


@pytest.mark.xdist_group("kit_lvs")
def test_removed_gate_contact_fails_lvs(lvs):
    """The gates lose their contact to A: the schematic's A is not the gate's net."""
    faults = failed(lvs, "omw_inv_1__no_gate_contact")
    assert "A (schematic)" in faults or "port A " in faults, faults


@pytest.mark.xdist_group("kit_lvs")
def test_swapped_inputs_of_aoi21_fail_lvs(lvs):
    """A1 and B1 labelled the other way round: the ports do not carry their names."""
    faults = failed(lvs, "omw_aoi21_1__swapped_inputs")
    assert "port A1 is net B1" in faults and "port B1 is net A1" in faults, faults


@pytest.mark.xdist_group("kit_lvs")
def test_cut_inner_node_fails_lvs(lvs):
    """buf_1's inner node net1 (the first inverter's output) loses its Metal1."""
    faults = failed(lvs, "omw_buf_1__cut_inner_node")
    assert re.search(r"net1 \(schematic\)", faults, re.IGNORECASE), faults
