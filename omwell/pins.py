"""Input pin capacitances (the charge an input's edge draws or returns, in every state of
the other inputs and of the stored value) and leakage per input state."""
from __future__ import annotations

from pathlib import Path

from . import held, sim, verilog
from .stimulus import _head, _ns, _ramps, holding

TSTEP = "10p"  # transient step of the pin capacitances (a charge, not a crossing)
CAP_EDGE = 0.3e-9  # the measured edge of an input (50 %), from the held state or operating point
CAP_SLEW = 0.1e-9  # its 20-80 % slew


def pin_capacitances(netlist: Path, cell: str, spec: dict, inputs: list[str], corner: sim.Corner,
                     bias: sim.Bias, run_dir: Path) -> dict[str, dict[str, list[float]]]:
    """Each input's capacitance in every state of the other inputs and of the stored value
    (held.states: a storing cell's from its held state, other cells' from the operating
    point), for a rising and a falling edge: the charge the input draws (returns) during its
    edge (100 ps, 20-80 %) over VDD, in farads. One copy of the cell per input and state in
    one run; a storing cell's states each in a run of their own (ngspice's operating point
    under an .ic takes time that grows with the square of the nodes)."""
    storing = bool({"sequential", "comparator"} & set(spec))
    states = held.states(spec, inputs)
    caps: dict[str, dict[str, list[float]]] = {p: {"rise": [], "fall": []} for p in inputs}
    for group in ([[st] for st in states] if storing else [states]):
        name = f"{cell}_cap_{group[0].name if storing else 'all'}_{corner.name}_{bias.name}"
        found = _cap_run(netlist, cell, spec, inputs, group, storing, corner, bias, run_dir, name)
        for pin, st, q in found:
            caps[pin]["fall" if st.level(pin) else "rise"].append(abs(q) / corner.vdd)
    return caps


def _cap_run(netlist: Path, cell: str, spec: dict, inputs: list[str], states: list[held.State], storing: bool,
             corner: sim.Corner, bias: sim.Bias, run_dir: Path, name: str) -> list[tuple[str, held.State, float]]:
    """(input, state, charge) of each input's edge from each of the states, one run."""
    v = corner.vdd
    ports = sim.subckt_ports(netlist, cell)
    lines = _head(netlist, cell, corner, bias, name)
    meas, copies = [], []
    for st in states:
        nodes = held.snapshot(netlist, cell, holding(spec, inputs, st, v), corner, bias, run_dir) if storing else {}
        for pin in inputs:
            k = len(copies)
            for p in inputs:
                edges = [(_ns(CAP_EDGE), (1 - st.level(p)) * v, _ns(CAP_SLEW))] if p == pin else []
                # plain ramps: the charge of an edge does not depend on its shape
                lines.append(_ramps(f"{p}_{k}", st.level(p) * v, edges))
            lines.append(f"X{k} {' '.join(p if p in verilog.POWER else f'{p}_{k}' for p in ports)} {cell}")
            lines += held.initial(nodes, f"x{k}", {p: f"{p}_{k}" for p in ports if p not in verilog.POWER})
            meas.append(f".meas tran q{k} integ i(V{pin}_{k}) from={_ns(CAP_EDGE - 0.2e-9)} "
                        f"to={_ns(CAP_EDGE + 1.3e-9)}")
            copies.append((pin, st))
    lines += [f".tran {TSTEP} {_ns(CAP_EDGE + 1.5e-9)}"]
    found = sim.run("\n".join(lines + meas + [".end"]) + "\n", run_dir, name)
    return [(pin, st, found[f"q{k}"]) for k, (pin, st) in enumerate(copies)]


def leakages(netlist: Path, cell: str, states: list[dict], corner: sim.Corner, bias: sim.Bias,
             run_dir: Path) -> list[float]:
    """Static power (W) from VDD and the well biases in each input state, one operating
    point per state, all in one run (for a sequential cell: states that fix its content)."""
    v = corner.vdd
    ports = sim.subckt_ports(netlist, cell)
    name = f"{cell}_leak_{corner.name}_{bias.name}"
    pins = list(states[0])
    # the kit's own solver (Sparse), not KLU: KLU's operating points of the holding cells
    # moved in the sixth digit from run to run
    lines = [line for line in _head(netlist, cell, corner, bias, name) if line != ".option klu"]
    lines += [".param " + " ".join(f"l{p}=0" for p in pins)] if pins else []
    lines += [f"V{p} {p} 0 'l{p}'" for p in pins] + [f"Xdut {' '.join(ports)} {cell}", ".control"]
    for state in states:
        lines += [f"alterparam l{p}={state[p] * v:g}" for p in pins]
        lines += ["reset", "op", "let a = i(vvdd)", "let b = i(vvpw)", "let c = i(vvnw)",
                  'echo "LEAK $&a $&b $&c"', "destroy all"]
    lines += [".endc", ".end"]
    stdout = sim.run_deck("\n".join(lines) + "\n", run_dir, name)
    found = [[float(x) for x in line.split()[1:]] for line in stdout.splitlines() if line.startswith("LEAK ")]
    if len(found) != len(states):
        raise RuntimeError(f"{name}: not every state was measured; see {run_dir / name}.log")
    return [abs(a) * v + abs(b * bias.vpw(corner)) + abs(c * bias.vnw(corner)) for a, b, c in found]
