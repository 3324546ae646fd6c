"""The OpenROAD block (flow/): run it, check its merged GDS with the kit's decks, time it
at every corner and bias, and write docs/block.md.

    python -m omwell.block            # flow, DRC, LVS, STA, report
"""
from __future__ import annotations

import re
import sys
import time
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from . import bounds, checks, sim, tool
from .build import ROOT, cell_names

DESIGN = "omw_demo"
BUILD = ROOT / "build" / "flow"
RESULTS = BUILD / "work" / "results" / "omwell" / DESIGN / "base"
LOGS = BUILD / "work" / "logs" / "omwell" / DESIGN / "base"
FRAME_CELLS = ("omw_tap", "omw_end", "omw_fill_1", "omw_fill_2", "omw_fill_4", "omw_decap_4")


def run_flow() -> float:
    """make -C flow from a clean work folder; returns the wall time in seconds."""
    tool.run(["make", "-C", ROOT / "flow", "clean-block"], bounds.MAKE_CLEAN_HANG_S, check=True)
    t0 = time.monotonic()
    BUILD.mkdir(parents=True, exist_ok=True)
    proc = tool.run(["make", "-C", ROOT / "flow"], bounds.FLOW_HANG_S, log=BUILD / "flow.log")
    if proc.returncode != 0:
        raise RuntimeError(f"flow failed: see {BUILD / 'flow.log'}\n{proc.stdout[-3000:]}{proc.stderr[-2000:]}")
    return time.monotonic() - t0


def cell_counts(def_file: Path = RESULTS / "6_final.def") -> Counter:
    """Instances per cell type in the final DEF (taps, ends, fill and decap included)."""
    text = def_file.read_text()
    components = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    return Counter(re.findall(r"^\s*-\s+\S+\s+(omw_\w+)", components, re.M))


