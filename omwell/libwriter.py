"""The Liberty file of one corner and bias from the characterization's results: the
default arcs (the worst side state), the `when` arcs of the split ones (`split_arcs`), the
internal power (the mean over the side states), the pins' limits and the number formats."""
from __future__ import annotations

import re

from . import build, sim, verilog
from .function import condition
from .sequential import CSLEWS
from .stimulus import MAX_TRANSITION
from .tables import LOAD_FRACTIONS, SLEWS

ROOT = build.ROOT


def liberty_function(expr: str) -> str:
    """A Verilog expression in Liberty's function syntax (no ?:, constants as 0 and 1)."""
    expr = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\1 & \2) | (!\1 & \3)", expr)
    return expr.replace("1'b1", "1").replace("1'b0", "0")


def _num(x: float, digits: int) -> str:
    text = f"{x:.{digits}f}"
    return "0." + "0" * digits if text == "-0." + "0" * digits else text  # no negative zero


def _vals(rows: list[list[float]], scale: float, digits: int = 5) -> str:
    return ", \\\n          ".join('"' + ", ".join(_num(x * scale, digits) for x in row) + '"' for row in rows)


def _when(state: tuple) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in state)


TIMING_KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_KEYS = ("rise_power", "fall_power")
# The side states of an arc get `when` arcs of their own once one of them differs from the
# worst by more than this at some table point (delay or transition). Below it a state's
# own table would tell an STA tool less than the tables' own error: interpolation between
# the points is off by up to 4 %, a real driver's edge moves delays by up to 5 % from the
# shaped one's (tests/independent: test_interp.py, test_driven.py).
SPLIT = 0.05


def worst(states: list[tuple]) -> dict:
    """The default table of an arc: at every point the largest delay and transition of any
    side state (for a non-unate arc, of either input edge)."""
    out = {"loads": states[0][2]["loads"], "slews": states[0][2]["slews"]}
    for key in TIMING_KEYS:
        tables = [t[key] for _, _, t in states if key in t]
        if tables:
            out[key] = [[max(t[i][j] for t in tables) for j in range(len(tables[0][0]))]
                        for i in range(len(tables[0]))]
    return out


def spread(states: list[tuple]) -> float:
    """The largest difference, relative to the worst, between the side states' delays or
    transitions at one table point."""
    top, diff = worst(states), 0.0
    for _, _, tables in states:
        for key in TIMING_KEYS:
            if key in tables:
                diff = max([diff] + [1 - x / m for row, mrow in zip(tables[key], top[key])
                                     for x, m in zip(row, mrow)])
    return diff


def mean_power(states: list[tuple]) -> dict:
    """The default internal energy of an arc: the mean over its side states (each as likely)."""
    out = {}
    for key in POWER_KEYS:
        tables = [t[key] for _, _, t in states if key in t]
        if tables:
            out[key] = ([[sum(t[i][j] for t in tables) / len(tables) for j in range(len(tables[0][0]))]
                         for i in range(len(tables[0]))], states[0][2]["loads"])
    return out


def split_arcs(results: dict) -> set[tuple[str, str, str]]:
    """(cell, input, output) of every arc whose side states differ by more than SPLIT in any
    file: these get `when` arcs in all four, so a cell's SDF conditions do not change
    between corners."""
    return {(cell, pin, out) for (cell, _, _), data in results.items()
            for (pin, out, _, _), states in data["arcs"].items() if len(states) > 1 and spread(states) > SPLIT}


def _timing_group(pin: str, sense: str, kind: str, tables: dict, state: tuple = ()) -> list[str]:
    out = ["      timing () {", f'        related_pin : "{pin}";']
    if state:
        out += [f'        when : "{_when(state)}";', f'        sdf_cond : "{condition(state)}";']
    out += [f"        timing_sense : {sense};", f"        timing_type : {kind};"]
    for key in TIMING_KEYS:
        if key in tables:
            out += [f"        {key} (delay_7x7) {{", f"          index_1 ({_index(tables['slews'], 1e9)});",
                    f"          index_2 ({_index(tables['loads'], 1e12)});",
                    f"          values ({_vals(tables[key], 1e9)});", "        }"]
    return out + ["      }"]


