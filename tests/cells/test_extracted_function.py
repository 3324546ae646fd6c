"""Every logic cell's extracted RC netlist (klayout-pex) simulated with ngspice through the
same vectors as its Verilog model, at tt 1.2 V 25 C and ss 1.08 V 125 C, at zero and at
forward well bias: any output that differs from the model fails (needs `make build`)."""
from pathlib import Path

import pytest

from omwell import build, extract, sim, vectors, verilog

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = sorted(p.parent for p in (ROOT / "cells").glob("*/*.cdl"))
LOGIC = [c.name for c in CELLS if set(verilog.definition(c)) & {"function", "sequential"}]
PEX = ROOT / "build" / "pex"


extracted = extract.cached  # imported by the other extracted-netlist tests


@pytest.mark.parametrize("bias", sim.BIASES, ids=lambda b: b.name)
@pytest.mark.parametrize("corner", sim.CORNERS, ids=lambda c: c.name)
@pytest.mark.parametrize("cell", LOGIC)
def test_extracted_cell_matches_its_verilog_model(cell, corner, bias, tmp_path):
    spec = verilog.definition(ROOT / "cells" / cell)
    vecs, outputs = vectors.vectors_for(spec)
    expected = vectors.icarus(ROOT / "verilog" / "omwell.v", cell, vecs, outputs, tmp_path)
    run_dir = ROOT / "build" / "func" / cell
    got = sim.logic_run(extracted(cell), cell, vecs, outputs, corner, bias, run_dir)
    assert got == expected, f"{cell} {corner.name} {bias.name}: ngspice {got}, Verilog {expected}"


def test_a_wrong_expectation_is_caught(tmp_path):
    """The comparison can fail: NAND2's extracted netlist against an AND model."""
    sub = build.cdl.read(ROOT / "cells" / "omw_nand2_1" / "omw_nand2_1.cdl")["omw_nand2_1"]
    spec = {"description": "wrong", "function": {"Y": "A & B"}}
    (tmp_path / "wrong.v").write_text("`timescale 1ns/1ps\n" + verilog.model("omw_nand2_1", sub, spec))
    vecs, outputs = vectors.vectors_for(spec)
    wrong = vectors.icarus(tmp_path / "wrong.v", "omw_nand2_1", vecs, outputs, tmp_path)
    got = sim.logic_run(extracted("omw_nand2_1"), "omw_nand2_1", vecs, outputs, sim.CORNERS[0],
                        sim.BIASES[0], tmp_path / "run")
    assert got != wrong
