"""The Makefile builds once: `make test` after `make` builds nothing again, the build keeps
an unchanged file's mtime (omwell/extract.py's cache keys on a GDS's age), and every test
file is in a stage of the time summary and the benchmark (omwell/benchmark.py)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from omwell import benchmark, bounds, build

ROOT = Path(__file__).resolve().parent.parent.parent
MAKEFILE = ROOT / "Makefile"
LONG_AGO = 1_000_000_000  # 2001: older than any output of this build
# without the flags of the `make test` this runs under
ENV = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make(tree: Path, *args: str) -> subprocess.CompletedProcess:
    # PY=true: the recipes run, and do nothing but the Makefile's own steps (the stamp)
    return subprocess.run(["make", "-C", str(tree), "PY=true", "JOBS=1", *args], env=ENV,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=bounds.QUICK_HANG_S)


def built_copy(tmp_path: Path) -> Path:
    """The Makefile, the cell sources and the generator in a tree of their own, built once."""
    tree = tmp_path / "tree"
    for name in ("cells", "omwell"):
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy2(ROOT / "requirements.txt", tree / "requirements.txt")
    shutil.copy2(MAKEFILE, tree / "Makefile")
    (tree / ".venv").mkdir()
    (tree / ".venv" / ".installed").touch()
    (tree / "build").mkdir()
    assert make(tree, "build").returncode == 0
    return tree


def test_a_second_build_has_nothing_to_do(tmp_path):
    tree = built_copy(tmp_path)
    done = make(tree, "-q", "build")
    assert done.returncode == 0, "make build after make build would build again:\n" + make(tree, "-n", "build").stdout


def test_a_changed_source_or_generator_builds_again(tmp_path):
    tree = built_copy(tmp_path)
    later = (tree / "build" / ".built").stat().st_mtime + 10
    for changed in (tree / "cells" / "omw_inv_1" / "omw_inv_1.cdl", tree / "omwell" / "route.py"):
        before = changed.stat().st_mtime
        os.utime(changed, (later, later))
        assert make(tree, "-q", "build").returncode == 1, f"{changed.name} changed, and no build would run"
        os.utime(changed, (before, before))


def test_the_stamp_depends_on_every_module_the_build_imports():
    imported = subprocess.run(
        [sys.executable, "-c", "import sys, omwell.build, omwell.report, omwell.verilog; "
                               "print(*sorted(m.__file__ for n, m in sys.modules.items() if n.split('.')[0] == 'omwell'))"],
        cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    database = subprocess.run(["make", "-C", str(ROOT), "-p", "-q", "all"], env=ENV, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=bounds.QUICK_HANG_S).stdout
    generator = re.search(r"^GENERATOR := (.*)$", database, re.M).group(1).split()
    assert sorted(str(Path(p).relative_to(ROOT)) for p in imported) == sorted(generator)


def test_an_unchanged_output_keeps_its_mtime_and_a_changed_one_is_rewritten(tmp_path):
    for cell in ("omw_inv_1", "omw_tap"):
        shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    out, lef_dir = tmp_path / "build", tmp_path / "lef"
    build.build(out, lef_dir, root=tmp_path)
    outputs = sorted(p for p in [*out.rglob("*"), *lef_dir.rglob("*")] if p.is_file())
    first = {p: p.read_bytes() for p in outputs}
    for p in outputs:
        os.utime(p, (LONG_AGO, LONG_AGO))
    gds = out / "gds" / "omw_inv_1.gds"
    gds.write_bytes(first[gds] + b"damage")
    build.build(out, lef_dir, root=tmp_path)
    assert gds.read_bytes() == first[gds]
    assert [p for p in outputs if p != gds and p.stat().st_mtime != LONG_AGO] == []


def test_every_test_file_is_in_a_stage():
    files = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests").rglob("test_*.py"))
    assert [f for f in files if benchmark.stage_of(f) == "other"] == []
