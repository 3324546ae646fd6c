"""Each cell's hand-written CDL, evaluated at switch level, against its Verilog model in
Icarus Verilog: every input combination of a combinational cell, and sequences through
reset, capture, hold and transparency for the latch and the flip-flop."""
import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from omwell import cdl, switchsim, verilog

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = sorted(p.parent for p in (ROOT / "cells").glob("*/*.cdl"))
LOGIC = [c for c in CELLS if set(verilog.definition(c)) & {"function", "sequential"}]

LATCH = [dict(GATE=1, D=0), dict(GATE=1, D=1), dict(GATE=0, D=1), dict(GATE=0, D=0),
         dict(GATE=1, D=0), dict(GATE=0, D=1), dict(GATE=1, D=1), dict(GATE=0, D=0)]
FLOP = [dict(CLK=0, D=1, RESET_B=0), dict(CLK=0, D=1, RESET_B=1), dict(CLK=1, D=1, RESET_B=1),
        dict(CLK=0, D=0, RESET_B=1), dict(CLK=1, D=0, RESET_B=1), dict(CLK=0, D=1, RESET_B=1),
        dict(CLK=1, D=1, RESET_B=1), dict(CLK=1, D=0, RESET_B=1), dict(CLK=1, D=0, RESET_B=0),
        dict(CLK=0, D=1, RESET_B=0), dict(CLK=0, D=1, RESET_B=1), dict(CLK=1, D=1, RESET_B=1)]


def vectors_for(spec: dict, sub: cdl.Subckt) -> tuple[list[dict], list[str]]:
    if "sequential" in spec:
        seq = spec["sequential"]
        return (LATCH if seq["kind"] == "latch" else FLOP), [seq["output"]]
    ins = sorted({i for e in spec["function"].values() for i in verilog._inputs(e)})
    return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))], \
        list(spec["function"])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("cell_dir", LOGIC, ids=[c.name for c in LOGIC])
def test_cdl_matches_verilog_model(cell_dir, tmp_path):
    name = cell_dir.name
    sub = cdl.read(cell_dir / f"{name}.cdl")[name]
    spec = verilog.definition(cell_dir)
    vectors, outputs = vectors_for(spec, sub)
    verilog.write(ROOT, tmp_path / "v")
    got = switchsim.run(sub, vectors, outputs)
    model = icarus_from(tmp_path / "v" / "omwell.v", name, vectors, outputs, tmp_path)
    assert got == model, f"{name}: switch level {got} but Verilog {model}"


def icarus_from(library: Path, name, vectors, outputs, tmp):
    ins = list(vectors[0])
    regs = f"reg {', '.join(ins)};" if ins else ""
    tb = [f"module tb; {regs} wire {', '.join(outputs)};",
          f"  {name} dut ({', '.join(f'.{p}({p})' for p in ins + outputs)});", "  initial begin"]
    for vec in vectors:
        tb += [f"    {p} = {v};" for p, v in vec.items()]
        tb += ["    #10;", f'    $display("{" ".join("%b" for _ in outputs)}", {", ".join(outputs)});']
    tb += ["  end", "endmodule"]
    (tmp / "tb.v").write_text("\n".join(tb) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp / "sim"), str(tmp / "tb.v"), str(library)],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(tmp / "sim")], check=True, capture_output=True, text=True)
    rows = [line.split() for line in out.stdout.splitlines() if line.strip()]
    return [{o: (int(v) if v in "01" else "X") for o, v in zip(outputs, row)} for row in rows]


def test_a_wrong_model_is_caught(tmp_path):
    """The comparison can fail: NAND2's CDL against a model that says AND."""
    sub = cdl.read(ROOT / "cells" / "omw_nand2_1" / "omw_nand2_1.cdl")["omw_nand2_1"]
    spec = {"description": "wrong", "function": {"Y": "A & B"}}
    (tmp_path / "wrong.v").write_text("`timescale 1ns/1ps\n" + verilog.model("omw_nand2_1", sub, spec))
    vectors, outputs = vectors_for(spec, sub)
    model = icarus_from(tmp_path / "wrong.v", "omw_nand2_1", vectors, outputs, tmp_path)
    assert switchsim.run(sub, vectors, outputs) != model


def test_verilog_regenerates_equal(tmp_path):
    verilog.write(ROOT, tmp_path)
    for path in sorted((ROOT / "verilog").rglob("*.v")):
        fresh = tmp_path / path.relative_to(ROOT / "verilog")
        assert fresh.read_text() == path.read_text(), f"{path} differs from a fresh write"
