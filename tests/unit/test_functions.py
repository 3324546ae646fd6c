"""Each cell's hand-written CDL, evaluated at switch level, against its Verilog model in
Icarus Verilog: every input combination of a combinational cell, and sequences through
reset, capture, hold and transparency for the latch and the flip-flop."""
from pathlib import Path

import pytest

from omwell import cdl, switchsim, vectors, verilog

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = sorted(p.parent for p in (ROOT / "cells").glob("*/*.cdl"))
LOGIC = [c for c in CELLS if set(verilog.definition(c)) & {"function", "sequential"}]

@pytest.mark.parametrize("cell_dir", LOGIC, ids=[c.name for c in LOGIC])
def test_cdl_matches_verilog_model(cell_dir, tmp_path):
    name = cell_dir.name
    sub = cdl.read(cell_dir / f"{name}.cdl")[name]
    spec = verilog.definition(cell_dir)
    vecs, outputs = vectors.vectors_for(spec)
    verilog.write(ROOT, tmp_path / "v")
    got = switchsim.run(sub, vecs, outputs)
    model = vectors.icarus(tmp_path / "v" / "omwell.v", name, vecs, outputs, tmp_path)
    assert got == model, f"{name}: switch level {got} but Verilog {model}"


def test_a_wrong_model_is_caught(tmp_path):
    """The comparison can fail: NAND2's CDL against a model that says AND."""
    sub = cdl.read(ROOT / "cells" / "omw_nand2_1" / "omw_nand2_1.cdl")["omw_nand2_1"]
    spec = {"description": "wrong", "function": {"Y": "A & B"}}
    (tmp_path / "wrong.v").write_text("`timescale 1ns/1ps\n" + verilog.model("omw_nand2_1", sub, spec))
    vecs, outputs = vectors.vectors_for(spec)
    model = vectors.icarus(tmp_path / "wrong.v", "omw_nand2_1", vecs, outputs, tmp_path)
    assert switchsim.run(sub, vecs, outputs) != model
