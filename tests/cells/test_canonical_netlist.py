"""The canonical form of extracted netlists (omwell/canon.py): every form klayout-pex was
seen to return of one layout gives one text, a real difference in the circuit gives another,
and the canonical netlist simulates as kpex's own.

The forms kpex was seen to return (docs/characterization.md, "One netlist per cell"): the
elements in another order, unnamed nets under other numbers, a transistor's source and
drain swapped with their areas and perimeters, the ports in another order. `forms` makes
each from a netlist as kpex wrote it. (A capacitor on another node, also seen, is another
circuit: the form keeps it apart, test_a_real_difference_stays_a_difference.)"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from omwell import bounds, canon, sim

from test_extracted_function import LOGIC, extracted

ROOT = Path(__file__).resolve().parent.parent.parent
CASE = ROOT / "tests" / "cases" / "canon_nand2.spice"
CASE_PORTS = ["A", "B", "Y", "VDD", "VSS", "VPW", "VNW"]
DEVICE_CELLS = LOGIC + ["omw_decap_4", "omw_tiehi", "omw_tielo"]


def _split(text: str) -> tuple[list[str], str, list[str], str]:
    """(comment lines, the .SUBCKT line, element statements, the .ENDS line)."""
    lines = text.replace("\n+", " ").splitlines()
    head = [ln for ln in lines if ln.startswith("*")]
    subckt = next(ln for ln in lines if ln.upper().startswith(".SUBCKT"))
    ends = next(ln for ln in lines if ln.upper().startswith(".ENDS"))
    body = [ln for ln in lines if ln and ln[0] in "XRCxrc"]
    return head, subckt, body, ends


def _join(head, subckt, body, ends) -> str:
    return "\n".join(head + [subckt] + body + [ends, ""])


def _swap_sides(statement: str) -> str:
    """A MOSFET with drain and source exchanged, ad/as and pd/ps with them; a resistor's or
    capacitor's two ends exchanged."""
    w = statement.split()
    if w[0][0] in "Xx":
        w[1], w[3] = w[3], w[1]
        swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
        w[6:] = [f"{swap.get(k, k)}={v}" for k, v in (x.split("=", 1) for x in w[6:])]
    else:
        w[1], w[2] = w[2], w[1]
    return " ".join(w)


def _renumbered(body: list[str]) -> list[str]:
    """Every unnamed net's number ($N) and every element's name numbered otherwise."""
    numbers = sorted({int(n) for s in body for n in re.findall(r"\$(\d+)", " ".join(s.split()[1:]))})
    new = dict(zip(numbers, reversed([n + 100 for n in numbers])))
    out = []
    for k, s in enumerate(body):
        name, rest = s.split(" ", 1)
        out.append(f"{name[0]}e{len(body) - k} " + re.sub(r"\$(\d+)", lambda m: f"${new[int(m.group(1))]}", rest))
    return out


def forms(text: str) -> dict[str, str]:
    head, subckt, body, ends = _split(text)
    name, ports = subckt.split()[:2], subckt.split()[2:]
    return {
        "elements reversed, nets and elements renumbered": _join(head, subckt, _renumbered(body[::-1]), ends),
        "every source and drain swapped, every R and C turned": _join(head, subckt, [_swap_sides(s) for s in body], ends),
        "ports reversed, elements sorted by their text": _join(head, " ".join(name + ports[::-1]), sorted(body), ends),
        "another header": _join(["* Date: another day"] + head, subckt, body, ends),
    }


def _canonical(text: str, cell: str, ports: list[str]) -> str:
    return canon.canonical(text, Path(f"{cell}.spice"), cell, ports)


# --- the small case ---------------------------------------------------------------------

def test_every_form_of_the_small_case_gives_one_text():
    text = CASE.read_text()
    one = _canonical(text, "toy_nand2", CASE_PORTS)
    for what, form in forms(text).items():
        assert form != text, what
        assert _canonical(form, "toy_nand2", CASE_PORTS) == one, what
    assert one.splitlines()[1] == ".SUBCKT toy_nand2 " + " ".join(CASE_PORTS)


