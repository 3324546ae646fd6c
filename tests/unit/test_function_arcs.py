"""Arcs and timing senses from a cell's function (omwell/function.py): every sensitizing
side state, the sense in each, non-unate where they disagree; the Verilog model's
conditional paths from the same states; the characterizer's worst-of-states default and
its split threshold; the held states (omwell/held.py) the storing cells' runs start from."""
from pathlib import Path

from omwell import cdl, function, held, libwriter, verilog

ROOT = Path(__file__).resolve().parent.parent.parent


def _arcs(cell: str) -> dict:
    return {(a.pin, a.out): a for a in function.arcs(verilog.definition(ROOT / "cells" / cell))}


def test_mux_select_is_non_unate_with_both_states():
    s = _arcs("omw_mux2_1")[("S", "X")]
    assert s.sense == "non_unate"
    assert dict(zip(s.states, s.senses)) == {(("A0", 0), ("A1", 1)): "positive_unate",
                                             (("A0", 1), ("A1", 0)): "negative_unate"}
    assert _arcs("omw_mux2_1")[("A0", "X")].sense == "positive_unate"


def test_aoi21_b1_has_three_sensitizing_states():
    b1 = _arcs("omw_aoi21_1")[("B1", "Y")]
    assert b1.sense == "negative_unate" and len(b1.states) == 3
    assert (("A1", 1), ("A2", 1)) not in b1.states  # A1 & A2 holds Y low


def test_xor_is_non_unate_in_both_inputs():
    arcs = function.arcs({"function": {"X": "A & !B | !A & B"}})
    assert [a.sense for a in arcs] == ["non_unate", "non_unate"]


def test_an_input_the_output_ignores_has_no_arc():
    assert [a.pin for a in function.arcs({"function": {"Y": "A | (A & B)"}})] == ["A"]


def test_verilog_has_a_conditional_path_per_state_and_ifnone():
    sub = cdl.read(ROOT / "cells" / "omw_mux2_1" / "omw_mux2_1.cdl")["omw_mux2_1"]
    text = verilog.model("omw_mux2_1", sub, verilog.definition(ROOT / "cells" / "omw_mux2_1"))
    assert "if (A0 == 1'b1 && A1 == 1'b0) (S => X) = 0;" in text
    assert "ifnone (S => X) = 0;" in text
    assert "    (S => X) = 0;" not in text


def _state(value: float, edge_value: float) -> tuple:
    return ((), "x", {"cell_rise": [[value]], "rise_transition": [[edge_value]], "loads": [1], "slews": [1]})


def test_default_is_the_worst_state_at_every_point():
    a = ((), "", {"cell_rise": [[1.0, 5.0]], "cell_fall": [[2.0, 2.0]], "loads": [1, 2], "slews": [1]})
    b = ((), "", {"cell_rise": [[3.0, 4.0]], "loads": [1, 2], "slews": [1]})
    top = libwriter.worst([a, b])
    assert top["cell_rise"] == [[3.0, 5.0]] and top["cell_fall"] == [[2.0, 2.0]]


def test_split_threshold_just_past_and_just_inside():
    limit = libwriter.SPLIT
    inside = [_state(1.0, 1.0), _state(1.0 - limit + 1e-4, 1.0)]
    past = [_state(1.0, 1.0), _state(1.0 - limit - 1e-4, 1.0)]
    assert libwriter.spread(inside) <= limit < libwriter.spread(past)
    transition_past = [_state(1.0, 1.0), _state(1.0, 1.0 - limit - 1e-4)]
    assert libwriter.spread(transition_past) > limit


def test_held_states_are_defined_and_cover_both_stored_values():
    spec = verilog.definition(ROOT / "cells" / "omw_dfrtp_1")
    pins = ["CLK", "D", "RESET_B"]
    states = held.states(spec, pins)
    # every level combination after each value written; RESET_B = 0 clears it
    found = [(st.level("CLK"), st.level("D"), st.level("RESET_B"), held.content(spec, st)) for st in states]
    assert sorted(found) == sorted((c, d, r, q if r else 0) for c in (0, 1) for d in (0, 1) for r in (0, 1)
                                   for q in (0, 1))
    for st in states:
        first, events, _ = held.preamble(spec, st)
        assert first["RESET_B"] == 0  # every preamble starts in reset
        assert max(t for t, _, _ in events) > 1.0e-9  # written: the clock edge at 1 ns
        levels = dict(first)
        for _, pin, level in events:
            levels[pin] = level
        assert levels == dict(st.levels)
    latch = verilog.definition(ROOT / "cells" / "omw_dlhq_1")
    # transparent: the stored value is D's level; closed: the value written
    assert sorted((st.level("GATE"), st.level("D"), held.content(latch, st)) for st in held.states(
        latch, ["D", "GATE"])) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 0), (1, 1, 1), (1, 1, 1)]
    nand = {"function": {"Y": "!(A & B)"}}
    for st in held.states(nand, ["A", "B"]):  # settled: the operating point
        first, events, stored = held.preamble(nand, st)
        assert not events and first == dict(st.levels) and stored is None