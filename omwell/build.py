"""Build every cell: CDL -> converter -> layout -> build/gds/<cell>.gds, plus LVS netlists.

    python -m omwell.build [--out build]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import cdl, layout, lef
from .canvas import canvas
from .converter import convert

ROOT = Path(__file__).resolve().parent.parent
SPECIAL = {"omw_tap": layout.draw_tap, "omw_end": layout.draw_end}


def cell_sources(root: Path = ROOT) -> list[Path]:
    return sorted((root / "cells").glob("*/*.cdl"))


def drawing_for(path: Path) -> tuple[layout.Drawing, cdl.Subckt]:
    name = path.stem
    subckts = cdl.read(path)
    if name not in subckts:
        raise cdl.CdlError(path, 1, f"no .subckt {name} in {path.name}")
    sub = subckts[name]
    if name in SPECIAL:
        return SPECIAL[name](), sub
    if name.startswith("omw_fill_"):
        sites = int(name.rsplit("_", 1)[1])
        return layout.draw_fill(name, sites), sub
    return layout.draw_placement(convert(sub)), sub


def write_gds(drawing: layout.Drawing, path: Path) -> None:
    lay = kdb.Layout()
    lay.dbu = 0.001
    drawing.to_cell(lay)
    tmp = path.with_suffix(".tmp.gds")
    options = kdb.SaveLayoutOptions()
    options.write_timestamp = False  # the same source gives the same bytes
    lay.write(str(tmp), options)
    tmp.replace(path)  # nothing half-written


def build(out: Path, lef_dir: Path = ROOT / "lef", root: Path = ROOT) -> dict[str, layout.Drawing]:
    # convert everything first, so one bad source writes nothing
    pairs = [drawing_for(p) for p in cell_sources(root)]
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "cdl").mkdir(parents=True, exist_ok=True)
    made = {}
    for drawing, sub in pairs:
        write_gds(drawing, out / "gds" / f"{drawing.name}.gds")
        (out / "cdl" / f"{drawing.name}.cdl").write_text(cdl.write_lvs_netlist(sub))
        made[drawing.name] = drawing
    lef_dir.mkdir(parents=True, exist_ok=True)
    text = lef.library([(d, sub.pin_dirs) for d, sub in pairs])
    (lef_dir / "omwell.lef").write_text(text)
    return made


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=ROOT / "build")
    ap.add_argument("--lef-dir", type=Path, default=ROOT / "lef")
    args = ap.parse_args(argv)
    try:
        made = build(args.out, args.lef_dir)
    except cdl.CdlError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, d in made.items():
        print(f"{name}: {d.width / 1000:.2f} x {canvas.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
