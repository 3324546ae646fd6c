"""The committed Liberty files: OpenSTA reads each and times a path through a small
netlist (tests/cases/sta_small.v), with the flip-flop's setup, hold, recovery, removal and
pulse-width checks, and finds no limit (max_transition, max_capacitance) broken; one arc per
cell re-simulated between table points
agrees with the table's interpolation within 10 %; a halved delay is caught."""
import re
from pathlib import Path

import pytest

from omwell import bounds, liberty, sim, tool, verilog

from test_extracted_function import extracted

ROOT = Path(__file__).resolve().parent.parent.parent
# every corner and bias (a missing file fails its tests; a glob would leave it out)
LIBS = sorted(ROOT / "lib" / f"omwell_{c.name}_{b.name}.lib" for c in sim.CORNERS for b in sim.BIASES)


@pytest.mark.parametrize("lib", LIBS, ids=[p.stem for p in LIBS])
def test_opensta_reads_the_liberty_and_times_a_path(lib, tmp_path):
    script = tmp_path / "sta.tcl"
    script.write_text(f"""read_liberty {lib}
read_verilog {ROOT / 'tests' / 'cases' / 'sta_small.v'}
link_design sta_small
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {{a b rst_n}}]
set_output_delay 0.1 -clock clk [get_ports y]
set_load 0.004 [get_ports y]
report_checks -path_delay max -fields {{slew cap}} -digits 3
report_checks -path_delay min_max -to [get_pins u3/D] -digits 3
report_checks -path_delay min_max -to [get_pins u3/RESET_B] -digits 3
report_check_types -min_pulse_width -verbose
exit
""")
    (ROOT / "build" / "checks").mkdir(parents=True, exist_ok=True)
    proc = tool.run(["sta", "-no_init", "-exit", script], bounds.STA_HANG_S, log=ROOT / "build" / "checks" / f"sta_{lib.stem}.log")
    text = proc.stdout + proc.stderr
    assert "Error" not in text and "data arrival time" in text, text
    assert "omw_dfrtp_1" in text
    # the flip-flop's timing checks are read: setup, hold, recovery, removal, pulse width
    for check in ("library setup time", "library hold time", "library recovery time",
                  "library removal time", "sequential_clock_pulse_width"):
        assert check in text, check


def _limit_violations(lib: Path, load: float, slew: float, tmp_path: Path) -> str:
    """OpenSTA's max_capacitance and max_slew violators of sta_small with `load` (pF) on y,
    which omw_buf_4 drives, and `slew` (ns) on input a, which omw_inv_1's A takes."""
    script = tmp_path / "limits.tcl"
    script.write_text(f"""read_liberty {lib}
read_verilog {ROOT / 'tests' / 'cases' / 'sta_small.v'}
link_design sta_small
create_clock -name clk -period 20 [get_ports clk]
set_input_transition {slew:.6f} [get_ports a]
set_load {load:.6f} [get_ports y]
puts "CHECKS"
report_check_types -max_capacitance -max_slew -violators
exit
""")
    proc = tool.run(["sta", "-no_init", "-exit", script], bounds.STA_HANG_S,
                    log=ROOT / "build" / "checks" / f"sta_limits_{lib.stem}.log")
    text = proc.stdout + proc.stderr
    assert "Error" not in text and "CHECKS" in text, text
    return text.split("CHECKS")[1]


@pytest.mark.parametrize("lib", LIBS, ids=[p.stem for p in LIBS])
def test_opensta_applies_the_limits_just_past_and_just_inside(lib, tmp_path):
    """A load 1 % past omw_buf_4's max_capacitance and an input edge 1 % past max_transition
    are violations; 1 % inside, neither is."""
    text = lib.read_text()
    cell = text[text.index("cell (omw_buf_4)"):]
    cap = float(re.search(r"max_capacitance : ([0-9.]+);", cell).group(1))
    slew = float(re.search(r"default_max_transition : ([0-9.]+);", text).group(1))
    past = _limit_violations(lib, cap * 1.01, slew * 1.01, tmp_path)
    assert re.search(r"max capacitance", past, re.I) and "u4/X" in past, past
    assert re.search(r"max slew", past, re.I) and "u1/A" in past, past
    inside = _limit_violations(lib, cap * 0.99, slew * 0.99, tmp_path)
    assert "u4/X" not in inside and "u1/A" not in inside, inside


