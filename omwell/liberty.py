"""Characterization from extracted netlists and the Liberty writer.

For every combinational arc (input -> output, with the other inputs set to sensitize it)
and for clock -> Q of the latch and flip-flop: cell_rise/cell_fall and rise/fall transition
over 5 input slews x 5 output loads, all table points of an arc in one ngspice run. Input pin
capacitance from the charge an input draws; leakage per input state. Thresholds: delays at
50 % of VDD, slews 20-80 %.

    python -m omwell.liberty      # writes lib/omwell_<corner>_<bias>.lib (make lib)
"""
from __future__ import annotations

import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import build, extract, report, sim, verilog

ROOT = build.ROOT
RUNS = ROOT / "build" / "char"
SLEWS = (0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.4e-9)  # input transition, 20-80 %
LOADS = (1e-15, 2e-15, 4e-15, 8e-15, 16e-15)  # output load for a drive-1 cell; times the drive


def drive(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def evaluate(expr: str, values: dict[str, int]) -> int:
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    py = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\2 if \1 else \3)", py)
    py = py.replace("1'b1", "1").replace("1'b0", "0")
    return int(bool(eval(py, {}, dict(values))))


def arcs(spec: dict) -> list[tuple[str, str, dict, str]]:
    """(input, output, the other inputs, timing sense) for each sensitizable arc."""
    out = []
    for o, expr in spec.get("function", {}).items():
        ins = verilog._inputs(expr)
        for pin in ins:
            others = [i for i in ins if i != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo, hi = evaluate(expr, {**side, pin: 0}), evaluate(expr, {**side, pin: 1})
                if lo != hi:
                    out.append((pin, o, side, "positive_unate" if hi else "negative_unate"))
                    break
    return out


def _sweep(netlist: Path, cell: str, out: str, stimulus: list[str], meas: list[str],
           corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str,
           slews=SLEWS, loads=None) -> list[list[float]]:
    """All slew x load points of one arc in one ngspice run: the four measures per point."""
    loads = loads or [c * drive(cell) for c in LOADS]
    ports = sim.subckt_ports(netlist, cell)
    lines = [f"* {name}", f".include {netlist}"] + sim.header(corner, bias)
    lines += [".param tslew=100p cload=4f"] + stimulus
    lines += [f"Xdut {' '.join(ports)} {cell}", f"Cload {out} 0 'cload'", ".control",
              f"foreach s {' '.join(f'{x * 1e12:g}p' for x in slews)}",
              f"  foreach c {' '.join(f'{x * 1e15:g}f' for x in loads)}",
              "    alterparam tslew=$s", "    alterparam cload=$c", "    reset", "    tran 1p 7n"]
    lines += [f"    meas tran m{k} {m}" for k, m in enumerate(meas)]
    lines += ['    echo "POINT ' + " ".join(f"$&m{k}" for k in range(len(meas))) + '"',
              "  end", "end", ".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    points = [[float(x) for x in line.split()[1:]] for line in stdout.splitlines()
              if line.startswith("POINT")]
    if len(points) != len(slews) * len(loads) or any(len(p) != len(meas) for p in points):
        raise RuntimeError(f"{name}: not every table point was measured; see {run_dir / name}.log")
    return points


def _tables(points: list[list[float]], rise_first: bool, loads, slews=SLEWS) -> dict:
    n = len(loads)
    grid = lambda k: [[points[i * n + j][k] for j in range(n)] for i in range(len(slews))]
    first, second = ("rise", "fall") if rise_first else ("fall", "rise")
    return {f"cell_{first}": grid(0), f"{first}_transition": grid(1),
            f"cell_{second}": grid(2), f"{second}_transition": grid(3), "loads": loads}


def _edge_meas(trig: str, trig_edge: str, n_trig: int, out: str, out_edge: str, v: float) -> list[str]:
    h, lo, hi = v / 2, 0.2 * v, 0.8 * v
    a, b = (lo, hi) if out_edge == "rise" else (hi, lo)
    return [f"trig v({trig}) val={h} {trig_edge}={n_trig} targ v({out}) val={h} {out_edge}=1",
            f"trig v({out}) val={a} {out_edge}=1 targ v({out}) val={b} {out_edge}=1"]


def arc_tables(netlist: Path, cell: str, pin: str, out: str, side: dict, sense: str,
               corner: sim.Corner, bias: sim.Bias, run_dir: Path, slews=SLEWS, loads=None) -> dict:
    """A combinational arc: the input rises (at 0.3 ns), then falls (at 3 ns)."""
    v = corner.vdd
    stimulus = [f"V{pin} {pin} 0 PWL(0 0 0.3n 0 '0.3n+tslew/0.6' {v} 3n {v} '3n+tslew/0.6' 0)"]
    stimulus += [f"V{p} {p} 0 {val * v}" for p, val in side.items()]
    out_r, out_f = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    meas = _edge_meas(pin, "rise", 1, out, out_r, v) + _edge_meas(pin, "fall", 1, out, out_f, v)
    loads = loads or [c * drive(cell) for c in LOADS]
    points = _sweep(netlist, cell, out, stimulus, meas, corner, bias, run_dir,
                    f"{cell}_{pin}_{out}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}", slews, loads)
    return _tables(points, out_r == "rise", loads, slews)


def clock_tables(netlist: Path, cell: str, seq: dict, corner: sim.Corner, bias: sim.Bias,
                 run_dir: Path, slews=SLEWS, loads=None) -> dict:
    """Clock (or enable) -> Q: Q rises at the first rising edge (D high), falls at the
    second (D low). The flip-flop is reset first; the latch starts transparent with D low."""
    v = corner.vdd
    clk = seq.get("clock") or seq["enable"]
    d, q = seq["data"], seq["output"]
    ramp = "'{t}+tslew/0.6'"
    stimulus = [f"V{clk} {clk} 0 PWL(0 {v if 'enable' in seq else 0} 0.5n {v if 'enable' in seq else 0} "
                f"0.52n 0 1n 0 {ramp.format(t='1n')} {v} 2.5n {v} {ramp.format(t='2.5n')} 0 "
                f"4n 0 {ramp.format(t='4n')} {v})",
                f"V{d} {d} 0 PWL(0 0 0.7n 0 0.72n {v} 3n {v} 3.02n 0)"]
    if "reset_b" in seq:
        stimulus.append(f"V{seq['reset_b']} {seq['reset_b']} 0 PWL(0 0 0.4n 0 0.42n {v})")
    meas = _edge_meas(clk, "rise", 1, q, "rise", v) + _edge_meas(clk, "rise", 2, q, "fall", v)
    loads = loads or [c * drive(cell) for c in LOADS]
    points = _sweep(netlist, cell, q, stimulus, meas, corner, bias, run_dir,
                    f"{cell}_{clk}_{q}_{corner.name}_{bias.name}_{len(slews)}x{len(loads)}", slews, loads)
    return _tables(points, True, loads, slews)


def pin_capacitance(netlist: Path, cell: str, pin: str, side: dict, corner: sim.Corner,
                    bias: sim.Bias, run_dir: Path) -> float:
    """The charge an input draws while it rises (100 ps, 20-80 %), over VDD: farads."""
    v = corner.vdd
    ports = sim.subckt_ports(netlist, cell)
    lines = [f"* {cell} {pin} capacitance", f".include {netlist}"] + sim.header(corner, bias)
    lines += [f"V{pin} {pin} 0 PWL(0 0 0.5n 0 0.667n {v})"]
    lines += [f"V{p} {p} 0 {val * v}" for p, val in side.items() if p != pin]
    lines += [f"Xdut {' '.join(ports)} {cell}", ".tran 1p 2n",
              f".meas tran q integ i(V{pin}) from=0.4n to=1.8n", ".end"]
    found = sim.run("\n".join(lines) + "\n", run_dir, f"{cell}_{pin}_cap_{corner.name}_{bias.name}")
    return abs(found["q"]) / v


def leakage(netlist: Path, cell: str, inputs: dict, corner: sim.Corner, bias: sim.Bias,
            run_dir: Path) -> float:
    """Static power from VDD and the well biases in one input state: watts."""
    found = sim.dc_levels(netlist, cell, corner, bias, run_dir, [], inputs)
    return (abs(found["i_vvdd"]) * corner.vdd + abs(found["i_vvpw"] * bias.vpw(corner))
            + abs(found["i_vvnw"] * bias.vnw(corner)))


def characterize(cell: str, corner: sim.Corner, bias: sim.Bias) -> dict:
    spec = verilog.definition(ROOT / "cells" / cell)
    netlist = extract.extract(cell).resolve()
    run = (RUNS / cell).resolve()
    sub = build.cdl.read(ROOT / "cells" / cell / f"{cell}.cdl")[cell]
    inputs = [p for p in sub.ports if sub.pin_dirs.get(p) == "input"]
    data: dict = {"arcs": [], "caps": {}, "leakage": {}}
    for pin in inputs:
        data["caps"][pin] = pin_capacitance(netlist, cell, pin, {i: 0 for i in inputs}, corner, bias, run)
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, bits))
        if "sequential" in spec and "reset_b" in spec["sequential"]:
            state[spec["sequential"]["reset_b"]] = 1
        data["leakage"][tuple(sorted(state.items()))] = leakage(netlist, cell, state, corner, bias, run)
        if "sequential" in spec:
            break  # one state: the stored value is not an input
    if "function" in spec:
        for pin, out, side, sense in arcs(spec):
            data["arcs"].append((pin, out, sense, "combinational",
                                 arc_tables(netlist, cell, pin, out, side, sense, corner, bias, run)))
    elif "sequential" in spec:
        seq = spec["sequential"]
        clk = seq.get("clock") or seq["enable"]
        data["arcs"].append((clk, seq["output"], "non_unate", "rising_edge",
                             clock_tables(netlist, cell, seq, corner, bias, run)))
    return data


