"""Held states without a simulation (omwell/held.py): the last point of an ngspice ASCII raw
file, the .ic lines of a snapshot for another instance name, the start check's verdict on
both sides of its limit, and the preamble of a flip-flop held in reset from the start."""
from pathlib import Path

import pytest

from omwell import held, verilog

ROOT = Path(__file__).resolve().parent.parent.parent

RAW = """Title: * deck
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(q)\tvoltage
\t2\tv(xdut.\\$5)\tvoltage
\t3\tv(n.xdut.x$1.nsg13_lv_nmos#gp)\tvoltage
\t4\ti(vvdd)\tcurrent
Values:
 0\t2.98e-09
\t0.1
\t0.2
\t0.3
\t-1e-06
 1\t3e-09
\t1.19
\t0.0012345678
\t0.5
\t-2e-06
"""


def test_the_last_point_of_a_raw_file_has_every_node_voltage_and_no_current(tmp_path):
    raw = tmp_path / "deck.raw"
    raw.write_text(RAW)
    assert held.last_point(raw) == {"q": 1.19, "xdut.\\$5": 0.0012345678, "n.xdut.x$1.nsg13_lv_nmos#gp": 0.5}


def test_a_raw_file_cut_short_is_refused(tmp_path):
    raw = tmp_path / "deck.raw"
    raw.write_text(RAW.rsplit("\t", 2)[0])
    with pytest.raises(RuntimeError, match="no complete point"):
        held.last_point(raw)


def test_initial_conditions_follow_the_instance_and_its_ports():
    lines = held.initial({"xdut.\\$5": 0.0012345678, "q": 1.19}, "x3", {"q": "q_3"})
    assert lines == [".ic v(q_3)=1.190000 v(x3.\\$5)=0.001235"]
    assert len(held.initial({f"xdut.n{k}": 0.0 for k in range(17)})) == 3  # eight nodes a line


@pytest.mark.parametrize("volts, level, caught", [(0.119, 0, False), (0.121, 0, True),
                                                  (1.081, 1, False), (1.079, 1, True)])
def test_a_run_must_start_within_a_tenth_of_vdd_of_its_level(volts, level, caught, tmp_path):
    stdout = f"noise\nSTART {volts}\n"
    if caught:
        with pytest.raises(RuntimeError, match="starts at .* from held state S"):
            held.check_start(stdout, "Q", level, 1.2, "S", tmp_path / "deck.log")
    else:
        held.check_start(stdout, "Q", level, 1.2, "S", tmp_path / "deck.log")


def test_a_start_not_measured_is_refused(tmp_path):
    with pytest.raises(RuntimeError, match="was not measured"):
        held.check_start("START \n", "Q", 0, 1.2, "S", tmp_path / "deck.log")


def test_a_flip_flop_held_in_reset_from_the_start_is_never_released():
    spec = verilog.definition(ROOT / "cells" / "omw_dfrtp_1")
    first, events, stored = held.preamble(spec, held.state({"CLK": 0, "D": 1, "RESET_B": 0}))
    assert first == {"CLK": 0, "D": 1, "RESET_B": 0} and stored == 0
    assert [(p, lv) for _, p, lv in events] == [("CLK", 1), ("CLK", 0)]  # a clock pulse, D high