@pytest.mark.parametrize("lib", LIBS, ids=[p.stem for p in LIBS])
def test_opensta_reads_the_when_arcs(lib, tmp_path):
    """omw_mux2_1's S arc per side state: OpenSTA lists both conditions, and with A0 = 1,
    A1 = 0 set it disables the other state's arc and keeps this one."""
    script = tmp_path / "sta.tcl"
    script.write_text(f"""read_liberty {lib}
read_verilog {ROOT / 'tests' / 'cases' / 'sta_mux.v'}
link_design sta_mux
report_edges -from u1/S -to u1/X
puts "CASE"
set_case_analysis 1 [get_ports a0]
set_case_analysis 0 [get_ports a1]
report_edges -from u1/S -to u1/X
exit
""")
    proc = tool.run(["sta", "-no_init", "-exit", script], bounds.STA_HANG_S,
                    log=ROOT / "build" / "checks" / f"sta_when_{lib.stem}.log")
    text = proc.stdout + proc.stderr
    assert "Error" not in text and "Warning" not in text, text
    free, cased = text.split("CASE")
    # one block per arc: its condition (if any), then its edges
    blocks = lambda report: report.split("S -> X combinational")[1:]
    conditions = sorted(re.search(r"Condition: (\S+)", b).group(1) for b in blocks(free) if "Condition" in b)
    assert conditions == ["!A0*A1", "A0*!A1"], free
    kept = [b for b in blocks(cased) if "Condition: A0*!A1" in b]
    other = [b for b in blocks(cased) if "Condition: !A0*A1" in b]
    assert len(kept) == 1 and len(other) == 1, cased
    assert "Disabled" not in kept[0] and "^ -> v" in kept[0] and "v -> ^" in kept[0], kept[0]
    assert "Disabled by constant" in other[0], other[0]


SPECS = {p.parent.name: verilog.definition(p.parent) for p in sorted((ROOT / "cells").glob("*/*.cdl"))}
LOGIC = [c for c, spec in SPECS.items() if {"sequential", "comparator"} & set(spec) or liberty.arcs(spec)]
TT_ZERO = ROOT / "lib" / "omwell_tt_zero.lib"


def errors(cell: str, lib_text: str, run: Path) -> dict[str, float]:
    found = liberty.spot_check(cell, lib_text, extracted(cell).resolve(), sim.CORNERS[0],
                               sim.BIASES[0], run.resolve())
    return {k: abs(table - simulated) / simulated for k, (simulated, table) in found.items()}


@pytest.mark.parametrize("cell", LOGIC)
def test_arc_between_table_points_agrees_within_10_percent(cell):
    """One arc per cell re-simulated at 0.15 ns and 0.08 x its output's max_capacitance
    (between table points)."""
    err = errors(cell, TT_ZERO.read_text(), ROOT / "build" / "checks" / "spot" / cell)
    assert max(err.values()) <= 0.10, err


def test_halved_liberty_delay_is_caught():
    """Damage: omw_inv_1's cell_rise table halved in a copy of the Liberty."""
    text = TT_ZERO.read_text()
    start = text.index("cell (omw_inv_1)")
    block = text.index("cell_rise (delay_7x7)", start)
    values = text.index("values (", block)
    end = text.index(");", values)
    halved = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group()) / 2:.5f}", text[values:end])
    damaged = text[:values] + halved + text[end:]
    err = errors("omw_inv_1", damaged, ROOT / "build" / "checks" / "damage_liberty")
    assert err["cell_rise"] > 0.10, err
