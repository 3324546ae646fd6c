"""Test layouts and the kit's decks: rows, arrays, wrappers, DRC and LVS runs."""
from __future__ import annotations

import os
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb

from .canvas import canvas

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_PYTHON = os.environ.get("KIT_PYTHON", "/opt/eda/bin/python")
DRC = PDK / "libs.tech/klayout/tech/drc/run_drc.py"
LVS = PDK / "libs.tech/klayout/tech/lvs/run_lvs.py"


def _load(layout: kdb.Layout, gds_dir: Path, name: str) -> kdb.Cell:
    cell = layout.cell(name)
    if cell is None:
        layout.read(str(gds_dir / f"{name}.gds"))
        cell = layout.cell(name)
    return cell


def place_row(layout: kdb.Layout, top: kdb.Cell, gds_dir: Path, names: list[str],
              y: int, flipped: bool = False) -> int:
    """Abut cells left to right; a leading omw_end is mirrored to face the row. Returns width."""
    x = 0
    for k, name in enumerate(names):
        cell = _load(layout, gds_dir, name)
        w = cell.bbox_per_layer(layout.layer(189, 4)).width()
        mirror_x = name.startswith("omw_end") and k == 0
        if flipped:
            # MX row: mirror about the row's own bottom edge, placed at y .. y + height
            rot = kdb.Trans.M0
            disp = kdb.Vector(x, y + canvas.height)
        else:
            rot, disp = kdb.Trans.R0, kdb.Vector(x, y)
        trans = kdb.Trans(rot, disp)
        if mirror_x:
            # left end: mirror about the y axis (R180 of the X-mirror)
            trans = kdb.Trans(kdb.Trans.M90 if not flipped else kdb.Trans.R180, disp + kdb.Vector(w, 0))
        top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        x += w
    return x


def make_layout(gds_dir: Path, top_name: str, rows: list[list[str]], out: Path,
                flatten: bool = False) -> Path:
    """Rows stacked bottom to top; every second row is flipped (MX), as a placer does."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    for r, names in enumerate(rows):
        place_row(layout, top, gds_dir, names, r * canvas.height, flipped=bool(r % 2))
    if flatten:
        top.flatten(-1, True)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def run_drc(gds: Path, top: str, run_dir: Path) -> dict[str, int]:
    """Kit DRC (run_drc.py --no_density). Returns {rule: count}; empty means clean."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [KIT_PYTHON, str(DRC), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--no_density"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "drc.log").write_text(proc.stdout + proc.stderr)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if proc.returncode != 0 and not reports:
        raise RuntimeError(f"kit DRC did not run on {gds}: see {run_dir / 'drc.log'}")
    counts: dict[str, int] = {}
    for rep in reports:
        root = ET.parse(rep).getroot()
        for item in root.iter("item"):
            rule = item.findtext("category", "").strip("'")
            counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path) -> tuple[bool, str]:
    """Kit LVS (flat). Returns (match, log text)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [KIT_PYTHON, str(LVS), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--run_mode=flat", "--combine_devices"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    match = bool(re.search(r"Congratulations! Netlists match", log))
    return match, log


def _substrate_tie(layout: kdb.Layout, top: kdb.Cell) -> None:
    """A p+ substrate tie left of the row, on Metal1 to the bottom VSS rail.

    In a chip the substrate sits at VSS; with this tie a leak of any p-well into
    the substrate shorts VPW to VSS, so the kit's LVS can see broken isolation.
    """
    x1 = -canvas.NMOSI_B_NBL_ENC_ACTIV * 1000  # well clear of nBuLay (NBL.f) and NWell
    x1 = int(x1)
    act = kdb.Box(x1 - 300, canvas.nsrc_act_bottom, x1, canvas.nsrc_act_bottom + 440)
    top.shapes(layout.layer(1, 0)).insert(act)
    top.shapes(layout.layer(14, 0)).insert(act.enlarged(30, 30))
    cx, cy = act.center().x, act.center().y
    top.shapes(layout.layer(6, 0)).insert(kdb.Box(cx - 80, cy - 80, cx + 80, cy + 80))
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(cx - 80, 0, cx + 80, cy + 130))
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(cx - 80, -canvas.rail_half, 0, canvas.rail_half))


def lvs_wrapper(gds_dir: Path, cell: str, out: Path, names: list[str] | None = None) -> Path:
    """END | TAP | cell | TAP | END, flattened, with the cell's own name as top.

    A lone cell's p-wells are open at its left and right edges; the end cells close
    them and the taps tie them, so the kit's LVS sees each NMOS body on VPW.
    """
    names = names or ["omw_end", "omw_tap", cell, "omw_tap", "omw_end"]
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"{cell}__wrap")
    place_row(layout, top, gds_dir, names, 0)
    _substrate_tie(layout, top)
    top.flatten(-1, True)
    for c in list(layout.each_cell()):
        if c.cell_index() != top.cell_index():
            layout.delete_cell(c.cell_index())
    top.name = cell
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
