"""The one way to run an outside tool: a stalled tool and everything it started are killed
at the limit, with an error naming the command; stdin is never the caller's."""
import os
import time

import pytest

from omwell import tool


def test_stalled_tool_and_its_children_are_killed(tmp_path):
    pidfile = tmp_path / "child.pid"
    t0 = time.monotonic()
    with pytest.raises(tool.ToolTimeout, match="did not finish within 2 s"):
        tool.run(["sh", "-c", f"sleep 300 & echo $! > {pidfile}; wait"], 2, log=tmp_path / "log")
    assert time.monotonic() - t0 < 30
    child = int(pidfile.read_text())
    time.sleep(0.2)
    assert not os.path.exists(f"/proc/{child}") or "Z" in open(f"/proc/{child}/stat").read().split()[2]
    assert "killed after 2 s" in (tmp_path / "log").read_text()


def test_output_log_and_stdin(tmp_path):
    proc = tool.run(["sh", "-c", "cat; echo out; echo err >&2; exit 3"], 10, log=tmp_path / "log")
    assert proc.returncode == 3 and proc.stdout == "out\n" and proc.stderr == "err\n"
    assert (tmp_path / "log").read_text() == "out\nerr\n"
