"""A reduced form of the proof benches (make proof writes the full docs/proof.md):
what must hold physically (needs `make build`)."""
import re
from pathlib import Path

import pytest

from omwell import proof, sim

ROOT = Path(__file__).resolve().parent.parent.parent
TT = sim.CORNERS[0]
ZERO, FWD = sim.BIASES
RUNS = ROOT / "build" / "checks" / "proof"
# one worker: the extractions of proof.netlists() share their folders
pytestmark = pytest.mark.xdist_group("proof")
# the toggle rate beside sg13g2_dfrbp_1 the flip-flop aims at (issue 35, Must deliver 1)
TOGGLE_AIM = {"zero": 1.0, "fwd": 1.15}


@pytest.fixture(scope="module")
def netlists():
    return proof.netlists()


def proof_toggles() -> dict[tuple[str, str, str], tuple[float, float]]:
    """docs/proof.md's toggle table: (corner, cell, bias) -> (highest passing, lowest failing), Hz."""
    text = (ROOT / "docs" / "proof.md").read_text()
    section = text[text.index("## Highest toggle rate"):]
    found = {}
    for m in re.finditer(r"^\| (\w+) \| (\w+) \| (\w+) \| ([\d.]+) \| ([\d.]+) \|", section, re.M):
        found[m.group(1, 2, 3)] = (float(m.group(4)) * 1e9, float(m.group(5)) * 1e9)
    if not found:
        raise AssertionError("docs/proof.md: no rows in its toggle table")
    return found


@pytest.mark.parametrize("corner,bias", [(c.name, b) for c in sim.CORNERS for b in TOGGLE_AIM])
def test_toggle_rate_beside_the_kit(netlists, corner, bias, measured):
    """The flip-flop's and the kit's toggle brackets in docs/proof.md simulated again (each
    passes at its highest passing rate and fails at its lowest failing one): the ratio of the
    highest passing rates against the aim."""
    inv, ff, _, kit_ff = netlists
    c = next(x for x in sim.CORNERS if x.name == corner)
    b = next(x for x in sim.BIASES if x.name == bias)
    runs = RUNS / f"toggle_{corner}_{bias}"  # a folder per test: xdist runs them side by side
    table = proof_toggles()
    omw, kit = table[(corner, "omw_dfrtp_1", bias)], table[(corner, "sg13g2_dfrbp_1", "zero")]
    moved = []
    if not proof.toggles(ff, "omw_dfrtp_1", inv, "omw_inv_1", omw[0], c, b, runs):
        moved.append(f"omw_dfrtp_1 fails at {omw[0] / 1e9:.3f} GHz")
    if proof.toggles(ff, "omw_dfrtp_1", inv, "omw_inv_1", omw[1], c, b, runs):
        moved.append(f"omw_dfrtp_1 passes at {omw[1] / 1e9:.3f} GHz")
    if not proof.toggles(kit_ff, "sg13g2_dfrbp_1", None, None, kit[0], c, sim.BIASES[0], runs):
        moved.append(f"sg13g2_dfrbp_1 fails at {kit[0] / 1e9:.3f} GHz")
    if proof.toggles(kit_ff, "sg13g2_dfrbp_1", None, None, kit[1], c, sim.BIASES[0], runs):
        moved.append(f"sg13g2_dfrbp_1 passes at {kit[1] / 1e9:.3f} GHz")
    ratio = omw[0] / kit[0]
    measured(f"toggle-{corner}-{bias}", "; ".join(moved) if moved else f"{ratio:.2f}")
    assert not moved, f"docs/proof.md's toggle brackets no longer hold: {moved} (run make proof)"
    assert ratio >= TOGGLE_AIM[bias], (f"{corner} {bias}: omw_dfrtp_1 toggles at {ratio:.2f} x "
                                       f"sg13g2_dfrbp_1's rate (aim: at least {TOGGLE_AIM[bias]})")


def test_forward_bias_is_faster_and_leakier_and_the_toggle_boundary_holds(netlists):
    inv, ff, _, _ = netlists
    runs = RUNS
    zero = proof.ring(inv, "omw_inv_1", TT, ZERO, runs)
    fwd = proof.ring(inv, "omw_inv_1", TT, FWD, runs)
    assert fwd.freq > zero.freq, (zero, fwd)
    assert fwd.leakage > zero.leakage, (zero, fwd)
    # a coarse bisection: what passed still passes at half the rate, what failed fails
    lo, hi = proof.highest_toggle(ff, "omw_dfrtp_1", inv, "omw_inv_1", TT, ZERO, runs,
                                  lo=0.5e9, hi=6e9, steps=3)
    assert lo < hi
    assert proof.toggles(ff, "omw_dfrtp_1", inv, "omw_inv_1", lo / 2, TT, ZERO, runs)
    assert not proof.toggles(ff, "omw_dfrtp_1", inv, "omw_inv_1", hi, TT, ZERO, runs)
