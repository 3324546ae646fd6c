"""RC extraction of each cell with klayout-pex (2.5D, RC) inside END|TAP|cell|TAP|END, the
frame its p-wells need, into build/pex/<cell>/. kpex runs the kit's LVS first.

    python -m omwell.extract [cells...]
"""
from __future__ import annotations

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import build, cdl, checks

ROOT = build.ROOT
KPEX = Path(os.environ.get("KPEX", ROOT / ".venv-pex" / "bin" / "kpex"))


def extract(cell: str, out: Path = ROOT / "build" / "pex") -> Path:
    run = out / cell
    gds = checks.lvs_wrapper(ROOT / "build" / "gds", cell, run / f"{cell}.gds")
    cmd = [str(KPEX), "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell,
           "--schematic", str(ROOT / "build" / "cdl" / f"{cell}.cdl"),
           "--2.5D", "--mode", "RC", "--out-dir", str(run / "kpex")]
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env)
    (run / "kpex.log").write_text(proc.stdout + proc.stderr)
    found = sorted(run.glob("kpex/*/*_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not found:
        raise RuntimeError(f"kpex failed on {cell}: see {run / 'kpex.log'}")
    return found[0]


def extract_all(cells: list[str], jobs: int = os.cpu_count() or 1) -> dict[str, Path]:
    with ThreadPoolExecutor(jobs) as pool:
        return dict(zip(cells, pool.map(extract, cells)))


def cells_with_devices() -> list[str]:
    return [p.stem for p in build.cell_sources() if cdl.read(p)[p.stem].devices]


def main(argv=None) -> int:
    cells = (argv or sys.argv[1:]) or cells_with_devices()
    for cell, path in extract_all(cells).items():
        print(f"{cell}: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