def test_a_real_difference_stays_a_difference():
    """A capacitor moved to another node (the form kpex was also seen to give the sense
    latch), a value changed in its last digit, and a source and drain swapped without their
    areas are other circuits: each gives another text."""
    text = CASE.read_text()
    one = _canonical(text, "toy_nand2", CASE_PORTS)
    moved = text.replace("Cext_7 Y.$0.Metal1 VSS", "Cext_7 Y.P0.nSD VSS")
    value = text.replace("0.0125555f", "0.0125556f")
    bare = text.replace("X$1 \\$7 A.P0.GatPoly Y.P0.nSD", "X$1 Y.P0.nSD A.P0.GatPoly \\$7")
    for changed in (moved, value, bare):
        assert changed != text
        assert _canonical(changed, "toy_nand2", CASE_PORTS) != one


def _symmetric(groups: int) -> str:
    """`groups` pairs of unnamed nodes, each pair two equal paths A - n - B (the paths of
    one pair alike, each pair's resistance its own): colour refinement cannot tell a pair's
    two nodes apart, so the form tries 2^groups namings."""
    lines = [".SUBCKT sym A B"]
    for g in range(groups):
        for k in range(2):
            n = f"\\${2 * g + k}"
            lines += [f"R{g}_{k}a A {n} {10 + g}", f"R{g}_{k}b {n} B {10 + g}"]
    return "\n".join(lines + [".ENDS sym", ""])


def test_tied_nodes_within_the_bound_give_one_text():
    assert 2 ** 6 == bounds.CANON_LEAVES
    text = _symmetric(6)
    one = _canonical(text, "sym", ["A", "B"])
    for what, form in forms(text).items():
        assert _canonical(form, "sym", ["A", "B"]) == one, what


def test_tied_nodes_past_the_bound_fail_naming_it():
    with pytest.raises(canon.CanonError, match=f"more than {bounds.CANON_LEAVES} tied namings"):
        _canonical(_symmetric(7), "sym", ["A", "B"])


@pytest.mark.parametrize("fault,where", [
    ("Q1 a b c", "sym.spice:3: an element of a kind"),
    ("R9 A B", "sym.spice:3: a resistor or capacitor is two nodes and a value"),
    ("X9 A B A sg13_lv_nmos w=1u", "sym.spice:3: a device is four nodes"),
])
def test_a_garbled_line_is_named(fault, where):
    text = _symmetric(1).replace(".SUBCKT sym A B\n", f".SUBCKT sym A B\nR0 A B 1\n{fault}\n")
    with pytest.raises(canon.CanonError, match=re.escape(where)):
        _canonical(text, "sym", ["A", "B"])


def test_missing_ends_wrong_ports_and_bad_bytes_are_named(tmp_path):
    with pytest.raises(canon.CanonError, match="no complete .SUBCKT sym"):
        _canonical(_symmetric(1).replace(".ENDS sym\n", ""), "sym", ["A", "B"])
    with pytest.raises(canon.CanonError, match=r"ports \['A', 'B'\] are not the CDL's"):
        _canonical(_symmetric(1), "sym", ["A", "C"])
    bad = tmp_path / "bad.spice"
    bad.write_bytes(_symmetric(1).encode() + b"* \xff\n")
    (tmp_path / "sym.cdl").write_text(".SUBCKT sym A B\n.ENDS\n")
    out = tmp_path / "out.spice"
    with pytest.raises(canon.CanonError, match="bad.spice: not UTF-8"):
        canon.write(bad, tmp_path / "sym.cdl", "sym", out)
    assert not out.exists() and not list(tmp_path.glob(".out.spice*"))


# --- every cell's own extraction ----------------------------------------------------------

def _raw(cell: str) -> Path:
    netlist = extracted(cell)
    found = sorted(netlist.parent.glob("kpex/*/*_k25d_pex_netlist.spice"))
    assert len(found) == 1, f"{cell}: kpex's own netlist: {found}"
    return found[0]