def liberty_function(expr: str) -> str:
    """A Verilog expression in Liberty's function syntax (no ?:, constants as 0 and 1)."""
    expr = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\1 & \2) | (!\1 & \3)", expr)
    return expr.replace("1'b1", "1").replace("1'b0", "0")


def _vals(rows: list[list[float]], scale: float) -> str:
    return ", \\\n          ".join('"' + ", ".join(f"{x * scale:.5f}" for x in row) + '"' for row in rows)


def _when(state: tuple) -> str:
    return " & ".join(p if v else f"!{p}" for p, v in state)


def write_lib(corner: sim.Corner, bias: sim.Bias, results: dict[str, dict], areas: dict[str, float]) -> str:
    name = f"omwell_{corner.name}_{bias.name}"
    vpw, vnw = bias.vpw(corner), bias.vnw(corner)
    out = [f"/* Generated by `make lib` (python -m omwell.liberty); do not edit. */",
           f"/* {corner.name} {corner.vdd} V {corner.temp:g} C, VPW {vpw:g} V, VNW {vnw:g} V; "
           "from ngspice runs on klayout-pex extracted netlists. */",
           f"library ({name}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
           '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
           "  capacitive_load_unit (1, pf);", '  leakage_power_unit : "1nW";',
           '  pulling_resistance_unit : "1kohm";',
           f"  default_max_transition : {SLEWS[-1] * 1e9:g};",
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
           "  lu_table_template (delay_5x5) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           '    index_1 ("' + ", ".join(f"{s * 1e9:g}" for s in SLEWS) + '");',
           '    index_2 ("' + ", ".join(f"{c * 1e12:g}" for c in LOADS) + '");', "  }"]
    for cell in sorted(areas):
        data = results.get(cell, {"arcs": [], "caps": {}, "leakage": {}})
        spec = verilog.definition(ROOT / "cells" / cell)
        leak = data["leakage"]
        out += [f"  cell ({cell}) {{", f"    area : {areas[cell]:.4f};"]
        if leak:
            out.append(f"    cell_leakage_power : {sum(leak.values()) / len(leak) * 1e9:.5f};")
            for state, watts in sorted(leak.items()):
                if state:
                    out += ["    leakage_power () {", f'      when : "{_when(state)}";',
                            f"      value : {watts * 1e9:.5f};", "    }"]
        out += ['    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }',
                '    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }',
                '    pg_pin (VPW) { voltage_name : VPW; pg_type : pwell; physical_connection : device_layer; }',
                '    pg_pin (VNW) { voltage_name : VNW; pg_type : nwell; physical_connection : device_layer; }']
        seq = spec.get("sequential")
        if seq and seq["kind"] == "flipflop":
            out += ['    ff (IQ, IQN) {', f'      next_state : "{seq["data"]}";',
                    f'      clocked_on : "{seq["clock"]}";', f'      clear : "!{seq["reset_b"]}";', "    }"]
        elif seq:
            out += ['    latch (IQ, IQN) {', f'      enable : "{seq["enable"]}";',
                    f'      data_in : "{seq["data"]}";', "    }"]
        for pin, cap in sorted(data["caps"].items()):
            extra = ["      clock : true;"] if seq and pin == seq.get("clock") else []
            out += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {cap * 1e12:.5f};",
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                    '      related_bias_pin : "VPW VNW";'] + extra + ["    }"]
        outputs = list(spec.get("function", {})) + ([seq["output"]] if seq else [])
        for o in outputs:
            func = liberty_function(spec["function"][o]) if "function" in spec else "IQ"
            # the tables' largest load is the largest one the cell is characterized for
            out += [f"    pin ({o}) {{", "      direction : output;", f'      function : "{func}";',
                    f"      max_capacitance : {LOADS[-1] * drive(cell) * 1e12:g};",
                    '      related_power_pin : VDD;', '      related_ground_pin : VSS;',
                    '      related_bias_pin : "VPW VNW";']
            for pin, arc_out, sense, kind, tables in data["arcs"]:
                if arc_out != o:
                    continue
                out += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                        f"        timing_type : {kind};"]
                for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    out += [f"        {key} (delay_5x5) {{",
                            '          index_2 ("' + ", ".join(f"{c * 1e12:g}" for c in tables["loads"]) + '");',
                            f"          values ({_vals(tables[key], 1e9)});", "        }"]
                out.append("      }")
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def _interpolate(xs, ys, table, x, y) -> float:
    """Bilinear interpolation in a 2-D table (x along rows, y along columns)."""
    import bisect
    i = min(max(bisect.bisect(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect(ys, y) - 1, 0), len(ys) - 2)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - fx) * (1 - fy) * table[i][j] + fx * (1 - fy) * table[i + 1][j]
            + (1 - fx) * fy * table[i][j + 1] + fx * fy * table[i + 1][j + 1])


