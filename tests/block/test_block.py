"""The OpenROAD block (flow/): every row cell placed and routed in one design whose
merged GDS is clean in the kit's DRC, matches its final netlist in the kit's LVS, and
meets its clock at every corner and bias. The flow runs once, in one worker."""
import pytest

from omwell import block, build, sim

pytestmark = pytest.mark.xdist_group("block")


@pytest.fixture(scope="module")
def flow():
    return block.run_flow()


def test_block_uses_every_row_cell(flow):
    counts = block.cell_counts()
    missing = sorted(set(build.cell_names()) - set(counts))
    assert not missing, f"cells not in the block: {missing}"


def test_block_merged_gds_is_drc_clean(flow):
    errors = block.checks.run_drc(block.RESULTS / "6_final.gds", block.DESIGN, block.BUILD / "drc")
    assert errors == {}, f"kit DRC on the merged GDS: {errors}"


def test_block_merged_gds_matches_its_netlist(flow):
    gds = block.lvs_layout(block.RESULTS / "6_final.gds", block.BUILD / "lvs" / f"{block.DESIGN}.gds")
    netlist = block.lvs_netlist(block.BUILD / "lvs" / f"{block.DESIGN}.cdl")
    match, log = block.checks.run_lvs(gds, netlist, block.DESIGN, block.BUILD / "lvs")
    assert match, f"kit LVS of the block: see {block.BUILD / 'lvs' / 'lvs.log'}\n{log[-2000:]}"


@pytest.mark.parametrize("corner,bias", [(c.name, b.name) for c in sim.CORNERS for b in sim.BIASES])
def test_block_meets_its_clock(flow, corner, bias):
    timing = block.sta(corner, bias)
    assert timing["setup_slack"] >= 0 and timing["hold_slack"] >= 0, f"{corner}/{bias}: {timing}"
