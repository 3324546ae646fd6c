"""The sense latch's Liberty decision values from either form kpex gives its netlist (row
`regen-senselatch-forms` of docs/unmet.md): met when they print the same.

kpex's forms of omw_senselatch_1 differ in two ways (12 extractions here, compared with
their nets mapped through the devices and resistors):
- renumberings of one circuit: element order, net numbers, source and drain swapped;
- one capacitor, 3.54 aF from VSS to the gate poly of `dn` (XM3/XM7's drain), on the gate
  of one or the other of XM5's two 0.3 um fingers (the 32.6 ohm and the 18.8 ohm ends of
  dn's poly): kpex puts it on the finger it numbers first. 11 of 12 put it on the 32.6 ohm
  finger, the circuit lib/ is made from.
Both move the decision's delays by 1 fs (ngspice follows the netlist's order in its last
digits), and a 1 fs move changes a printed value (10 fs) where it crosses a rounding
boundary. Of the two, the renumbering is what moved a printed value here: tt, CLK -> Q at
0.7 ns and 0.2443 pF printed 1.18362 (lib/, build/pex) but 1.18361 from a renumbering of the
same circuit, from the other form and from the same netlist with its elements in reverse
order; the capacitor moved within one netlist's order moved 2 to 5 values by 1 fs and no
printed one (tt and ss, zero bias).

So the test builds, from this run's extracted netlist, the other form as kpex returns it:
the capacitor on dn's other gate and the elements in another order (reversed: a renumbering
of the kind kpex gives, which reproduced a real one's values to the bit at tt). From both,
at tt and ss with zero bias, it measures the decision arcs the Liberty prints for the sense
latch, CLK -> Q and CLK -> QN rising_edge (cell_fall, 7 slews x 7 loads), through the
product's own path (liberty.benches, each CLK arc's limit search for max_capacitance and its
pace, then the tables), and counts the printed values (liberty._num) that differ.
About 7 CPU minutes: 8 limit searches and 4 table sweeps of the 1,700-element netlist per
form.
"""
from __future__ import annotations

import json
from pathlib import Path

from omwell import extract, held, liberty, sim

CELL = "omw_senselatch_1"
CONDITIONS = [(corner, sim.BIASES[0]) for corner in sim.CORNERS]  # tt and ss, zero bias
DIGITS = 5  # the Liberty's delays: ns to 5 decimals (liberty._vals)


def _statements(lines: list[str]) -> list[list[int]]:
    """Each statement's line indices (a first line and its continuation lines)."""
    out: list[list[int]] = []
    for i, line in enumerate(lines):
        if line.startswith("+") and out:
            out[-1].append(i)
        else:
            out.append([i])
    return out


def _base(node: str) -> str:
    return node.split(".")[0]


def moved(text: str) -> tuple[str, str, str]:
    """(the netlist with the VSS capacitor on dn's gate poly on dn's other gate, where it
    was, where it is now), each gate named by its poly's resistance (the same in every form).
    Fails when the netlist does not hold that capacitor: the variation then no longer applies."""
    lines = text.splitlines()
    statements = [" ".join(lines[i] if k == 0 else lines[i][1:] for k, i in enumerate(s))
                  for s in _statements(lines)]
    devices = [s.split()[1:6] for s in statements if s.startswith("X")]  # d g s b model
    # dn: the net that INP's NMOS pull down (their drain) and that gates other devices
    pulled = {_base(n) for d, g, s, b, model in devices if _base(g) == "INP" and "nmos" in model
              for n in (d, s)}
    dn = pulled & {_base(g) for d, g, s, b, model in devices}
    assert len(dn) == 1, f"not one net pulled down by INP's NMOS that gates devices: {sorted(dn)}"
    gates = sorted({g for d, g, s, b, model in devices if _base(g) in dn})
    assert len(gates) == 2, f"dn's gates are not two nodes: {gates}"
    caps = [i for i, line in enumerate(lines) if line.startswith("C") and "VSS" in line.split()[1:3]
            and set(line.split()[1:3]) & set(gates)]
    assert len(caps) == 1, f"not one capacitor from VSS to dn's gates {gates}: {[lines[i] for i in caps]}"
    words = lines[caps[0]].split()
    at = next(n for n in words[1:3] if n in gates)
    other = next(g for g in gates if g != at)

    def gate(node: str) -> str:
        ohms = [float(s.split()[3]) for s in statements if s.startswith("R") and node in s.split()[1:3]]
        assert len(ohms) == 1, f"{node}: not one resistor: {ohms}"
        return f"C {words[3]} to VSS on dn's {ohms[0]:.1f} ohm gate"

    lines[caps[0]] = " ".join(words[:1] + [other if n == at else n for n in words[1:3]] + words[3:])
    assert gate(at) != gate(other), f"dn's two gates cannot be told apart: {gate(at)}"
    return "\n".join(lines) + "\n", gate(at), gate(other)


