"""Stated DC figures of the cells without logic, from their extracted netlists at every
corner and bias (needs `make build`):
- omw_tiehi / omw_tielo: the output within 10 mV of its rail;
- omw_decap_4: at least 14 fF between VDD and VSS, at most 10 nA leakage;
- omw_tap (in END|TAP|omw_inv_1|TAP|END, input low): the bias sources VPW and VNW deliver
  at most 10 nA, i.e. junction leakage and no DC path to VDD or VSS."""
from pathlib import Path

import pytest

from omwell import sim

from test_extracted_function import extracted

ROOT = Path(__file__).resolve().parent.parent.parent
CONDITIONS = [(c, b) for c in sim.CORNERS for b in sim.BIASES]
IDS = [f"{c.name}-{b.name}" for c, b in CONDITIONS]


@pytest.mark.parametrize("corner,bias", CONDITIONS, ids=IDS)
@pytest.mark.parametrize("cell,node,rail", [("omw_tiehi", "HI", "vdd"), ("omw_tielo", "LO", "vss")])
def test_tie_output_within_10_mv_of_its_rail(cell, node, rail, corner, bias):
    found = sim.dc_levels(extracted(cell), cell, corner, bias, ROOT / "build" / "func" / cell, [node])
    target = corner.vdd if rail == "vdd" else 0.0
    assert abs(found[f"v_{node.lower()}"] - target) <= 0.010, found


@pytest.mark.parametrize("corner,bias", CONDITIONS, ids=IDS)
def test_decap_capacitance_and_leakage(corner, bias):
    cap, leak = sim.decap(extracted("omw_decap_4"), "omw_decap_4", corner, bias,
                          ROOT / "build" / "func" / "omw_decap_4")
    assert cap >= 14e-15 and abs(leak) <= 10e-9, (cap, leak)


@pytest.mark.parametrize("corner,bias", CONDITIONS, ids=IDS)
def test_tap_bias_sources_carry_only_leakage(corner, bias):
    found = sim.dc_levels(extracted("omw_inv_1"), "omw_inv_1", corner, bias,
                          ROOT / "build" / "func" / "omw_tap", ["Y"], {"A": 0})
    assert abs(found["i_vvpw"]) <= 10e-9 and abs(found["i_vvnw"]) <= 10e-9, found