@pytest.mark.parametrize("cell", DEVICE_CELLS)
def test_every_order_kpex_returns_gives_one_netlist(cell):
    """kpex's netlist of the cell and every form of it give the text the simulations read."""
    netlist = extracted(cell)
    ports = canon.cdl_ports(ROOT / "build" / "cdl" / f"{cell}.cdl", cell)
    raw = _raw(cell).read_text()
    assert _canonical(raw, cell, ports) == netlist.read_text()
    for what, form in forms(raw).items():
        assert _canonical(form, cell, ports) == netlist.read_text(), f"{cell}: {what}"


def _edge_deck(netlist: Path, cell: str) -> str:
    """The output's 50 % crossing and VDD's charge as the first input rises (the others at
    the level that lets it through), tt, zero bias."""
    vdd = sim.CORNERS[0].vdd
    pin, out, rest = {"omw_inv_1": ("A", "Y", {}), "omw_nand2_1": ("A", "Y", {"B": vdd}),
                      "omw_aoi21_1": ("A1", "Y", {"A2": vdd, "B1": 0.0})}[cell]
    lines = [f"* {cell} edge", f".include {netlist}"] + sim.header(sim.CORNERS[0], sim.BIASES[0])
    lines += [f"V{pin} {pin} 0 pwl(0 0 100p 0 150p {vdd})"] + [f"V{p} {p} 0 {v}" for p, v in rest.items()]
    lines += [f"Xdut {' '.join(sim.subckt_ports(netlist, cell))} {cell}", f"Cload {out} 0 4f",
              ".tran 0.5p 600p", f".meas tran tcross when v({out})={vdd / 2} fall=1",
              ".meas tran qdd integ i(Vvdd) from=0 to=600p", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cell", ["omw_inv_1", "omw_nand2_1", "omw_aoi21_1"])
def test_the_canonical_netlist_simulates_as_kpex_wrote_it(cell, tmp_path):
    """The same edge from kpex's netlist and from the canonical one: within 1e-6 (ngspice's
    last digits follow the element order); the source and drain areas of one transistor
    left behind when its terminals swap move it by far more (the check can fail)."""
    raw, netlist = _raw(cell), extracted(cell)
    text = netlist.read_text()
    first = next(ln for ln in text.splitlines() if ln.startswith("X")
                 and len({w.split("=")[1] for w in ln.split() if w.split("=")[0] in ("as", "ad")}) == 2)
    w = first.split()
    w[1], w[3] = w[3], w[1]  # drain and source swapped, their areas not
    damaged = tmp_path / "damaged.spice"
    damaged.write_text(text.replace(first, " ".join(w)))
    runs = {name: sim.run(_edge_deck(path, cell), tmp_path / name, cell)
            for name, path in (("kpex", raw), ("canonical", netlist), ("damaged", damaged))}
    for key in ("tcross", "qdd"):
        a, b, d = runs["kpex"][key], runs["canonical"][key], runs["damaged"][key]
        assert abs(b - a) <= 1e-6 * abs(a), f"{cell} {key}: kpex {a}, canonical {b}"
        assert abs(d - a) > 1e-4 * abs(a), f"{cell} {key}: the damaged copy {d} moved nothing from {a}"


# --- the one difference the canonical form cannot remove -----------------------------------

SENSE = "omw_senselatch_1"
PRINTED = {"cell_fall": (1e9, 5), "fall_transition": (1e9, 5), "fall_power": (1e12, 6)}  # as libwriter prints them


def _split_statements(lines: list[str]) -> list[list[int]]:
    out: list[list[int]] = []
    for i, line in enumerate(lines):
        if line.startswith("+") and out:
            out[-1].append(i)
        else:
            out.append([i])
    return out


def other_circuit(text: str) -> str:
    """kpex's netlist of the sense latch with its one VSS capacitor on the gate poly of `dn`
    (the net INP's NMOS pull down, which gates other devices) moved to dn's other gate: the
    other circuit kpex was seen to return (it puts the capacitor on the XM5 finger it numbers
    first). Fails when the netlist holds no such capacitor."""
    base = lambda node: node.split(".")[0]
    lines = text.splitlines()
    statements = [" ".join(lines[i] if k == 0 else lines[i][1:] for k, i in enumerate(s))
                  for s in _split_statements(lines)]
    devices = [s.split()[1:6] for s in statements if s.startswith("X")]  # d g s b model
    pulled = {base(n) for d, g, s, b, model in devices if base(g) == "INP" and "nmos" in model for n in (d, s)}
    dn = pulled & {base(g) for d, g, s, b, model in devices}
    assert len(dn) == 1, f"not one net pulled down by INP's NMOS that gates devices: {sorted(dn)}"
    gates = sorted({g for d, g, s, b, model in devices if base(g) in dn})
    assert len(gates) == 2, f"dn's gates are not two nodes: {gates}"
    caps = [i for i, line in enumerate(lines) if line.startswith("C") and "VSS" in line.split()[1:3]
            and set(line.split()[1:3]) & set(gates)]
    assert len(caps) == 1, f"not one capacitor from VSS to dn's gates {gates}"
    words = lines[caps[0]].split()
    at = next(n for n in words[1:3] if n in gates)
    other = next(g for g in gates if g != at)
    lines[caps[0]] = " ".join(words[:1] + [other if n == at else n for n in words[1:3]] + words[3:])
    return "\n".join(lines) + "\n"


def _decision(netlist: Path, corner, bias, run: Path) -> dict:
    """The sense latch's decision tables (CLK rising, an output falling) as `python -m
    omwell.liberty` makes them: each CLK arc's limit search, then the rising arcs' tables."""
    from omwell import liberty, stimulus, tables

    benches = liberty.benches(SENSE, netlist, corner, stimulus.driver_shape(corner, bias))
    found = [((SENSE, corner.name, bias.name, "limit", b.out) + key, tables.limit(b, corner, bias, run))
             for key, b in benches]
    limits = liberty.max_capacitances(found)[(SENSE, corner.name, bias.name)]
    return {b.out: tables.tables(tables.paced(b, limits["pace"][key]), corner, bias, run, limits["cmax"][b.out])
            for key, b in benches if key[2] == "rising_edge"}


def test_the_other_sense_latch_circuit_prints_the_same(tmp_path, monkeypatch, measured):
    """Both circuits kpex returns of the sense latch (the capacitor on one or the other
    finger), each in canonical form, through the product's limit searches and decision
    tables at tt and ss, zero bias: the printed values that differ. A clone whose kpex gives
    the other circuit regenerates the Liberty byte for byte only when none does (row
    regen-senselatch-circuit of docs/unmet.md)."""
    from omwell import held, libwriter, stimulus

    monkeypatch.setattr(stimulus, "RUNS", tmp_path / "char")
    ports = canon.cdl_ports(ROOT / "build" / "cdl" / f"{SENSE}.cdl", SENSE)
    raw = _raw(SENSE)
    mine = extracted(SENSE).read_text()
    theirs = _canonical(other_circuit(raw.read_text()), SENSE, ports)
    assert theirs != mine
    found = {}
    for label, text in (("this run's", mine), ("the other", theirs)):
        path = tmp_path / label.replace(" ", "_").replace("'", "") / f"{SENSE}.spice"
        path.parent.mkdir(parents=True)
        path.write_text(text)
        monkeypatch.setattr(held, "_SNAPSHOTS", {})  # held states are kept by name, not by netlist
        for corner in sim.CORNERS:
            found[label, corner.name] = _decision(path, corner, sim.BIASES[0], path.parent / corner.name)
    differ, compared, named = 0, 0, []
    for corner in sim.CORNERS:
        a, b = found["this run's", corner.name], found["the other", corner.name]
        for out in sorted(a):
            for key, (scale, digits) in PRINTED.items():
                for i, row in enumerate(a[out][key]):
                    for j, value in enumerate(row):
                        pa = libwriter._num(value * scale, digits)
                        pb = libwriter._num(b[out][key][i][j] * scale, digits)
                        compared += 1
                        if pa != pb:
                            differ += 1
                            named.append(f"{corner.name} CLK -> {out} {key} [{i}][{j}]: {pa} vs {pb}")
    measured("regen-senselatch-circuit", f"{differ} of {compared} printed values differ")
    assert compared and differ == 0, f"{differ} of {compared} printed values differ: " + "; ".join(named[:8])
