"""Views against the layout: LEF pins, kit-cell XOR, regenerated LEF (needs `make build`)."""
import os
from pathlib import Path

import klayout.db as kdb

from omwell import bounds, build, checks, tool

ROOT = Path(__file__).resolve().parent.parent.parent
GDS = ROOT / "build" / "gds"
KIT_GDS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def test_every_lef_pin_lies_on_its_own_net():
    faults = checks.lef_pin_faults((ROOT / "lef" / "omwell.lef").read_text(), GDS)
    assert faults == []


def test_moved_lef_pin_is_caught(tmp_path):
    text = (ROOT / "lef" / "cells" / "omw_inv_1.lef").read_text()
    macro, pin, layer, rect = next(p for p in checks.lef_pins(text) if p[1] == "A")
    um = lambda v: f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    old = f"RECT {um(rect.left)} {um(rect.bottom)} {um(rect.right)} {um(rect.top)} ;"
    moved = rect.moved(0, 5000)  # into the upper half, off the pin's shape
    new = f"RECT {um(moved.left)} {um(moved.bottom)} {um(moved.right)} {um(moved.top)} ;"
    assert old in text
    assert checks.lef_pin_faults(text.replace(old, new, 1), GDS)


def test_no_omwell_cell_equals_a_kit_cell():
    assert checks.kit_twins(GDS, build.cell_names(), KIT_GDS) == []


def test_xor_check_finds_a_copied_kit_cell(tmp_path):
    kit = kdb.Layout()
    kit.read(str(KIT_GDS))
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    cell = copy.create_cell("omw_copied")
    cell.copy_tree(kit.cell("sg13g2_inv_1"))
    copy.write(str(tmp_path / "omw_copied.gds"))
    assert ("omw_copied", "sg13g2_inv_1") in checks.kit_twins(tmp_path, ["omw_copied"], KIT_GDS)


def test_generated_views_equal_the_committed_ones():
    """`make test` runs `make build` first, which writes lef/, verilog/ and docs/area.md
    again from the sources: they must come out as committed (deterministic, and no
    source changed without its views)."""
    views = ["lef", "verilog", "docs/area.md"]
    diff = tool.run(["git", "status", "--porcelain", "--", *views], bounds.QUICK_HANG_S, cwd=ROOT, check=True).stdout
    assert diff == "", f"regenerated views differ from the committed ones:\n{diff}"


def test_every_metal1_pin_has_room_for_a_via_from_metal2():
    """A block router lands a Via1 on a Metal1 pin (the flow stopped with DRT-0073 on the
    sense latch's INN, whose pin bar lay under another net's Metal2)."""
    assert checks.pin_access_faults((ROOT / "lef" / "omwell.lef").read_text()) == []


def test_a_pin_under_foreign_metal2_is_caught():
    text = (ROOT / "lef" / "cells" / "omw_inv_1.lef").read_text()
    macro, pin, layer, rect = next(p for p in checks.lef_pins(text) if p[1] == "A")
    um = lambda v: f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    cover = rect.enlarged(50, 50)
    cover = f"    LAYER Metal2 ;\n      RECT {um(cover.left)} {um(cover.bottom)} {um(cover.right)} {um(cover.top)} ;\n"
    assert "  OBS\n" in text
    damaged = text.replace("  OBS\n", "  OBS\n" + cover, 1)
    assert checks.pin_access_faults(text) == []
    assert checks.pin_access_faults(damaged) == ["omw_inv_1 pin A: no Via1 landing on its "
                                                 "Metal1 free of other nets' Metal2"]
