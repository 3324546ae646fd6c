"""Damaged copies of good layouts: the check meant for each damage must catch it.
Every damage is made on a copy in build/checks/damage_*, never on the sources."""
from pathlib import Path

import klayout.db as kdb

from omwell import checks

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "gds"
NETLISTS = ROOT / "build" / "cdl"
RUNS = ROOT / "build" / "checks"


def edit(gds: Path, change) -> Path:
    layout = kdb.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    layout.write(str(gds))
    return gds


def test_metal1_spacing_cut_is_reported_as_m1_b():
    row = ["omw_end", "omw_tap", "omw_inv_1", "omw_tap", "omw_end"]
    run = RUNS / "damage_spacing"
    gds = checks.make_layout(GDS, "damaged_row", [row], run / "damaged_row.gds")

    def squeeze(layout, top):
        # a Metal1 bar 0.10 um below the VPW track (M1.b asks 0.18)
        t0 = 1110
        top.shapes(layout.layer(8, 0)).insert(kdb.Box(2600, t0 - 100 - 160, 3200, t0 - 100))
    edit(gds, squeeze)
    faults = checks.run_drc(gds, "damaged_row", run / "drc")
    assert "M1.b" in faults, faults


def test_removed_gate_contact_fails_lvs():
    run = RUNS / "damage_contact"
    gds = checks.lvs_wrapper(GDS, "omw_inv_1", run / "omw_inv_1.gds")

    def drop_poly_contacts(layout, top):
        poly = kdb.Region(top.shapes(layout.layer(5, 0)))
        cont = top.shapes(layout.layer(6, 0))
        keep = kdb.Region(cont) - kdb.Region(cont).interacting(poly)
        cont.clear()
        cont.insert(keep)
    edit(gds, drop_poly_contacts)
    assert not checks.run_lvs(gds, NETLISTS / "omw_inv_1.cdl", "omw_inv_1", run)[0]


def test_swapped_inputs_of_aoi21_fail_lvs():
    run = RUNS / "damage_swap"
    gds = checks.lvs_wrapper(GDS, "omw_aoi21_1", run / "omw_aoi21_1.gds")

    def swap(layout, top):
        texts = top.shapes(layout.layer(8, 25))
        for shape in list(texts.each(kdb.Shapes.STexts)):
            name = {"A1": "B1", "B1": "A1"}.get(shape.text_string)
            if name:
                shape.text_string = name
    edit(gds, swap)
    assert not checks.run_lvs(gds, NETLISTS / "omw_aoi21_1.cdl", "omw_aoi21_1", run)[0]


def test_cut_inner_node_fails_lvs():
    """buf_1's inner node net1 (the first inverter's output) loses its Metal1."""
    run = RUNS / "damage_cut"
    gds = checks.lvs_wrapper(GDS, "omw_buf_1", run / "omw_buf_1.gds")

    def cut(layout, top):
        metal1 = kdb.Region(top.shapes(layout.layer(8, 0))).merged()
        labels = [s.text_pos for s in top.shapes(layout.layer(8, 25)).each(kdb.Shapes.STexts)]
        unlabelled = [p for p in metal1.each()
                      if not any(p.inside(kdb.Point(t.x, t.y)) for t in labels)
                      and p.bbox().height() > 1000]  # signal wiring, not a source stub
        assert unlabelled, "no inner-node Metal1 to cut"
        shapes = top.shapes(layout.layer(8, 0))
        rest = metal1 - kdb.Region(unlabelled)
        shapes.clear()
        shapes.insert(rest)
    edit(gds, cut)
    assert not checks.run_lvs(gds, NETLISTS / "omw_buf_1.cdl", "omw_buf_1", run)[0]
