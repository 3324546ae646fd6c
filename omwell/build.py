"""Build every cell: CDL -> converter -> layout -> build/gds/<cell>.gds, the kit-style LVS
netlists in build/cdl/, and the LEF views in lef/ (one file per cell and the library).

    python -m omwell.build [--out build] [--lef-dir lef] [--jobs N]
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as kdb

from . import cdl, checks, layout, lef, tool
from .canvas import canvas

ROOT = Path(__file__).resolve().parent.parent
SPECIAL = {"omw_tap": layout.draw_tap, "omw_end": layout.draw_end}


def cell_sources(root: Path = ROOT) -> list[Path]:
    return sorted((root / "cells").glob("*/*.cdl"))


def cell_names(root: Path = ROOT) -> list[str]:
    return [p.stem for p in cell_sources(root)]


def drawing_for(path: Path) -> tuple[layout.Drawing, cdl.Subckt]:
    name = path.stem
    subckts = cdl.read(path)
    if name not in subckts:
        raise cdl.CdlError(path, 1, f"no .subckt {name} in {path.name}")
    sub = subckts[name]
    if name in SPECIAL:
        return SPECIAL[name](), sub
    if name.startswith("omw_fill_"):
        return layout.draw_fill(name, int(name.rsplit("_", 1)[1])), sub
    return layout.draw_placement(layout.convert(sub)), sub


def write_gds(drawing: layout.Drawing, path: Path) -> None:
    lay = kdb.Layout()
    lay.dbu = 0.001
    drawing.to_cell(lay)
    lay.write(str(path), checks.gds_options())  # no time stamp: the same source gives the same bytes


def _make(job: tuple[Path, Path]) -> tuple[str, int, str, str]:
    """One cell into the staging folder: (name, width, LEF macro, LVS netlist)."""
    path, staging = job
    drawing, sub = drawing_for(path)
    write_gds(drawing, staging / f"{drawing.name}.gds")
    return drawing.name, drawing.width, lef.macro(drawing, sub.pin_dirs), cdl.write_lvs_netlist(sub)


def build(out: Path, lef_dir: Path = ROOT / "lef", root: Path = ROOT, jobs: int = 1) -> dict[str, int]:
    """All cells or nothing: every cell is made in a staging folder first."""
    sources = cell_sources(root)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as tmp:
        staging = Path(tmp)
        jobs_ = [(p, staging) for p in sources]
        if jobs > 1:
            with ProcessPoolExecutor(jobs) as pool:
                made = list(pool.map(_make, jobs_))
        else:
            made = [_make(j) for j in jobs_]
        for sub in ("gds", "cdl"):
            (out / sub).mkdir(exist_ok=True)
        (lef_dir / "cells").mkdir(parents=True, exist_ok=True)
        for name, _, macro, netlist in made:
            write_if_changed(out / "gds" / f"{name}.gds", (staging / f"{name}.gds").read_bytes())
            write_if_changed(out / "cdl" / f"{name}.cdl", netlist.encode())
            write_if_changed(lef_dir / "cells" / f"{name}.lef", lef.cell_file(macro).encode())
        write_if_changed(lef_dir / "omwell.lef", lef.library([m for _, _, m, _ in made]).encode())
    return {name: width for name, width, _, _ in made}


def write_if_changed(path: Path, data: bytes) -> None:
    """A file whose bytes stay keeps its mtime, so that the caches keyed on it hold
    (omwell/extract.py's extractions are redone for a GDS newer than them)."""
    if path.exists() and path.read_bytes() == data:
        return
    path.write_bytes(data)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", type=Path, default=ROOT / "build")
    ap.add_argument("--lef-dir", type=Path, default=ROOT / "lef")
    ap.add_argument("--jobs", type=int, default=tool.cores())
    args = ap.parse_args(argv)
    start = time.monotonic()
    try:
        made = build(args.out, args.lef_dir, jobs=args.jobs)
    except cdl.CdlError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, width in made.items():
        print(f"{name}: {width / 1000:.2f} x {canvas.height / 1000:.2f} um")
    print(f"build: {len(made)} cells in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
