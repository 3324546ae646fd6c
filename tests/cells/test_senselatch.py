"""The sense latch's stated figures (definition.json "spec", also in its datasheet) from its
extracted RC netlist (klayout-pex) in ngspice, at tt 1.2 V 25 C and ss 1.08 V 125 C, at zero
and forward well bias, for both input signs: at the stated bias current, common mode and
smallest input difference, both outputs are precharged high before CLK rises and, the
stated resolving time after CLK's 50 %, each output lies within the stated swing of its
rail with the right polarity (Q = INP > INN). Without the bias current the mirrored tail
does not hold the losing side low and the same check fails (needs `make build`)."""
from pathlib import Path

import pytest

from omwell import sim, verilog

from test_extracted_function import extracted

ROOT = Path(__file__).resolve().parent.parent.parent
SENSE = [p.parent.name for p in sorted((ROOT / "cells").glob("*/definition.json"))
         if "comparator" in verilog.definition(p.parent)]
CONDITIONS = [(c, b) for c in sim.CORNERS for b in sim.BIASES]
IDS = [f"{c.name}-{b.name}" for c, b in CONDITIONS]


def _faults(found: dict, spec: dict, sign: int, vdd: float) -> list[str]:
    swing = spec["swing_mv"] * 1e-3
    want = {"q": vdd if sign > 0 else 0.0, "qn": 0.0 if sign > 0 else vdd}
    faults = [f"precharge {k[4:]} = {found[k]:.4f} V" for k in ("pre_q", "pre_qn")
              if abs(found[k] - vdd) > swing]
    faults += [f"{k} = {found[k]:.4f} V, not within {swing * 1e3:g} mV of {want[k]:g} V"
               for k in ("q", "qn") if abs(found[k] - want[k]) > swing]
    return faults


def _run(cell, corner, bias, sign, ibias=None):
    spec = verilog.definition(ROOT / "cells" / cell)
    found = sim.sense_run(extracted(cell), cell, spec["comparator"], spec["spec"], corner, bias,
                          ROOT / "build" / "func" / cell, sign, ibias)
    return spec["spec"], found


def test_there_is_a_sense_latch():
    assert SENSE, "no cell with a comparator definition"


@pytest.mark.parametrize("sign", (1, -1), ids=("INP>INN", "INP<INN"))
@pytest.mark.parametrize("corner,bias", CONDITIONS, ids=IDS)
@pytest.mark.parametrize("cell", SENSE)
def test_extracted_sense_latch_reaches_its_stated_swing(cell, corner, bias, sign):
    spec, found = _run(cell, corner, bias, sign)
    faults = _faults(found, spec, sign, corner.vdd)
    assert not faults, f"{cell} {corner.name} {bias.name} sign {sign:+d}: {faults}; {found}"
    assert "t_resolve" in found, f"{cell} {corner.name} {bias.name} sign {sign:+d}: the losing output " \
                                 f"never crossed VDD / 2 (no t_resolve); {found}"
    assert found["t_resolve"] <= spec["resolve_ns"] * 1e-9, found


@pytest.mark.parametrize("cell", SENSE)
def test_without_bias_current_the_swing_is_missed(cell):
    """The check can fail: with IBIAS at 0 the mirrored tail XM10 is off."""
    spec, found = _run(cell, sim.CORNERS[0], sim.BIASES[0], -1, ibias=0.0)
    assert _faults(found, spec, -1, sim.CORNERS[0].vdd), found
