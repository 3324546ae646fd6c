"""Every GDS the project writes carries no time stamp: the same layout written twice, more
than a second apart (GDS stamps count seconds), gives the same bytes. KLayout's default
writer stamps the time of writing into the library and every cell, which the check sees."""
import ast
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from omwell import build, checks

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("omw_end", "omw_tap", "omw_inv_1")


def _write_all(drawings: dict, gds_dir: Path, out: Path) -> None:
    """Each of the project's GDS writers once into out: the cells (build), a row, the
    LVS wrapper, the abutment array and the DRC batch (checks)."""
    for name, drawing in drawings.items():
        (out / "cells").mkdir(parents=True, exist_ok=True)
        build.write_gds(drawing, out / "cells" / f"{name}.gds")
    row = ["omw_end", "omw_tap", "omw_inv_1", "omw_tap", "omw_end"]
    checks.make_layout(gds_dir, "rows", [row, row], out / "rows.gds")
    checks.lvs_wrapper(gds_dir, "omw_inv_1", out / "wrapper.gds")
    checks.array_layout(gds_dir, [row] * 3, out / "array.gds")
    checks.drc_batch_layout(gds_dir, {"item": ([row], None)}, out / "batch.gds")


def test_every_gds_is_the_same_bytes_a_second_later(tmp_path):
    drawings = {name: build.drawing_for(ROOT / "cells" / name / f"{name}.cdl")[0] for name in CELLS}
    gds_dir = tmp_path / "first" / "cells"
    _write_all(drawings, gds_dir, tmp_path / "first")
    plain = kdb.Layout()
    plain.read(str(gds_dir / "omw_inv_1.gds"))
    plain.write(str(tmp_path / "stamped_first.gds"))  # KLayout's default: with time stamps
    time.sleep(1.5)
    _write_all(drawings, gds_dir, tmp_path / "second")
    plain.write(str(tmp_path / "stamped_second.gds"))
    first = sorted(p.relative_to(tmp_path / "first") for p in (tmp_path / "first").rglob("*.gds"))
    assert len(first) == len(CELLS) + 4
    differ = [str(p) for p in first if (tmp_path / "first" / p).read_bytes() != (tmp_path / "second" / p).read_bytes()]
    assert not differ, f"written again a second later, these GDS differ (a time stamp): {differ}"
    # the check sees a stamp: the default writer's two files differ
    assert (tmp_path / "stamped_first.gds").read_bytes() != (tmp_path / "stamped_second.gds").read_bytes()


# owned elsewhere, its GDS to be written with checks.gds_options(): listed until then, and a
# listed file without a bare write fails too, so that the list shrinks with the fix
PENDING: dict[str, str] = {}


@pytest.mark.parametrize("path", sorted(ROOT.glob("omwell/*.py")), ids=lambda p: p.relative_to(ROOT).as_posix())
def test_every_layout_write_passes_the_options_without_stamps(path):
    """A KLayout write of the package with one argument (the file) uses the default
    options, which stamp the time."""
    tree = ast.parse(path.read_text(), str(path))
    bare = [f"{path.relative_to(ROOT)}:{node.lineno}: {ast.unparse(node)}" for node in ast.walk(tree)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "write"
            and len(node.args) == 1 and isinstance(node.args[0], ast.Call)
            and isinstance(node.args[0].func, ast.Name) and node.args[0].func.id == "str"]
    if path.relative_to(ROOT).as_posix() in PENDING:
        assert bare, f"{path.relative_to(ROOT)} writes its GDS without time stamps now: take it off PENDING"
    else:
        assert not bare, "a layout written with KLayout's default options (time stamps):\n" + "\n".join(bare)
