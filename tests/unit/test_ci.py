""".ci/check-image: the tools only the machine image carries are checked before anything
runs, and each one missing is named in one message."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent


def check(**env) -> subprocess.CompletedProcess:
    return subprocess.run(["/bin/bash", str(ROOT / ".ci" / "check-image")], capture_output=True, text=True,
                          env={**os.environ, **env}, stdin=subprocess.DEVNULL)


def test_the_image_of_this_machine_passes():
    proc = check()
    assert proc.returncode == 0, proc.stderr


def test_tools_missing_from_path_are_each_named():
    proc = check(PATH="/nonexistent")
    assert proc.returncode == 1
    for tool in ("openroad", "sta", "yosys", "klayout", "iverilog", "ngspice", "python3"):
        assert f"{tool} " in proc.stderr, (tool, proc.stderr)


def test_a_missing_kit_and_flow_are_named():
    proc = check(PDK_ROOT="/nonexistent", FLOW_HOME="/nonexistent", KIT_PYTHON="/nonexistent/python")
    assert proc.returncode == 1
    for words in ("the kit's DRC deck", "the kit's LVS deck", "ngspice models", "OpenROAD-flow-scripts",
                  "/nonexistent/python"):
        assert words in proc.stderr, (words, proc.stderr)


def test_another_ngspice_is_named(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho '** ngspice-44 : Circuit level simulation program'\n")
    fake.chmod(0o755)
    proc = check(PATH=f"{tmp_path}:{os.environ['PATH']}")
    assert proc.returncode == 1 and "ngspice 45 (found: ngspice-44)" in proc.stderr, proc.stderr
