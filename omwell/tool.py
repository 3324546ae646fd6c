"""One way to run an outside tool (ngspice, kpex, the kit's decks, OpenROAD, sta, make).

Every run has a time limit, after which the tool and everything it started (its process
group: run_drc.py's klayout, the flow's yosys and openroad) is killed and a ToolTimeout names
the command, so a stalled tool fails its check instead of holding CI until its limit.
A tool that can stall without cause (KLayout's threaded decks, kpex) is given `retries`:
the same run again, from the start, after a stall; a run that ends is never repeated.
stdin is /dev/null: under pytest-xdist a worker's stdin is its channel to the controller,
and a child must never be able to read it.
"""
from __future__ import annotations

import os
import signal
import subprocess
import sys
from pathlib import Path


class ToolTimeout(RuntimeError):
    pass


def cores() -> int:
    """The cores this process may run on (what nproc prints): under `taskset -c 0,1` two,
    where os.cpu_count() would still say every core of the machine."""
    return len(os.sched_getaffinity(0))


def run(cmd: list[str], timeout: float, *, cwd: Path | None = None, env: dict | None = None,
        check: bool = False, log: Path | None = None, retries: int = 0) -> subprocess.CompletedProcess:
    """Run cmd to completion within `timeout` seconds, capturing its text output (written
    to `log` when given, also on a timeout)."""
    for _ in range(retries):
        try:
            return _run_once(cmd, timeout, cwd, env, check, log)
        except ToolTimeout as stall:
            sys.stderr.write(f"omwell: {stall}; running it again\n")
    return _run_once(cmd, timeout, cwd, env, check, log)


def _run_once(cmd, timeout, cwd, env, check, log) -> subprocess.CompletedProcess:
    proc = subprocess.Popen([str(c) for c in cmd], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            start_new_session=True)
    try:
        out, err = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        _kill_group(proc)
        out, err = proc.communicate()
        if log is not None:
            log.write_text(f"{out}{err}\nkilled after {timeout:.0f} s\n")
        raise ToolTimeout(f"{' '.join(str(c) for c in cmd[:4])} ... did not finish within "
                          f"{timeout:.0f} s (killed{f'; see {log}' if log else ''})") from None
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