def _power_group(pin: str, groups: dict, state: tuple = ()) -> list[str]:
    out = ["      internal_power () {", f'        related_pin : "{pin}";']
    out += [f'        when : "{_when(state)}";'] if state else []
    for key in POWER_KEYS:
        if key in groups:
            values, loads = groups[key]
            out += [f"        {key} (energy_7x7) {{", f"          index_1 ({_index(SLEWS, 1e9)});",
                    f"          index_2 ({_index(loads, 1e12)});",
                    f"          values ({_vals(values, 1e12, 6)});", "        }"]
    return out + ["      }"]


TEMPLATE_LOADS = [f * 0.2e-12 for f in LOAD_FRACTIONS]


def _index(values, scale: float) -> str:
    return '"' + ", ".join(f"{x * scale:g}" for x in values) + '"'


def write_lib(corner: sim.Corner, bias: sim.Bias, results: dict[str, dict], areas: dict[str, float],
              split: set[tuple[str, str, str]] = frozenset()) -> str:
    """The Liberty file of one corner and bias; `split` names the arcs written per side state."""
    name = f"omwell_{corner.name}_{bias.name}"
    vpw, vnw = bias.vpw(corner), bias.vnw(corner)
    out = [f"/* Generated by `make lib` (python -m omwell.liberty); do not edit. */",
           f"/* {corner.name} {corner.vdd} V {corner.temp:g} C, VPW {vpw:g} V, VNW {vnw:g} V; "
           "from ngspice runs on klayout-pex extracted netlists. */",
           "/* Internal power tables: energy per transition in pJ (pF x V^2). */",
           f"library ({name}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           "  capacitive_load_unit (1, pf);", '  leakage_power_unit : "1nW";',
           '  pulling_resistance_unit : "1kohm";',
           f"  default_max_transition : {MAX_TRANSITION * 1e9:g};",
           "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
           "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
           "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
           "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
           f"  nom_process : 1;", f"  nom_voltage : {corner.vdd};", f"  nom_temperature : {corner.temp:g};",
           f"  operating_conditions ({corner.name}_{bias.name}) {{ process : 1; voltage : {corner.vdd}; "
           f"temperature : {corner.temp:g}; }}",
           f"  default_operating_conditions : {corner.name}_{bias.name};",
           f"  voltage_map (VDD, {corner.vdd});", "  voltage_map (VSS, 0);",
           f"  voltage_map (VPW, {vpw:g});", f"  voltage_map (VNW, {vnw:g});",
           "  /* The templates' loads are nominal: every table gives its own, up to its pin's",
           "     max_capacitance (ABC needs both indexes in a template). */",
           "  lu_table_template (delay_7x7) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_index(SLEWS, 1e9)});", f"    index_2 ({_index(TEMPLATE_LOADS, 1e12)});", "  }",
           "  power_lut_template (energy_7x7) {", "    variable_1 : input_transition_time;",
           "    variable_2 : total_output_net_capacitance;",
           f"    index_1 ({_index(SLEWS, 1e9)});", f"    index_2 ({_index(TEMPLATE_LOADS, 1e12)});", "  }",
           "  lu_table_template (constraint_3x3) {", "    variable_1 : related_pin_transition;",
           "    variable_2 : constrained_pin_transition;",
           f"    index_1 ({_index(CSLEWS, 1e9)});", f"    index_2 ({_index(CSLEWS, 1e9)});", "  }"]
    for cell in sorted(areas):
        data = results.get(cell, {"arcs": {}, "caps": {}, "leakage": {}, "constraints": {}, "pulse": {}})
        spec = verilog.definition(ROOT / "cells" / cell)
        leak = data["leakage"]
        out += [f"  cell ({cell}) {{", f"    area : {areas[cell]:.4f};"]
        if leak:
            out.append(f"    cell_leakage_power : {sum(leak.values()) / len(leak) * 1e9:.3f};")
            for state, watts in sorted(leak.items()):
                if state:
                    out += ["    leakage_power () {", f'      when : "{_when(state)}";',
                            f"      value : {watts * 1e9:.3f};", "    }"]
        out += ['    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }',
                '    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }',
                '    pg_pin (VPW) { voltage_name : VPW; pg_type : pwell; physical_connection : device_layer; }',
                '    pg_pin (VNW) { voltage_name : VNW; pg_type : nwell; physical_connection : device_layer; }']
        seq = spec.get("sequential")
        comp = spec.get("comparator", {})
        if seq and seq["kind"] == "flipflop":
            out += ['    ff (IQ, IQN) {', f'      next_state : "{seq["data"]}";',
                    f'      clocked_on : "{seq["clock"]}";', f'      clear : "!{seq["reset_b"]}";', "    }"]
        elif seq:
            out += ['    latch (IQ, IQN) {', f'      enable : "{seq["enable"]}";',
                    f'      data_in : "{seq["data"]}";', "    }"]
        for pin, cap in sorted(data["caps"].items()):
            clocks = (seq.get("clock"), seq.get("enable")) if seq else (comp.get("clock"),)
            extra = ["      clock : true;"] if pin in clocks else []
            for edge in ("high", "low"):
                if (pin, edge) in data["pulse"]:
                    extra.append(f"      min_pulse_width_{edge} : {_num(data['pulse'][(pin, edge)] * 1e9, 4)};")
            # what a driver sees at most, over the other inputs' and the stored states
            pf = lambda x: f"{x * 1e12:.5f}"
            rise, fall = cap["rise"], cap["fall"]
            out += [f"    pin ({pin}) {{", "      direction : input;",
                    f"      capacitance : {pf(max(rise + fall))};",
                    f"      rise_capacitance : {pf(max(rise))};",
                    f"      rise_capacitance_range ({pf(min(rise))}, {pf(max(rise))});",
                    f"      fall_capacitance : {pf(max(fall))};",
                    f"      fall_capacitance_range ({pf(min(fall))}, {pf(max(fall))});",
                    f"      max_transition : {MAX_TRANSITION * 1e9:g};",
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                    '      related_bias_pin : "VPW VNW";'] + extra
            for (cpin, kind), tables in sorted(data["constraints"].items()):
                if cpin != pin:
                    continue
                related = seq.get("clock") or seq["enable"]
                out += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
                for edge in ("rise", "fall"):
                    if edge in tables:
                        n = len(CSLEWS)
                        grid = [tables[edge][i * n:(i + 1) * n] for i in range(n)]
                        out += [f"        {edge}_constraint (constraint_3x3) {{",
                                f"          values ({_vals(grid, 1e9, 4)});", "        }"]
                out.append("      }")
            out.append("    }")
        if comp:
            # a current, not a logic level: no capacitance, no arc (OpenSTA skips it)
            out += [f"    pin ({comp['bias']}) {{", "      direction : input;", "      is_analog : true;",
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;', "    }"]
        outputs = list(spec.get("function", {})) + ([seq["output"]] if seq else [])
        outputs += [comp[k] for k in ("output", "output_b") if comp]
        for o in outputs:
            func = (liberty_function(spec["function"][o]) if "function" in spec else "IQ" if seq else None)
            # measured: the load at which the output's slowest edge reaches max_transition
            out += [f"    pin ({o}) {{", "      direction : output;"]
            out += [f'      function : "{func}";'] if func else []
            if o in data["max_capacitance"]:  # a tie cell's output never switches
                out += [f"      max_capacitance : {_index([data['max_capacitance'][o]], 1e12)[1:-1]};",
                        f"      max_transition : {MAX_TRANSITION * 1e9:g};"]
            out += [
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                    '      related_bias_pin : "VPW VNW";']
            # the default arc holds the worst side state; split arcs add one per state
            powers: dict[str, dict] = {}
            per_state = []
            for (pin, arc_out, sense, kind), states in data["arcs"].items():
                if arc_out != o:
                    continue
                out += _timing_group(pin, sense, kind, worst(states))
                # one internal_power group per related pin: the sense latch's two CLK arcs
                # give its rise_power (falling edge) and fall_power (rising edge)
                powers.setdefault(pin, {}).update(mean_power(states))
                if (cell, pin, o) in split:
                    for state, state_sense, tables in states:
                        out += _timing_group(pin, state_sense, kind, tables, state)
                        per_state.append((pin, state, mean_power([(state, state_sense, tables)])))
            for pin, groups in powers.items():
                out += _power_group(pin, groups)
            for pin, state, groups in per_state:
                out += _power_group(pin, groups, state)
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"