def reordered(text: str) -> str:
    """The netlist with the elements of its subcircuit in reverse order."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.upper().startswith(".SUBCKT"))
    end = next(i for i, line in enumerate(lines) if line.upper().startswith(".ENDS"))
    body = [s for s in _statements(lines[start + 1:end]) if lines[start + 1 + s[0]].strip()]
    return "\n".join(lines[:start + 1] + [lines[start + 1 + i] for s in reversed(body) for i in s]
                     + lines[end:]) + "\n"


def forms(text: str) -> dict[str, str]:
    """{label: netlist text}: this run's form as extracted, and the other form kpex returns,
    the capacitor on dn's other gate and the elements in another order."""
    other, was, now = moved(text)
    return {f"as extracted, {was}": text, f"in reverse order, {now}": reordered(other)}


def decision(netlist: Path, corner: sim.Corner, bias: sim.Bias, run: Path) -> dict[str, dict]:
    """{output: its tables} of the sense latch's decision (CLK rising, the output falling)
    as `python -m omwell.liberty` makes them: every CLK arc's limit search (max_capacitance,
    the least over an output's arcs, and the arc's pace), then the arc's tables."""
    shape = liberty.driver_shape(corner, bias)
    benches = liberty.benches(CELL, netlist, corner, shape)
    found = [((CELL, corner.name, bias.name, "limit", bench.out) + key, liberty.limit(bench, corner, bias, run))
             for key, bench in benches]
    limits = liberty.max_capacitances(found)[(CELL, corner.name, bias.name)]
    return {bench.out: liberty.tables(liberty.paced(bench, limits["pace"][key]), corner, bias, run,
                                      limits["cmax"][bench.out])
            for key, bench in benches if key[2] == "rising_edge"}


def printed(x: float) -> str:
    return liberty._num(x * 1e9, DIGITS)


def compare(built: dict[str, str], name: str, run: Path, monkeypatch) -> tuple[int, int, list[str], dict]:
    """(values that differ, values compared, the differences named, every table) between
    the two forms."""
    tables: dict = {}
    for k, (label, form) in enumerate(built.items()):
        path = run / f"form{k}" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(form)
        # a held state is simulated once per process and kept by its name, not its netlist
        monkeypatch.setattr(held, "_SNAPSHOTS", {})
        for corner, bias in CONDITIONS:
            tables[label, corner.name, bias.name] = decision(path, corner, bias, path.parent / corner.name)
    a, b = built
    n = m = 0
    named = []
    for corner, bias in CONDITIONS:
        ta, tb = tables[a, corner.name, bias.name], tables[b, corner.name, bias.name]
        for out in sorted(ta):
            if ta[out]["loads"] != tb[out]["loads"]:
                named.append(f"{corner.name} {bias.name} {out}: the loads differ: {ta[out]['loads']} "
                             f"vs {tb[out]['loads']}")
            for i, slew in enumerate(ta[out]["slews"]):
                for j, load in enumerate(ta[out]["loads"]):
                    pa, pb = printed(ta[out]["cell_fall"][i][j]), printed(tb[out]["cell_fall"][i][j])
                    m += 1
                    if pa != pb:
                        n += 1
                        named.append(f"{corner.name} {bias.name} CLK -> {out} cell_fall at {slew * 1e9:g} ns, "
                                     f"{load * 1e12:g} pF: {pa} vs {pb}")
    return n, m, [f"{a} vs {b}:"] + named, tables


def test_senselatch_decision_is_the_same_from_either_form(tmp_path, monkeypatch, measured):
    monkeypatch.setattr(liberty, "RUNS", tmp_path / "char")  # the driver's shape, if not yet made
    netlist = extract.cached(CELL).resolve()
    n, m, named, tables = compare(forms(netlist.read_text()), netlist.name, tmp_path, monkeypatch)
    (tmp_path / "tables.json").write_text(json.dumps(
        {" | ".join(k): {o: t["cell_fall"] for o, t in v.items()} for k, v in tables.items()}, indent=1))
    measured("regen-senselatch-forms", f"{n} of {m} printed values differ")
    assert n == 0, f"{n} of {m} printed decision delays differ between the forms; " + "\n".join(named)