def step_times(logs: Path = LOGS) -> dict[str, float]:
    """Seconds per flow step, from the 'Elapsed time' line of each ORFS log."""
    times = {}
    for log in sorted(logs.glob("*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", log.read_text())
        if m:
            h, mnt, s = m[-1]
            times[log.stem] = int(h or 0) * 3600 + int(mnt) * 60 + float(s)
    return times


def design_area(results: Path = RESULTS) -> tuple[float, float, float]:
    """(core area um^2, cell area um^2, utilisation) from the final database."""
    script = BUILD / "area.tcl"
    script.write_text(f"read_db {results / '6_final.odb'}\n"
                      "set block [ord::get_db_block]\n"
                      "set core [$block getCoreArea]\n"
                      "set dbu [$block getDbUnitsPerMicron]\n"
                      "set area 0\n"
                      "foreach inst [$block getInsts] {\n"
                      "  set m [$inst getMaster]\n"
                      "  if {[string match omw_fill* [$m getName]] || [string match omw_decap* [$m getName]]} continue\n"
                      "  set area [expr $area + double([$m getWidth]) * [$m getHeight]]\n"
                      "}\n"
                      "puts \"AREA [expr double([$core dx]) * [$core dy] / $dbu / $dbu] [expr $area / $dbu / $dbu]\"\n")
    out = tool.run(["openroad", "-no_init", "-exit", script], bounds.STA_HANG_S).stdout
    core, cells = (float(v) for v in re.search(r"AREA (\S+) (\S+)", out).groups())
    return core, cells, cells / core


def sta(corner: str, bias: str, results: Path = RESULTS) -> dict[str, float]:
    """OpenSTA on the routed netlist with its extracted parasitics, against one Liberty."""
    lib = ROOT / "lib" / f"omwell_{corner}_{bias}.lib"
    script = BUILD / f"sta_{corner}_{bias}.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {results / '6_final.v'}\n"
                      f"link_design {DESIGN}\nread_sdc {results / '6_final.sdc'}\n"
                      f"read_spef {results / '6_final.spef'}\n"
                      "report_checks -path_delay max -digits 3\n"
                      "puts \"WNS_MAX [sta::worst_slack_cmd max]\"\n"
                      "puts \"WNS_MIN [sta::worst_slack_cmd min]\"\n"
                      "puts \"TNS [total_negative_slack -max]\"\n"
                      "exit\n")
    proc = tool.run(["sta", "-no_init", "-no_splash", "-exit", script], bounds.STA_HANG_S,
                    log=BUILD / f"sta_{corner}_{bias}.log")
    vals = dict(re.findall(r"^(WNS_MAX|WNS_MIN|TNS) (\S+)", proc.stdout, re.M))
    if len(vals) != 3 or re.search(r"^Error", proc.stdout + proc.stderr, re.M):
        raise RuntimeError(f"sta at {corner}/{bias} failed:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    # worst_slack_cmd answers in seconds, total_negative_slack in the Liberty's unit (ns)
    return {"setup_slack": float(vals["WNS_MAX"]) * 1e9, "hold_slack": float(vals["WNS_MIN"]) * 1e9,
            "tns": float(vals["TNS"])}


def clock_period() -> float:
    sdc = (ROOT / "flow" / "designs" / DESIGN / "constraint.sdc").read_text()
    return float(re.search(r"set clk_period ([\d.]+)", sdc).group(1))


def lvs_layout(gds: Path, out: Path) -> Path:
    """The merged GDS with a substrate tie on VSS beside the first row's left end
    (as in the cell checks: a leaking p-well then shorts VPW to VSS), and without the
    cells' own pin labels: flat, the deck would take every one of them for a port of
    the block; the block's ports are the labels the flow put on its top cell."""
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(DESIGN)
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                texts = [s for s in cell.shapes(layer).each(kdb.Shapes.STexts)]
                for shape in texts:
                    cell.shapes(layer).erase(shape)
    core = _core_origin()
    tie = layout.create_cell("omw_lvs_substrate_tie")
    checks._substrate_tie(layout, tie)
    top.insert(kdb.CellInstArray(tie.cell_index(), kdb.Trans(kdb.Vector(*core))))
    layout.write(str(out), checks.gds_options())
    return out


def _core_origin() -> tuple[int, int]:
    """Lower-left corner of the core (nm) from the final DEF's first row."""
    text = (RESULTS / "6_final.def").read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    rows = [(int(x), int(y)) for x, y in re.findall(r"^ROW \S+ \S+ (\d+) (\d+) ", text, re.M)]
    x, y = min(rows, key=lambda r: (r[1], r[0]))
    return x * 1000 // units, y * 1000 // units


def lvs_netlist(out: Path) -> Path:
    """The final netlist expanded with the cells' hand-written CDL (as M lines)."""
    cdl = (BUILD / f"{DESIGN}.cdl").read_text()
    out.write_text((BUILD / "omwell.cdl").read_text() + "\n" + cdl)
    return out


def check_gds() -> dict:
    gds = RESULTS / "6_final.gds"
    drc = checks.run_drc(gds, DESIGN, BUILD / "drc")
    lvs_gds = lvs_layout(gds, BUILD / "lvs" / f"{DESIGN}.gds")
    match, _ = checks.run_lvs(lvs_gds, lvs_netlist(BUILD / "lvs" / f"{DESIGN}.cdl"), DESIGN, BUILD / "lvs")
    return {"drc": drc, "lvs_match": match}


def report(flow_seconds: float, times: dict, counts: Counter, area: tuple, timing: dict, verdict: dict) -> str:
    core, cells, util = area
    lines = ["# The Omwell block", "",
             f"Generated by `python -m omwell.block` (flow in `flow/`, design `flow/designs/{DESIGN}`); "
             "the routed results stay in `build/flow`.", "",
             "## Verdicts on the merged GDS", "",
             f"- kit DRC (`run_drc.py --no_density`): "
             f"{'0 errors' if not verdict['drc'] else ', '.join(f'{k}: {v}' for k, v in sorted(verdict['drc'].items()))}",
             f"- kit LVS (flat) against the final netlist expanded with the cells' CDL: "
             f"{'match' if verdict['lvs_match'] else 'MISMATCH'}", "",
             "## Area", "",
             f"Core {core:.1f} um², standard cells (without fill and decap) {cells:.1f} um², "
             f"utilisation {util * 100:.1f} %.", "",
             f"## Timing ({clock_period():g} ns clock, routed, OpenRCX parasitics)", "",
             "| corner | bias | worst setup slack (ns) | worst hold slack (ns) | TNS (ns) |", "|---|---|---|---|---|"]
    for (corner, bias), t in timing.items():
        lines.append(f"| {corner} | {bias} | {t['setup_slack']:.3f} | {t['hold_slack']:.3f} | {t['tns']:.3f} |")
    frame = ("omw_tap", "omw_end", "omw_fill_", "omw_decap_")
    logic = sum(n for c, n in counts.items() if not c.startswith(frame))
    buffers = sum(n for c, n in counts.items() if c.startswith(("omw_buf_", "omw_clkbuf_")))
    lines += ["", "## Cells", "", f"{logic} cells besides taps, ends, fill and decaps, of which {buffers} are "
              "buffers (`omw_buf_*`, `omw_clkbuf_*`: synthesis, the repair steps and the clock tree).",
              "", "| cell | count |", "|---|---|"]
    lines += [f"| {c} | {n} |" for c, n in sorted(counts.items())]
    lines += ["", f"{sum(counts.values())} instances in all.", "",
              "## Flow steps (seconds, from the ORFS logs of this run)", "", "| step | s |", "|---|---|"]
    lines += [f"| {k} | {v:.1f} |" for k, v in times.items()]
    lines += ["", f"Whole flow (`make -C flow`): {flow_seconds:.0f} s.", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    flow_seconds = run_flow()
    counts = cell_counts()
    missing = sorted(set(cell_names()) - set(counts))
    # every corner and bias: a missing Liberty file fails here, it never leaves a row out
    timing = {(c.name, b.name): sta(c.name, b.name) for c in sim.CORNERS for b in sim.BIASES}
    verdict = check_gds()
    text = report(flow_seconds, step_times(), counts, design_area(), timing, verdict)
    (ROOT / "docs" / "block.md").write_text(text)
    print(text)
    if missing:
        print(f"cells not in the block: {', '.join(missing)}", file=sys.stderr)
    return 0 if not missing and not verdict["drc"] and verdict["lvs_match"] else 1


if __name__ == "__main__":
    sys.exit(main())
