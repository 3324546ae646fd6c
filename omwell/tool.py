"""One way to run an outside tool (ngspice, kpex, the kit's decks, OpenROAD, sta, make).

Every run has a hang guard (seconds, from omwell/bounds.py): a tool still running then is
killed with everything it started (its process group: run_drc.py's klayout, the flow's yosys
and openroad), and a ToolTimeout names the command and its log, so a stalled tool fails its
check instead of holding CI. The guard is no work limit (the work of a run is bounded by
counts, bounds.py) and a stalled run is never run again: a rerun would hide the fault.
stdin is /dev/null: under pytest-xdist a worker's stdin is its channel to the controller,
and a child must never be able to read it.
"""
from __future__ import annotations

import os
import signal
import shlex
import subprocess
from pathlib import Path


class ToolTimeout(RuntimeError):
    pass


def cores() -> int:
    """The cores this process may run on (what nproc prints): under `taskset -c 0,1` two,
    where os.cpu_count() would still say every core of the machine."""
    return len(os.sched_getaffinity(0))


def run(cmd: list[str], hang_s: float, *, cwd: Path | None = None, env: dict | None = None,
        check: bool = False, log: Path | None = None) -> subprocess.CompletedProcess:
    """Run cmd once to completion, capturing its text output (written to `log` when given,
    also after a stall). hang_s: its hang guard, a name from omwell/bounds.py."""
    args = [str(c) for c in cmd]
    proc = subprocess.Popen(args, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            start_new_session=True)
    try:
        out, err = proc.communicate(timeout=hang_s)
    except subprocess.TimeoutExpired:
        _kill_group(proc)
        out, err = proc.communicate()
        if log is not None:
            log.write_text(f"{out}{err}\nkilled by its hang guard after {hang_s:g} s\n")
        raise ToolTimeout(f"`{shlex.join(args)}`{f' (in {cwd})' if cwd else ''} did not finish within its hang "
                          f"guard of {hang_s:g} s: killed, not run again{f'; see {log}' if log else ''}") from None
    finally:
        if proc.poll() is None:  # an interrupt while waiting: leave no tool behind
            _kill_group(proc)
    if log is not None:
        log.write_text(out + err)
    result = subprocess.CompletedProcess(proc.args, proc.returncode, out, err)
    if check:
        result.check_returncode()
    return result


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()
