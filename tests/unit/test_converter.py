"""Converter: scaling, mapping, ordering, errors — no DRC needed."""
import shutil
from pathlib import Path

import pytest

from omwell import build, cdl, converter
from omwell.canvas import canvas
from omwell.converter import ConversionError

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"


def inv():
    return cdl.read(ROOT / "cells" / "omw_inv_1" / "omw_inv_1.cdl")["omw_inv_1"]


def test_scaling_is_metres_to_micrometres():
    assert converter.metres_to_micrometres(0.74e-6) == pytest.approx(0.74)
    assert converter.metres_to_micrometres(130e-9) == pytest.approx(0.13)


def test_inverter_maps_to_nmos_twins_and_a_tall_pmos():
    n, p = converter.map_fingers(inv())
    assert [f.w for f in n] == [370, 370]  # ng=2: one finger in each p-well half
    assert [f.w for f in p] == [1120]
    pairs = converter.pair_halves(inv(), n, p)
    assert len(pairs) == 1 and pairs[0].twin == "XM1"
    placement = converter.convert(inv())
    assert len(placement.columns) == 1 and placement.breaks == []
    assert placement.columns[0].nmos.gate == placement.columns[0].pmos.gate == "A"


def test_dropped_unit_scaling_must_fail():
    """A converter run without the metres-to-micrometres step cannot produce a cell."""
    with pytest.raises(ConversionError) as err:
        converter.convert(inv(), scale=lambda metres: metres)
    # the first device's length is then 1.3e-07 'um': refused against the canvas's 0.13 um
    assert err.value.line == 10
    assert "l = 1.3e-07 um; the canvas draws l = 0.13 um" in err.value.message


def test_ng_splits_into_fingers():
    sub = cdl.parse(".subckt c A Y VDD VSS VPW VNW\n"
                    "XM1 Y A VSS VPW sg13_lv_nmos w=1.48u l=0.13u ng=4\n"
                    "XM2 Y A VDD VNW sg13_lv_pmos w=2.24u l=0.13u ng=2\n.ends\n", "c.cdl")["c"]
    placement = converter.convert(sub)
    assert len(placement.columns) == 2
    assert placement.breaks == []  # the two fingers share their drain
    assert all(c.nmos.w == 370 and c.pmos.w == 1120 for c in placement.columns)
    # shared diffusion: the middle column is the output, the outer ones the supplies
    assert placement.columns[0].nmos.right == "Y" == placement.columns[1].nmos.left
    assert placement.columns[0].nmos.left == "VSS" == placement.columns[1].nmos.right


def test_order_finds_shared_diffusion_for_nand2():
    sub = cdl.read(CASES / "nand2_order.cdl")["nand2"]
    placement = converter.convert(sub)
    assert placement.breaks == []
    nets = [placement.columns[0].nmos.left] + [c.nmos.right for c in placement.columns]
    assert nets in (["VSS", "n1a", "Y"], ["Y", "n1a", "VSS"])
    assert {c.nmos.twin for c in placement.columns} == {"XM5", "XM6"}
    pnets = [placement.columns[0].pmos.left] + [c.pmos.right for c in placement.columns]
    assert pnets[1] in ("Y", "VDD") and len(set(pnets)) == 2


@pytest.mark.parametrize("case,line,words", [
    ("bad_hv_model.cdl", 2, "sg13_hv_nmos is not supported yet"),
    ("bad_bulk.cdl", 2, "nmos bulk is 'VSS'; Omwell puts every nmos body on VPW"),
    ("bad_too_wide.cdl", 2, "2 um per finger; a p-well half fits 0.3 to 0.62 um"),
    ("bad_no_twin.cdl", 2, "this one has no twin (same gate and width)"),
])
def test_converter_errors_name_file_and_line(case, line, words):
    sub = next(iter(cdl.read(CASES / case).values()))
    with pytest.raises(ConversionError) as err:
        converter.convert(sub)
    assert err.value.line == line and err.value.path == str(CASES / case)
    assert words in err.value.message


def test_canvas_frame_fits_the_rules():
    assert canvas.height == 7560 and canvas.mid == 3780
    pitch = int(canvas.M1_PITCH * 1000)
    assert sum(canvas.bias_track) // 2 % pitch == 0  # VPW on a Metal1 track
    assert canvas.nsrc_act_bottom - canvas.ring_half >= canvas.iso_space  # nmosi.c
    assert canvas.max_nmos_w >= 370 and canvas.min_pmos_w <= 1120


def test_bad_source_writes_nothing(tmp_path):
    root = tmp_path / "lib"
    shutil.copytree(ROOT / "cells", root / "cells")
    (root / "cells" / "omw_bad").mkdir()
    shutil.copy(CASES / "bad_net_count.cdl", root / "cells" / "omw_bad" / "omw_bad.cdl")
    out, lef_dir = tmp_path / "build", tmp_path / "lef"
    with pytest.raises(cdl.CdlError):
        build.build(out, lef_dir, root)
    assert not (out / "gds").exists() and not lef_dir.exists()


def test_width_per_finger_is_compared_on_the_grid():
    """3.36 um over 3 fingers is 1.12 um, the canvas's smallest PMOS finger (as floats,
    1.1199999 would be refused)."""
    sub = cdl.parse(".subckt c A Y VDD VSS VPW VNW\n"
                    "XM1 Y A VSS VPW sg13_lv_nmos w=2.22u l=0.13u ng=6\n"
                    "XM2 Y A VDD VNW sg13_lv_pmos w=3.36u l=0.13u ng=3\n.ends\n", "c.cdl")["c"]
    n, p = converter.map_fingers(sub)
    assert [f.w for f in p] == [1120] * 3


def test_ordering_keeps_every_finger_of_the_sense_latch():
    """The local search once moved a stale column after an improvement: one column
    twice, another lost. Every device's fingers must stand in the placement."""
    name = "omw_senselatch_1"
    sub = cdl.read(ROOT / "cells" / name / f"{name}.cdl")[name]
    placement = converter.convert(sub)
    placed: dict[str, int] = {}
    for col in placement.columns:
        for device in (col.nmos.device, col.nmos.twin, col.pmos.device):
            placed[device] = placed.get(device, 0) + 1
    assert placed == {d.name: d.ng * d.m for d in sub.devices}


def test_same_net_corners_closer_than_the_space_are_joined():
    """Two gate pads of one net, offset on the diagonal 0.01 x 0.08 um apart: Metal1 of
    one net must keep M1.b too, so the gap is filled."""
    import klayout.db as kdb

    from omwell import route

    region = kdb.Region([kdb.Box(0, 0, 160, 260), kdb.Box(170, 340, 330, 600)])
    joined = route._fill_gaps(region, 180)
    assert joined.count() == 1 and joined.space_check(180).is_empty()
