"""A reduced form of the proof benches (make proof writes the full docs/proof.md):
what must hold physically (needs `make build`)."""
from pathlib import Path

from omwell import proof, sim

ROOT = Path(__file__).resolve().parent.parent.parent
TT = sim.CORNERS[0]
ZERO, FWD = sim.BIASES


def test_forward_bias_is_faster_and_leakier_and_the_toggle_boundary_holds():
    inv, ff, _, _ = proof.netlists()
    runs = ROOT / "build" / "checks" / "proof"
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
