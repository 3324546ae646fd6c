"""RC extraction of each cell with klayout-pex (2.5D, RC) inside END|TAP|cell|TAP|END, the
frame its p-wells need, into build/pex/<cell>/. kpex runs the kit's LVS first. Every
simulation reads the netlist in canonical form (omwell/canon.py), build/pex/<cell>/<cell>.spice:
kpex returns one layout in several forms, and ngspice's last digits follow the form.

    python -m omwell.extract [cells...]
"""
from __future__ import annotations

import contextlib
import fcntl
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bounds, build, canon, cdl, checks, sim, tool

ROOT = build.ROOT
KPEX = Path(os.environ.get("KPEX", ROOT / ".venv-pex" / "bin" / "kpex"))
# KLayout's deep-mode LVS inside kpex numbers unnamed nets in an order that follows memory
# addresses, so two extractions of one layout differed in net names and element order (and
# ngspice's results in the last digits): kpex runs steady (sim.STEADY). Its LVS also ran on
# 22 threads (kpex's own setting, not an option), and the order in which they finished
# moved a coupling capacitor from one finger's gate to another's now and then (a clean
# clone's omw_dfrtp_1 at 2bcf5ab: another circuit, another Liberty): kpex runs with its LVS
# and its own work on one thread each (KPEX_ONE_THREAD, `--threads 1`).
STEADY = sim.STEADY
STEADY_ENV = {"PDK": "ihp-sg13g2", **sim.STEADY_ENV}
KPEX_ONE_THREAD = ("import sys; from klayout_pex.klayout.lvs_runner import LVSRunner; "
                   "assert 'thr' in LVSRunner.SCRIPT_PARAMETERS, 'kpex has no LVS thread count to set'; "
                   "LVSRunner.SCRIPT_PARAMETERS['thr'] = '1'; "
                   "from klayout_pex.__main__ import main; sys.exit(main())")
# klayout.db is not documented as safe for several Python threads at once
_KDB = threading.Lock()


@contextlib.contextmanager
def _only_one(out: Path, cell: str):
    """The cell's extraction folder to this thread or process alone (pytest-xdist workers,
    `make extract` beside a test session, the threads of extract_all): a lock file per cell."""
    out.mkdir(parents=True, exist_ok=True)
    with open(out / f"{cell}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield


def extract(cell: str, out: Path = ROOT / "build" / "pex", mode: str = "RC") -> Path:
    """mode: klayout-pex's RC (resistors and capacitors) or CC (capacitors only)."""
    with _only_one(out, cell):
        return _extract(cell, out, mode)


def _extract(cell: str, out: Path, mode: str) -> Path:
    run = out / cell
    with _KDB:
        gds = checks.lvs_wrapper(ROOT / "build" / "gds", cell, run / f"{cell}.gds")
    schematic = ROOT / "build" / "cdl" / f"{cell}.cdl"
    return canon.write(_kpex(gds, schematic, cell, mode, run), schematic, cell, run / f"{cell}.spice")


def _kpex(gds: Path, schematic: Path, cell: str, mode: str, run: Path) -> Path:
    """kpex (2.5D, run steady, one thread) on one cell into run/kpex; returns its netlist as
    kpex wrote it."""
    cmd = STEADY + [KPEX.parent / "python", "-c", KPEX_ONE_THREAD, "--threads", "1", "--pdk", "ihp-sg13g2",
                    "--gds", gds, "--cell", cell, "--schematic", schematic, "--2.5D", "--mode", mode,
                    "--out-dir", run / "kpex"]
    proc = tool.run(cmd, bounds.KPEX_HANG_S, env=dict(os.environ, **STEADY_ENV), log=run / "kpex.log")
    found = sorted(run.glob("kpex/*/*_k25d_pex_netlist.spice"))
    if proc.returncode != 0 or not found:
        raise RuntimeError(f"kpex failed on {cell}: see {run / 'kpex.log'}")
    return found[0]


def cached(cell: str, out: Path = ROOT / "build" / "pex") -> Path:
    """The cell's extracted netlist in canonical form, made once (a lock keeps parallel
    workers from extracting the same cell twice) and again whenever the layout is newer."""
    with _only_one(out, cell):
        netlist = out / cell / f"{cell}.spice"
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if netlist.exists() and netlist.stat().st_mtime > gds.stat().st_mtime:
            return netlist
        return _extract(cell, out, "RC")


def extract_all(cells: list[str], jobs: int = tool.cores()) -> dict[str, Path]:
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


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def extract_kit(cell: str, out: Path = ROOT / "build" / "pex" / "kit", mode: str = "RC") -> Path:
    """A kit cell extracted the same way, for the proof benches: its layout taken from the
    kit's GDS and its subckt from the kit's CDL, both into build/ (never committed)."""
    import klayout.db as kdb

    run = out / cell
    with _only_one(out, cell):
        run.mkdir(parents=True, exist_ok=True)
        netlist = run / f"{cell}.spice"
        if netlist.exists():
            return netlist
        with _KDB:
            lay = kdb.Layout()
            lay.read(str(KIT / "gds" / "sg13g2_stdcell.gds"))
            options = checks.gds_options()
            options.select_cell(lay.cell(cell).cell_index())
            lay.write(str(run / f"{cell}.gds"), options)
        text = (KIT / "cdl" / "sg13g2_stdcell.cdl").read_text()
        start = text.index(f".SUBCKT {cell} ")
        (run / f"{cell}.cdl").write_text(text[start:text.index(".ENDS", start) + 5] + "\n")
        raw = _kpex(run / f"{cell}.gds", run / f"{cell}.cdl", cell, mode, run)
        return canon.write(raw, run / f"{cell}.cdl", cell, netlist)
