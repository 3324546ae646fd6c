"""Input vectors for each logic cell and the reference outputs from its Verilog model
(Icarus Verilog). Combinational cells get every input combination; the latch and the
flip-flop get sequences through reset, capture, hold and transparency in which no input
changes in the same step as a clock or enable edge."""
from __future__ import annotations

import itertools
from pathlib import Path

from . import bounds, function, tool

LATCH = [dict(GATE=1, D=0), dict(GATE=1, D=1), dict(GATE=0, D=1), dict(GATE=0, D=0),
         dict(GATE=1, D=0), dict(GATE=0, D=0), dict(GATE=0, D=1), dict(GATE=1, D=1),
         dict(GATE=0, D=1), dict(GATE=0, D=0)]
FLOP = [dict(CLK=0, D=1, RESET_B=0), dict(CLK=0, D=1, RESET_B=1), dict(CLK=1, D=1, RESET_B=1),
        dict(CLK=0, D=1, RESET_B=1), dict(CLK=0, D=0, RESET_B=1), dict(CLK=1, D=0, RESET_B=1),
        dict(CLK=0, D=0, RESET_B=1), dict(CLK=0, D=1, RESET_B=1), dict(CLK=1, D=1, RESET_B=1),
        dict(CLK=1, D=0, RESET_B=1), dict(CLK=1, D=0, RESET_B=0), dict(CLK=0, D=1, RESET_B=0),
        dict(CLK=0, D=1, RESET_B=1), dict(CLK=1, D=1, RESET_B=1)]


def vectors_for(spec: dict) -> tuple[list[dict], list[str]]:
    if "sequential" in spec:
        seq = spec["sequential"]
        return (LATCH if seq["kind"] == "latch" else FLOP), [seq["output"]]
    ins = sorted({i for e in spec["function"].values() for i in function.inputs(e)})
    combos = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    return combos, list(spec["function"])


def icarus(library: Path, name: str, vectors: list[dict], outputs: list[str], tmp: Path) -> list[dict]:
    """The model's outputs after each vector."""
    ins = list(vectors[0])
    regs = f"reg {', '.join(ins)};" if ins else ""
    tb = [f"module tb; {regs} wire {', '.join(outputs)};",
          f"  {name} dut ({', '.join(f'.{p}({p})' for p in ins + outputs)});", "  initial begin"]
    for vec in vectors:
        tb += [f"    {p} = {v};" for p, v in vec.items()]
        tb += ["    #10;", f'    $display("{" ".join("%b" for _ in outputs)}", {", ".join(outputs)});']
    tb += ["  end", "endmodule"]
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "tb.v").write_text("\n".join(tb) + "\n")
    tool.run(["iverilog", "-g2012", "-o", tmp / "sim", tmp / "tb.v", library], bounds.ICARUS_HANG_S, check=True)
    out = tool.run(["vvp", "-n", tmp / "sim"], bounds.ICARUS_HANG_S, check=True)
    rows = [line.split() for line in out.stdout.splitlines() if line.strip()]
    # every vector drives the model to a known level: a missing row or value, or an x or z
    # (an undriven output, a missing assign) is no reference to compare against
    bad = [k for k, row in enumerate(rows) if len(row) != len(outputs) or any(v not in ("0", "1") for v in row)]
    if len(rows) != len(vectors) or bad:
        raise RuntimeError(f"{name}: the model printed {len(rows)} rows for {len(vectors)} vectors "
                           f"({', '.join(outputs)}); rows without a 0 or 1 for each output: "
                           f"{[(k, rows[k]) for k in bad][:4]}")
    return [{o: int(v) for o, v in zip(outputs, row)} for row in rows]
