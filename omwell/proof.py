"""Proof benches from extracted netlists (ngspice), beside the kit's cells extracted the
same way: an 11-stage ring of inverters, and the flip-flop's highest toggle rate.

    python -m omwell.proof      # writes docs/proof.md (make proof)

The kit's cells are simulated at zero bias only: their NMOS bodies are the substrate.
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bounds, build, extract, sim

ROOT = build.ROOT
RUNS = ROOT / "build" / "proof"
STAGES = 11
REVERSE = sim.Bias("rev", -0.3)  # standby preview: VPW -0.3 V, VNW VDD + 0.3 V
OMW_BIASES = sim.BIASES + (REVERSE,)
KIT_BIASES = (sim.BIASES[0],)


@dataclass(frozen=True)
class Ring:
    freq: float  # Hz
    stage_delay: float  # s
    supply_current: float  # A, average while oscillating
    leakage: float  # A from VDD, the ring's inverters static (mean of both input levels)
    well_current: float  # A into VPW and VNW together, static


def _ports(netlist: Path, cell: str, nets: dict[str, str]) -> str:
    return " ".join(nets.get(p, p) for p in sim.subckt_ports(netlist, cell))


def ring(netlist: Path, cell: str, corner: sim.Corner, bias: sim.Bias, run_dir: Path) -> Ring:
    lines = [f"* ring of {STAGES} {cell} {corner.name} {bias.name}", f".include {netlist}"]
    lines += sim.header(corner, bias)
    for k in range(STAGES):
        lines.append(f"X{k} {_ports(netlist, cell, {'A': f'n{k}', 'Y': f'n{(k + 1) % STAGES}'})} {cell}")
    half = corner.vdd / 2
    lines += [".ic v(n0)=0", ".tran 1p 14n",
              f".meas tran period trig v(n0) val={half} rise=4 targ v(n0) val={half} rise=8",
              ".meas tran iavg avg i(Vvdd) from=4n to=13n", ".end"]
    found = sim.run("\n".join(lines) + "\n", run_dir, f"ring_{cell}_{corner.name}_{bias.name}")
    period = found["period"] / 4
    leak, well = 0.0, 0.0
    for level in (0, 1):
        dc = sim.dc_levels(netlist, cell, corner, bias, run_dir, ["Y"], {"A": level})
        leak += -dc["i_vvdd"] / 2
        well += (abs(dc["i_vvpw"]) + abs(dc["i_vvnw"])) / 2  # a missing current is no 0
    return Ring(1 / period, period / (2 * STAGES), -found["iavg"], leak * STAGES, well * STAGES)


def toggles(ff: Path, ff_cell: str, inv: Path | None, inv_cell: str | None, freq: float,
            corner: sim.Corner, bias: sim.Bias, run_dir: Path, cycles: int = 8) -> bool:
    """Does the flip-flop, its data fed back inverted, toggle on every one of `cycles`
    clock edges at `freq`? Q is sampled just before each next rising edge."""
    per = 1 / freq
    t0 = 1.2e-9
    edge = min(30e-12, per / 10)
    v = corner.vdd
    lines = [f"* toggle {ff_cell} {freq / 1e9:.3f} GHz {corner.name} {bias.name}", f".include {ff}"]
    if inv is not None and inv != ff:
        lines.append(f".include {inv}")
    lines += sim.header(corner, bias)
    lines += [f"Vclk CLK 0 PULSE(0 {v} {t0} {edge} {edge} {per / 2 - edge} {per})",
              f"Vrst RESET_B 0 PWL(0 0 0.8n 0 0.85n {v})"]
    if inv_cell is None:  # the kit's flip-flop feeds its Q_N back
        lines.append(f"Xff {_ports(ff, ff_cell, {'Q_N': 'D'})} {ff_cell}")
    else:
        lines.append(f"Xff {_ports(ff, ff_cell, {})} {ff_cell}")
        lines.append(f"Xfb {_ports(inv, inv_cell, {'A': 'Q', 'Y': 'D'})} {inv_cell}")
    lines += ["CQ Q 0 2f", f".tran {min(2e-12, per / 200):.3g} {t0 + (cycles + 1) * per:.4g}"]
    for k in range(cycles):
        lines.append(f".meas tran q{k} find v(Q) at={t0 + (k + 1) * per - 0.05 * per:.5g}")
    lines.append(".end")
    found = sim.run("\n".join(lines) + "\n", run_dir, f"tog_{ff_cell}_{corner.name}_{bias.name}_{freq / 1e6:.0f}")
    for k in range(cycles):
        q = found[f"q{k}"]  # a missing sample is an error (sim.run), not a failed toggle
        want = 1 if k % 2 == 0 else 0
        if (want and q < 0.8 * v) or (not want and q > 0.2 * v):
            return False
    return True


def highest_toggle(ff, ff_cell, inv, inv_cell, corner, bias, run_dir, lo=0.5e9, hi=12e9,
                   steps: int = bounds.TOGGLE_BISECTIONS) -> tuple[float, float]:
    """Bisection between a passing and a failing clock, `steps` halvings (a count, from
    omwell/bounds.py); (highest pass, lowest fail)."""
    if not toggles(ff, ff_cell, inv, inv_cell, lo, corner, bias, run_dir):
        raise RuntimeError(f"{ff_cell} fails to toggle even at {lo / 1e9} GHz")
    if toggles(ff, ff_cell, inv, inv_cell, hi, corner, bias, run_dir):
        return hi, float("inf")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if toggles(ff, ff_cell, inv, inv_cell, mid, corner, bias, run_dir):
            lo = mid
        else:
            hi = mid
    return lo, hi


PEX = ROOT / "build" / "pex_cc"
MODE = "CC"  # klayout-pex's RC mode gave a sg13g2_dfrbp_1 that does not capture: both libraries in CC


def netlists() -> tuple[Path, Path, Path, Path]:
    return (extract.extract("omw_inv_1", PEX, MODE), extract.extract("omw_dfrtp_1", PEX, MODE),
            extract.extract_kit("sg13g2_inv_1", PEX / "kit", MODE),
            extract.extract_kit("sg13g2_dfrbp_1", PEX / "kit", MODE))


def report() -> str:
    omw_inv, omw_ff, kit_inv, kit_ff = netlists()
    jobs = []
    for corner in sim.CORNERS:
        for bias in OMW_BIASES:
            jobs.append(("omw", corner, bias))
        for bias in KIT_BIASES:
            jobs.append(("kit", corner, bias))

    def do(job):
        who, corner, bias = job
        inv, cell = (omw_inv, "omw_inv_1") if who == "omw" else (kit_inv, "sg13g2_inv_1")
        r = ring(inv, cell, corner, bias, RUNS / "ring")
        if who == "omw":
            t = highest_toggle(omw_ff, "omw_dfrtp_1", omw_inv, "omw_inv_1", corner, bias, RUNS / "toggle")
        else:
            t = highest_toggle(kit_ff, "sg13g2_dfrbp_1", None, None, corner, bias, RUNS / "toggle")
        return job, r, t

    with ThreadPoolExecutor(max(1, min(len(jobs), 8))) as pool:
        results = list(pool.map(do, jobs))
    return render(results)


def bracket(t: tuple[float, float]) -> tuple[float, float]:
    """A toggle bracket in GHz as printed: the passing rate rounded down and the failing one
    up to 1 MHz, so that the printed bracket still holds (tests/cells/test_proof.py
    simulates it again)."""
    return math.floor(t[0] / 1e6) / 1e3, math.ceil(t[1] / 1e6) / 1e3


def render(results) -> str:
    kit = {c.name: (r, t) for (who, c, b), r, t in results if who == "kit"}
    out = ["<!-- Generated by `make proof` (python -m omwell.proof); do not edit. -->",
           "# Proof benches: Omwell beside the kit", "",
           "Extracted netlists (klayout-pex 2.5D, coupling capacitances: its RC mode gave a "
           "sg13g2_dfrbp_1 netlist that does not capture, so both libraries are compared in CC "
           "mode), ngspice 45, kit models. Omwell biases: zero "
           "(VPW 0, VNW VDD), forward (VPW +0.3 V, VNW VDD − 0.3 V), reverse (VPW −0.3 V, VNW "
           "VDD + 0.3 V, a standby preview). The kit cells sit in the shared substrate: zero "
           "bias only. Ratios are Omwell / kit at the same corner.", "",
           f"## Ring oscillator, {STAGES} stages of omw_inv_1 beside sg13g2_inv_1", "",
           "| corner | cell | bias | frequency (GHz) | stage delay (ps) | supply current (µA) "
           "| static leakage (pA) | well current (pA) | frequency ratio | leakage ratio |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for (who, c, b), r, t in results:
        name = "omw_inv_1" if who == "omw" else "sg13g2_inv_1"
        kr = kit[c.name][0]
        ratio_f = f"{r.freq / kr.freq:.2f}" if who == "omw" else "—"
        ratio_l = f"{r.leakage / kr.leakage:.2f}" if who == "omw" else "—"
        out.append(f"| {c.name} | {name} | {b.name} | {r.freq / 1e9:.3f} | {r.stage_delay * 1e12:.1f} "
                   f"| {r.supply_current * 1e6:.1f} | {r.leakage * 1e12:.1f} | {r.well_current * 1e12:.1f} "
                   f"| {ratio_f} | {ratio_l} |")
    out += ["", "## Highest toggle rate", "",
            "omw_dfrtp_1 with an extracted omw_inv_1 from Q back to D (it has no Q_N); "
            "sg13g2_dfrbp_1 with Q_N back to D. Bisection over the clock frequency; a rate "
            "passes when Q toggles at each of 8 rising edges, sampled just before the next "
            "edge (2 fF on Q).", "",
            "| corner | cell | bias | highest passing (GHz) | lowest failing (GHz) | ratio to kit |",
            "|---|---|---|---|---|---|"]
    for (who, c, b), r, t in results:
        name = "omw_dfrtp_1" if who == "omw" else "sg13g2_dfrbp_1"
        passing, failing = bracket(t)
        ratio = f"{passing / bracket(kit[c.name][1])[0]:.2f}" if who == "omw" else "—"
        out.append(f"| {c.name} | {name} | {b.name} | {passing:.3f} | {failing:.3f} | {ratio} |")
    out += ["", "## Leakage against speed per bias (Omwell, ring)", "",
            "| corner | bias | frequency vs zero bias | static leakage vs zero bias |", "|---|---|---|---|"]
    zero = {c.name: r for (who, c, b), r, t in results if who == "omw" and b.name == "zero"}
    for (who, c, b), r, t in results:
        if who == "omw":
            z = zero[c.name]
            out.append(f"| {c.name} | {b.name} | {r.freq / z.freq:.2f} | {r.leakage / z.leakage:.2f} |")
    return "\n".join(out) + "\n"


def main() -> int:
    text = report()
    (ROOT / "docs" / "proof.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
