"""The OpenROAD block (flow/): every row cell placed and routed in one design whose
merged GDS is clean in the kit's DRC, matches its final netlist in the kit's LVS, and
meets its clock at every corner and bias. The flow runs once, in one worker."""
import functools
import struct

import pytest

from omwell import block, build, sim

pytestmark = pytest.mark.xdist_group("block")


@functools.cache
def sta(corner: str, bias: str) -> dict:
    """One OpenSTA run per corner and bias, for the setup and the hold test."""
    return block.sta(corner, bias)


@pytest.fixture(scope="module")
def flow():
    return block.run_flow()


def test_block_uses_every_row_cell(flow):
    counts = block.cell_counts()
    missing = sorted(set(build.cell_names()) - set(counts))
    assert not missing, f"cells not in the block: {missing}"


def gds_stamps(path) -> list[tuple[int, ...]]:
    """The dates of a GDS file's BGNLIB and BGNSTR records (12 numbers each)."""
    data, i, found = path.read_bytes(), 0, []
    while i + 4 <= len(data):
        size, kind = struct.unpack(">HH", data[i:i + 4])
        if size == 0:
            break
        if kind in (0x0102, 0x0502):
            found.append(struct.unpack(">12h", data[i + 4:i + 28]))
        i += size
    return found


def test_block_merged_gds_carries_no_time_stamps(flow):
    stamps = gds_stamps(block.RESULTS / "6_final.gds")
    assert stamps and all(s == (0,) * 12 for s in stamps), f"time stamps in 6_final.gds: {sorted(set(stamps))[:3]}"


def test_block_merged_gds_is_drc_clean(flow):
    errors = block.checks.run_drc(block.RESULTS / "6_final.gds", block.DESIGN, block.BUILD / "drc")
    assert errors == {}, f"kit DRC on the merged GDS: {errors}"


def test_block_merged_gds_matches_its_netlist(flow):
    gds = block.lvs_layout(block.RESULTS / "6_final.gds", block.BUILD / "lvs" / f"{block.DESIGN}.gds")
    netlist = block.lvs_netlist(block.BUILD / "lvs" / f"{block.DESIGN}.cdl")
    match, log = block.checks.run_lvs(gds, netlist, block.DESIGN, block.BUILD / "lvs")
    assert match, f"kit LVS of the block: see {block.BUILD / 'lvs' / 'lvs.log'}\n{log[-2000:]}"


@pytest.mark.parametrize("corner,bias", [(c.name, b.name) for c in sim.CORNERS for b in sim.BIASES])
def test_block_meets_its_clock_setup(flow, corner, bias, measured):
    """The demo block's claimed clock (4 ns, flow/designs/omw_demo/constraint.sdc): a corner
    that misses it is a row of docs/unmet.md, never a looser constraint."""
    timing = sta(corner, bias)
    measured(f"block-setup-{corner}-{bias}", f"{timing['setup_slack']:.3f} ns")
    assert timing["setup_slack"] >= 0, f"{corner}/{bias} at {block.clock_period():g} ns: {timing}"


@pytest.mark.parametrize("corner,bias", [(c.name, b.name) for c in sim.CORNERS for b in sim.BIASES])
def test_block_meets_its_clock_hold(flow, corner, bias, measured):
    timing = sta(corner, bias)
    measured(f"block-hold-{corner}-{bias}", f"{timing['hold_slack']:.3f} ns")
    assert timing["hold_slack"] >= 0, f"{corner}/{bias} at {block.clock_period():g} ns: {timing}"