SPOT_SLEW = 0.15e-9  # between the table's 0.1 and 0.2 ns
SPOT_LOAD = 6e-15  # times the drive: between 4 and 8 fF


def spot_check(cell: str, lib_text: str, netlist: Path, corner: sim.Corner, bias: sim.Bias,
               run_dir: Path) -> dict[str, tuple[float, float]]:
    """One arc of the cell re-simulated between table points: {table: (simulated, from the
    Liberty's interpolation)} for cell_rise and cell_fall, in seconds."""
    from liberty.parser import parse_liberty

    lib = parse_liberty(lib_text)
    template = lib.get_groups("lu_table_template", "delay_5x5")[0]
    index_1 = [float(v) * 1e-9 for v in template.get_array("index_1")[0]]
    group = lib.get_groups("cell", cell)[0]
    spec = verilog.definition(ROOT / "cells" / cell)
    load = SPOT_LOAD * drive(cell)
    if "function" in spec:
        pin, out, side, sense = arcs(spec)[0]
        sim_tables = arc_tables(netlist, cell, pin, out, side, sense, corner, bias, run_dir,
                                (SPOT_SLEW,), [load])
    else:
        seq = spec["sequential"]
        pin, out = seq.get("clock") or seq["enable"], seq["output"]
        sim_tables = clock_tables(netlist, cell, seq, corner, bias, run_dir, (SPOT_SLEW,), [load])
    timing = next(t for t in group.get_groups("pin", out)[0].get_groups("timing")
                  if str(t["related_pin"]).strip('"') == pin)
    result = {}
    for key in ("cell_rise", "cell_fall"):
        table = timing.get_groups(key)[0]
        index_2 = [float(v) * 1e-12 for v in table.get_array("index_2")[0]]
        values = [[float(v) * 1e-9 for v in row] for row in table.get_array("values")]
        result[key] = (sim_tables[key][0][0], _interpolate(index_1, index_2, values, SPOT_SLEW, load))
    return result


def main() -> int:
    cells = build.cell_names()
    areas = {c: w * h for c, (w, h) in report.lef_sizes(ROOT / "lef" / "omwell.lef").items()}
    logic = [c for c in cells if set(verilog.definition(ROOT / "cells" / c)) & {"function", "sequential"}]
    extract.extract_all(logic)
    jobs = [(c, corner, bias) for corner in sim.CORNERS for bias in sim.BIASES for c in logic]
    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        done = list(pool.map(lambda j: (j, characterize(*j)), jobs))
    (ROOT / "lib").mkdir(exist_ok=True)
    for corner in sim.CORNERS:
        for bias in sim.BIASES:
            results = {c: data for (c, co, b), data in done if co == corner and b == bias}
            path = ROOT / "lib" / f"omwell_{corner.name}_{bias.name}.lib"
            path.write_text(write_lib(corner, bias, results, areas))
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
