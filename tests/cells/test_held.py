"""Held states and the constraint search on the extracted flip-flop (omwell/held.py,
omwell/sequential.py): a run from the state that holds the opposite value is caught, and so is
a snapshot whose output is not at the level its preamble was to leave; a search whose range
holds no boundary fails naming the range, one that does not reach its resolution within its
count of runs fails naming the count; from the held state the reference run and the search
agree with the same edges simulated after the whole preamble."""
import dataclasses
from pathlib import Path

import pytest

from omwell import held, liberty, sequential, sim, stimulus, tables, verilog

from test_extracted_function import extracted

ROOT = Path(__file__).resolve().parent.parent.parent
CELL = "omw_dfrtp_1"
CORNER, BIAS = sim.CORNERS[0], sim.BIASES[0]
RUN = ROOT / "build" / "checks" / "held"
SPEC = verilog.definition(ROOT / "cells" / CELL)
INPUTS = liberty._inputs(CELL, SPEC)


def _netlist() -> Path:
    return extracted(CELL).resolve()


def _clock_bench(edge: str) -> tables.Bench:
    shape = stimulus.driver_shape(CORNER, BIAS)
    return dict(sequential.storing_benches(_netlist(), CELL, SPEC, INPUTS, CORNER, shape))[edge]


def _one_point(bench: tables.Bench, run: Path) -> dict:
    return tables.tables(bench, CORNER, BIAS, run, 100e-15, (tables.SLEWS[0],), [4e-15])


def test_a_run_from_its_own_held_state_starts_at_the_level_its_edge_leaves():
    found = _one_point(_clock_bench("rise"), RUN / "own")
    assert 0 < found["cell_rise"][0][0] < 1e-9


def test_a_run_from_the_opposite_stored_value_is_caught():
    """CLK -> Q rising must start with Q = 0; the state that holds Q = 1 (D low, a 1 written)
    is refused by the run's start check, naming the state."""
    bench = _clock_bench("rise")
    opposite = stimulus.holding(SPEC, INPUTS, held.state({"CLK": 0, "D": 1, "RESET_B": 1}, 1), CORNER.vdd)
    assert held.content(SPEC, held.state({"CLK": 0, "D": 1, "RESET_B": 1}, 1)) == 1
    with pytest.raises(RuntimeError, match=r"Q starts at 1\.\d+ V from held state CLK0_D1_RESET_B1_w1"):
        _one_point(dataclasses.replace(bench, start=opposite), RUN / "opposite")


def test_a_snapshot_off_its_stated_level_is_caught():
    """A preamble that writes 0 while its state says Q holds 1 fails at the snapshot."""
    right = stimulus.holding(SPEC, INPUTS, held.state({"CLK": 0, "D": 1, "RESET_B": 1}, 0), CORNER.vdd)
    wrong = dataclasses.replace(right, name=right.name + "_claims_q1", outputs=(("Q", 1),))
    with pytest.raises(RuntimeError, match="Q is at .* after the preamble, not 1.2 V"):
        held.snapshot(_netlist(), CELL, wrong, CORNER, BIAS, RUN / "snapshot")


def _setup(**change) -> sequential.Probe:
    return dataclasses.replace(sequential.flop_probes(SPEC["sequential"])[("D", "setup_rising", "rise")], **change)


def _search(probe: sequential.Probe, name: str) -> tuple[list[float], list[int]]:
    shape = stimulus.driver_shape(CORNER, BIAS)
    return sequential.search(_netlist(), CELL, SPEC, INPUTS, probe, [(0.02e-9, 0.02e-9)], CORNER, BIAS,
                          (RUN / name).resolve(), name, shape)


def test_a_range_without_the_boundary_fails_naming_it():
    """The setup of D rising lies near 0.23 ns and the removal of RESET_B near -0.03 ns (tt,
    zero bias, 20 ps): the setup searched within 0.6 .. 0.9 ns passes in every run, the
    removal searched within -0.8 .. -0.5 ns fails in every run (Q takes D). A crossing check
    whose range ends short of the boundary fails at its reference run, which Q cannot pass."""
    with pytest.raises(RuntimeError, match=r"not within the range searched \(6e-10 \.\. 9e-10\)"):
        _search(_setup(lo=0.6e-9, hi=0.9e-9, widen=False), "all_pass")
    removal = sequential.flop_probes(SPEC["sequential"])[("RESET_B", "removal_rising", "rise")]
    with pytest.raises(RuntimeError, match=r"not within the range searched \(-8e-10 \.\. -5e-10\)"):
        _search(dataclasses.replace(removal, lo=-0.8e-9, hi=-0.5e-9, widen=False), "all_fail")
    with pytest.raises(RuntimeError, match="Q did not switch in a reference run"):
        _search(_setup(lo=-0.3e-9, hi=0.1e-9, widen=False), "short")


def test_a_search_past_its_count_of_runs_fails_naming_it(monkeypatch):
    monkeypatch.setattr(sequential, "MAX_RUNS", 3)
    with pytest.raises(RuntimeError, match="not within .* after 3 runs"):
        _search(_setup(), "count")


def test_a_held_run_agrees_with_the_preamble_simulated_before_it():
    """CLK -> Q rising from its held state against the same edge simulated after the whole
    preamble in one run (the preamble's events as plain ramps, the clock's edge as much
    later as the snapshot): delay and transition within 0.1 ps."""
    bench = _clock_bench("rise")
    v = CORNER.vdd
    shape = stimulus.driver_shape(CORNER, BIAS)
    first, events, _ = held.preamble(SPEC, held.state({"CLK": 0, "D": 1, "RESET_B": 1}, 0))
    sources = []
    for pin in INPUTS:
        ramps = [(stimulus._ns(t), lv * v, stimulus._ns(held.PRESET_SLEW)) for t, p, lv in events if p == pin]
        source = stimulus._pwl(pin, first[pin] * v, ramps, stimulus.RAMP)
        if pin == "CLK":  # the measured edge, in the driver's shape, added to the preamble's
            edge = stimulus._pwl(pin, 0, [("t1", v, "tslew")], shape)
            source = source.replace(" = ", " = " + edge.split(" = ", 1)[1].rsplit(" + ", 1)[0] + " + ", 1)
        sources.append(source)
    clicks = sum(1 for _, p, lv in events if p == "CLK" and lv)  # the preamble's rising CLK edges
    whole = dataclasses.replace(bench, name=bench.name + "_whole", stimulus=tuple(sources), start=None,
                                t_start=bench.start.at,
                                meas=tuple(tables._edge_meas("CLK", "rise", clicks + 1, "Q", "rise", v)))
    from_held, after = _one_point(bench, RUN / "agree"), _one_point(whole, RUN / "agree")
    for key in ("cell_rise", "rise_transition"):
        assert abs(from_held[key][0][0] - after[key][0][0]) < 0.1e-12, (key, from_held[key], after[key])
