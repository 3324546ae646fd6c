"""Simulation set-up that every bench reuses: kit models, .spiceinit, corners, well biases,
and a batch ngspice run.

Corners: typical (tt, 1.2 V, 25 C) and slow (ss, 1.08 V, 125 C).
Biases: zero (VPW = 0, VNW = VDD) and forward (VPW = +0.3 V, VNW = VDD - 0.3 V).
"""
from __future__ import annotations

import math
import os
import platform
import re
import threading
from dataclasses import dataclass
from pathlib import Path

from . import bounds, tool

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
# Without address randomization (setarch -R) and with a fixed hash seed a program that
# orders anything by memory address (KLayout's deep-mode nets in kpex; ngspice's tables
# and solver bindings) does the same thing in every run. Without setarch a run fails (it is
# not left out: the runs would no longer repeat).
STEADY = ["setarch", platform.machine(), "-R"]
STEADY_ENV = {"PYTHONHASHSEED": "0"}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # of cornerMOSlv.lib
    vdd: float
    temp: float


@dataclass(frozen=True)
class Bias:
    name: str
    forward: float  # volts: VPW = +forward, VNW = VDD - forward

    def vpw(self, corner: Corner) -> float:
        return self.forward

    def vnw(self, corner: Corner) -> float:
        return corner.vdd - self.forward


CORNERS = (Corner("tt", "mos_tt", 1.20, 25.0), Corner("ss", "mos_ss", 1.08, 125.0))
BIASES = (Bias("zero", 0.0), Bias("fwd", 0.3))


def spiceinit(run_dir: Path) -> None:
    """The kit's .spiceinit with one thread per run (parallel runs stall otherwise)."""
    text = (NGSPICE_DIR / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(PDK_ROOT / "ihp-sg13g2")).replace("$PDK_ROOT", str(PDK_ROOT))
    text += "\nset num_threads=1\n"
    path = run_dir / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return
    # atomic: parallel runs in the same folder must never read a half-written file
    tmp = run_dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, path)


def header(corner: Corner, bias: Bias) -> list[str]:
    """Models, temperature, the bound on Newton iterations per time point (ngspice's own,
    stated: bounds.NGSPICE_NEWTON_PER_POINT), supplies and well biases."""
    return [f".lib {NGSPICE_DIR / 'models' / 'cornerMOSlv.lib'} {corner.section}",
            f".temp {corner.temp}", f".option itl4={bounds.NGSPICE_NEWTON_PER_POINT}",
            f"Vvdd VDD 0 {corner.vdd}", "Vvss VSS 0 0",
            f"Vvpw VPW 0 {bias.vpw(corner)}", f"Vvnw VNW 0 {bias.vnw(corner)}"]


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_TRAN = re.compile(r"^\.tran[ \t]+(.*)$", re.I | re.M)
_STOPPED = re.compile(r"condition met: stop\s+after\s+(\d+)")


