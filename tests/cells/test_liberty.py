"""OpenSTA reads every committed Liberty file with the library's cells and reports a
path through a small netlist (tests/cases/sta_small.v)."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
LIBS = sorted((ROOT / "lib").glob("omwell_*.lib"))


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is not installed")
@pytest.mark.parametrize("lib", LIBS, ids=[p.stem for p in LIBS])
def test_opensta_reads_the_liberty_and_times_a_path(lib, tmp_path):
    script = tmp_path / "sta.tcl"
    script.write_text(f"""read_liberty {lib}
read_verilog {ROOT / 'tests' / 'cases' / 'sta_small.v'}
link_design sta_small
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {{a b rst_n}}]
set_output_delay 0.1 -clock clk [get_ports y]
set_load 0.004 [get_ports y]
report_checks -path_delay max -fields {{slew cap}} -digits 3
exit
""")
    proc = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (ROOT / "build" / "checks").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "checks" / f"sta_{lib.stem}.log").write_text(text)
    assert "Error" not in text and "data arrival time" in text, text
    assert "omw_dfrtp_1" in text
