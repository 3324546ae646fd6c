"""CDL reader: parsing, SPICE suffixes, continuations, pin comments and errors."""
from pathlib import Path

import pytest

from omwell import cdl

CASES = Path(__file__).resolve().parent.parent / "cases"


def test_reads_xschem_style_inverter():
    text = """** comment
.subckt inv A Y VDD VSS VPW VNW
*.ipin A
*.opin Y
XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1
XM2 Y A VDD VNW sg13_lv_pmos
+ w=1.12e-6 l=130n ng=2 m=1
.ends
"""
    sub = cdl.parse(text, "inv.cdl")["inv"]
    assert sub.ports == ("A", "Y", "VDD", "VSS", "VPW", "VNW")
    assert sub.pin_dirs == {"A": "input", "Y": "output"}
    n, p = sub.devices
    assert (n.drain, n.gate, n.source, n.bulk) == ("Y", "A", "VSS", "VPW")
    assert n.w == pytest.approx(0.74e-6) and n.l == pytest.approx(0.13e-6)
    assert p.w == pytest.approx(1.12e-6) and p.l == pytest.approx(130e-9)
    assert p.ng == 2 and p.line == 6


@pytest.mark.parametrize("token,value", [
    ("0.74u", 0.74e-6), ("740n", 740e-9), ("7.4e-7", 7.4e-7), ("1meg", 1e6),
    ("2m", 2e-3), ("5p", 5e-12), ("3", 3.0), ("1.5E-6", 1.5e-6)])
def test_spice_suffixes(token, value):
    assert cdl.parse_value(token) == pytest.approx(value)


def test_kit_pininfo_comment():
    sub = cdl.parse(".subckt c A Y\n*.PININFO A:I Y:O\n.ends\n")["c"]
    assert sub.pin_dirs == {"A": "input", "Y": "output"}


@pytest.mark.parametrize("case,line,words", [
    ("bad_unknown_model.cdl", 3, "unknown device model 'sg13_xx_pmos'"),
    ("bad_param_no_value.cdl", 2, "parameter 'w' has no value"),
    ("bad_missing_ends.cdl", 2, "missing .ends for subckt bad"),
    ("bad_net_count.cdl", 2, "takes 4 nets"),
])
def test_bad_input_names_file_line_and_fault(case, line, words):
    with pytest.raises(cdl.CdlError) as err:
        cdl.read(CASES / case)
    assert err.value.line == line
    assert words in err.value.message
    assert str(err.value).startswith(f"{CASES / case}:{line}: ")


def test_lvs_netlist_uses_m_lines():
    sub = cdl.parse(".subckt c A Y VDD VSS VPW VNW\n"
                    "XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1\n.ends\n")["c"]
    text = cdl.write_lvs_netlist(sub)
    assert "M1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1" in text