def _number(text: str) -> float:
    """A SPICE number: 10p, 2.5e-11, 14n, 1meg."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if m is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def point_bound(deck: str) -> int | None:
    """The most time points the deck's .tran may take (bounds.NGSPICE_POINTS_PER_TMAX per
    tmax of its span, tmax as ngspice sets it), or None for a deck that runs its analyses
    from a .control section of its own or has no .tran."""
    found = _TRAN.search(deck)
    if found is None or re.search(r"(?im)^\.control\b", deck):
        return None
    times = []  # tstep tstop [tstart [tmax]], then words such as uic
    for word in found.group(1).split():
        try:
            times.append(_number(word))
        except ValueError:
            break
    return tran_points(*times[:4])


def tran_points(step: float, stop: float, start: float = 0.0, tmax: float | None = None) -> int:
    """The most time points a `tran step stop [start [tmax]]` may take: bounds.NGSPICE_POINTS_PER_TMAX
    per tmax of its span. ngspice counts (for `stop after`) only the points from start on."""
    span = stop - start
    # tmax: the 4th time, else the step, but at most span / 50 (ngspice's TRANinit)
    tmax = min(tmax if tmax is not None else step, span / 50)
    return math.ceil(round(bounds.NGSPICE_POINTS_PER_TMAX * span / tmax, 6))  # 2000.0000000002 is 2000


def control_tran(step: float | str, stop: float | str, start: float | str | None = None,
                 tmax: float | str | None = None, longest: float | None = None,
                 bound: float | None = None) -> list[str]:
    """The control lines of one transient in a deck's own .control section, bounded as a deck
    without one is (`bounded`): `stop after N` (tran_points), the `tran`, then `delete all`.
    A time given as a string goes into the `tran` as it is (a SPICE number, or a vector as
    `$&tstop`), a float as `:g`. A stop that is a vector needs `longest`, the latest it can
    be, and N is that stop's bound, written here (`stop after` takes digits only, and ngspice
    prints a vector past six digits as 1.23457E+06).

    In ngspice 45 a breakpoint outlives its `tran` (until `delete` or `reset`), and `stop
    after N` counts each run's points afresh: a bound left standing would stop a later,
    longer run at its N. The `delete all` ends this run's bound and any `stop when` set for
    it. A run that reaches N prints "condition met: stop after N" on stderr, which run_deck
    fails on, naming the deck; a `stop when` that fires prints its own condition."""
    times = [step, stop]
    if start is not None or tmax is not None:
        times.append(0.0 if start is None else start)
    if tmax is not None:
        times.append(tmax)
    words = [t if isinstance(t, str) else f"{t:g}" for t in times]
    vector = [k for k, w in enumerate(words) if w.startswith("$")]
    if vector and (vector != [1] or longest is None):
        raise ValueError(f"tran {' '.join(words)}: only the stop may be a vector, with the latest it can be")
    times = [longest if k in vector else _number(w) for k, w in enumerate(words)]
    # a run under ngspice's error control (a tmax above its step) may take as many points
    # as a run at the step `bound`: N is that run's
    points = tran_points(*times) if bound is None else tran_points(bound, times[1], times[2] if len(times) > 2 else 0.0)
    return [f"stop after {points}", f"tran {' '.join(words)}", "delete all"]


def bounded(deck: str) -> str:
    """The deck with its bound on time points (point_bound) as a .control section that
    sets `stop after N`, runs the deck's analyses once and quits; a deck the bound does not
    apply to as it is. The measured values are the same to the printed digit."""
    points = point_bound(deck)
    if points is None:
        return deck
    body = deck.rstrip().splitlines()
    if not body or body[-1].strip().lower() != ".end":
        raise ValueError("a deck must end with .end")
    return "\n".join(body[:-1] + [".control", f"stop after {points}", "run", "quit", ".endc", ".end"]) + "\n"


def run_deck(deck: str, run_dir: Path, name: str) -> str:
    """Run a deck in batch mode in run_dir, bounded (`bounded`); returns what ngspice
    printed. A run that reaches its bound on time points fails naming its deck."""
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir)
    (run_dir / f"{name}.sp").write_text(bounded(deck))
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = tool.run(STEADY + ["ngspice", "-b", f"{name}.sp"], bounds.NGSPICE_HANG_S, cwd=run_dir, env=env,
                    log=run_dir / f"{name}.log")
    stopped = _STOPPED.search(proc.stderr)
    if stopped:
        raise RuntimeError(f"ngspice reached the bound of {stopped.group(1)} time points "
                           f"(bounds.NGSPICE_POINTS_PER_TMAX per tmax) on {run_dir / name}.sp: see {name}.log")
    if proc.returncode != 0 and "=" not in proc.stdout:
        raise RuntimeError(f"ngspice failed on {run_dir / name}.sp: see {name}.log")
    return proc.stdout


_MEAS = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.I | re.M)


def run(deck: str, run_dir: Path, name: str, optional: tuple[str, ...] = ()) -> dict[str, float]:
    """Run a deck in batch mode; returns its .meas results. ngspice drops a measure that
    fails (an error on stderr, exit code 0): every .meas of the deck must come back with a
    value, but those named in `optional` (a crossing that may not happen)."""
    out = run_deck(deck, run_dir, name)
    found = dict((m.group(1).lower(), float(m.group(2))) for m in
                 re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M))
    wanted = [m.lower() for m in _MEAS.findall(deck)]
    missing = [m for m in wanted if m not in found and m not in {o.lower() for o in optional}]
    if missing:
        log = run_dir / f"{name}.log"
        text = log.read_text() if log.exists() else ""
        why = [line.strip() for line in text.splitlines()
               if line.startswith("Error: measure") and line.split()[2:3] and line.split()[2].lower() in missing]
        raise RuntimeError(f"{name}: ngspice gave no value for .meas {', '.join(missing[:8])}"
                           f"{f' (and {len(missing) - 8} more)' if len(missing) > 8 else ''}"
                           f"{': ' + '; '.join(why[:4]) if why else ''}; see {log}")
    return found


def subckt_ports(netlist: Path, name: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == name:
            return words[2:]
    raise ValueError(f"{netlist}: no .SUBCKT {name}")


PERIOD = 2e-9  # seconds per input vector
EDGE = 50e-12
LOAD = 2e-15  # farads on each output


def logic_run(netlist: Path, cell: str, vectors: list[dict], outputs: list[str],
              corner: Corner, bias: Bias, run_dir: Path) -> list[dict]:
    """Drive the vectors into the extracted cell; each output's voltage just before the
    next vector, as 1 (above 80 % of VDD), 0 (below 20 %) or X."""
    ports = subckt_ports(netlist, cell)
    lines = [f"* {cell} {corner.name} {bias.name}", f".include {netlist}"] + header(corner, bias)
    n = len(vectors)
    for pin in vectors[0]:
        points, prev = [], vectors[0][pin]
        for k, vec in enumerate(vectors):
            t = k * PERIOD
            points += [f"{t:.4g} {prev * corner.vdd:.3f}", f"{t + EDGE:.4g} {vec[pin] * corner.vdd:.3f}"]
            prev = vec[pin]
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(points)})")
    lines.append(f"Xdut {' '.join(ports)} {cell}")
    lines += [f"C{o} {o} 0 {LOAD}" for o in outputs]
    lines.append(f".tran 10p {n * PERIOD:.4g}")
    for k in range(n):
        for o in outputs:
            lines.append(f".meas tran {o.lower()}_{k} find v({o}) at={(k + 1) * PERIOD - 0.1e-9:.4g}")
    lines.append(".end")
    found = run("\n".join(lines) + "\n", run_dir, f"{cell}_{corner.name}_{bias.name}")
    seen = []
    for k in range(n):
        row = {}
        for o in outputs:
            v = found[f"{o.lower()}_{k}"]  # sim.run has every measure (a missing one raises)
            row[o] = 1 if v > 0.8 * corner.vdd else 0 if v < 0.2 * corner.vdd else "X"
        seen.append(row)
    return seen


def dc_levels(netlist: Path, cell: str, corner: Corner, bias: Bias, run_dir: Path,
              nodes: list[str], inputs: dict[str, int] | None = None) -> dict[str, float]:
    """Each node's settled voltage with the supplies and biases on (inputs held at logic
    levels), and the currents of the VDD, VPW and VNW sources."""
    ports = subckt_ports(netlist, cell)
    lines = [f"* {cell} {corner.name} {bias.name} dc", f".include {netlist}"] + header(corner, bias)
    lines += [f"V{pin} {pin} 0 {level * corner.vdd}" for pin, level in (inputs or {}).items()]
    lines += [f"Xdut {' '.join(ports)} {cell}", ".tran 10p 10n"]
    lines += [f".meas tran v_{n.lower()} find v({n}) at=9n" for n in nodes]
    lines += [f".meas tran i_{s} find i({s}) at=9n" for s in ("vvdd", "vvpw", "vvnw")] + [".end"]
    # the inputs' levels in the name: runs of one cell at other levels keep their own files
    held_at = "".join(f"_{pin}{level}" for pin, level in sorted((inputs or {}).items()))
    return run("\n".join(lines) + "\n", run_dir, f"{cell}_{corner.name}_{bias.name}_dc{held_at}")


def decap(netlist: Path, cell: str, corner: Corner, bias: Bias, run_dir: Path) -> tuple[float, float]:
    """(capacitance in F, leakage in A) between VDD and VSS: the leakage settled at 9 ns,
    the capacitance from the charge a 0.1 V, 1 ns ramp of VDD draws."""
    ports = subckt_ports(netlist, cell)
    lines = [f"* {cell} {corner.name} {bias.name} decap", f".include {netlist}"]
    lines += [line for line in header(corner, bias) if not line.startswith("Vvdd")]
    v0, v1 = corner.vdd, corner.vdd + 0.1
    lines += [f"Vvdd VDD 0 PWL(0 {v0} 10n {v0} 11n {v1})", f"Xdut {' '.join(ports)} {cell}",
              ".tran 5p 12n", ".meas tran ileak find i(Vvdd) at=9n",
              ".meas tran iramp avg i(Vvdd) from=10.2n to=10.8n", ".end"]
    found = run("\n".join(lines) + "\n", run_dir, f"{cell}_{corner.name}_{bias.name}_decap")
    leak = -found["ileak"]
    cap = -(found["iramp"] - found["ileak"]) * 1e-9 / 0.1
    return cap, leak


def sense_run(netlist: Path, cell: str, comp: dict, spec: dict, corner: Corner, bias: Bias,
              run_dir: Path, sign: int, ibias: float | None = None) -> dict[str, float]:
    """The sense latch resolving one decision: INP - INN = sign x the stated smallest
    difference around the stated common mode, the stated bias current into IBIAS (or
    `ibias` amperes), CLK rising at 1 ns after a precharge. Returns the outputs just before
    the edge (pre_q, pre_qn), at the stated resolving time after CLK's 50 % (q, qn), and
    the delay of the output that falls (t_resolve, seconds; absent when that output never
    crosses VDD / 2: the latch did not resolve)."""
    ports = subckt_ports(netlist, cell)
    v = corner.vdd
    dv = sign * spec["min_input_difference_mv"] * 1e-3
    cm = spec["input_common_mode_v"]
    current = spec["ibias_ua"] * 1e-6 if ibias is None else ibias
    clk, q, qn = comp["clock"], comp["output"], comp["output_b"]
    t_clk = 1e-9 + EDGE / 2
    t_read = t_clk + spec["resolve_ns"] * 1e-9
    falls = qn if sign > 0 else q
    lines = [f"* {cell} {corner.name} {bias.name} sign {sign:+d}", f".include {netlist}"]
    lines += header(corner, bias)
    lines += [f"V{clk} {clk} 0 PWL(0 0 1n 0 {1e-9 + EDGE:.4g} {v})",
              f"V{comp['plus']} {comp['plus']} 0 {cm + dv / 2:.6g}",
              f"V{comp['minus']} {comp['minus']} 0 {cm - dv / 2:.6g}",
              f"I{comp['bias']} 0 {comp['bias']} {current:.6g}",  # into the pin
              f"Xdut {' '.join(ports)} {cell}", f"C{q} {q} 0 {LOAD}", f"C{qn} {qn} 0 {LOAD}",
              f".tran 5p {t_read + 0.5e-9:.4g}",
              f".meas tran pre_q find v({q}) at={t_clk - EDGE:.4g}",
              f".meas tran pre_qn find v({qn}) at={t_clk - EDGE:.4g}",
              f".meas tran q find v({q}) at={t_read:.4g}",
              f".meas tran qn find v({qn}) at={t_read:.4g}",
              f".meas tran t_resolve trig v({clk}) val={v / 2:g} rise=1 targ v({falls}) val={v / 2:g} fall=1",
              ".end"]
    name = f"{cell}_{corner.name}_{bias.name}_{'p' if sign > 0 else 'n'}{abs(dv) * 1e3:g}mV_{cm:g}V_{current * 1e6:g}uA"
    return run("\n".join(lines) + "\n", run_dir, name, optional=("t_resolve",))
