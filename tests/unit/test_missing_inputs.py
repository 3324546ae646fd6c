"""Nothing skipped: a check whose tool, file, report or report section is missing fails, with
a message naming what is missing. Each test removes or garbles one input of a check and
shows that the check now fails (it passed before: a missing DRC report read as clean, a
dropped ngspice measure as X or 0, an empty folder or glob as nothing to differ)."""
import importlib.util
import os
import shutil
import subprocess
import sys
import textwrap
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import pytest

from omwell import bounds, checks, libdiff, proof, report, sim, vectors

ROOT = Path(__file__).resolve().parent.parent.parent
INDEPENDENT = ROOT / "tests" / "independent"
KIT_GDS = sim.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def _module(path: Path, name: str):
    """A test module of another folder, under a name of its own (no clash with pytest's)."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _independent(name: str):
    if str(INDEPENDENT) not in sys.path:
        sys.path.insert(0, str(INDEPENDENT))
    return __import__(name)


# --- ngspice: every .meas comes back ------------------------------------------------------------

RC = """* rc
V1 a 0 PWL(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 2n
.meas tran good find v(b) at=1.5n
{extra}.end
"""


def test_a_measure_ngspice_drops_is_an_error_naming_it(tmp_path):
    """ngspice prints an error for a measure that fails and exits 0: sim.run raises."""
    assert sim.run(RC.format(extra=""), tmp_path, "rc")["good"] > 0
    never = ".meas tran never trig v(b) val=5 rise=1 targ v(b) val=6 rise=1\n"
    with pytest.raises(RuntimeError, match=r"no value for \.meas never: Error: measure\s+never"):
        sim.run(RC.format(extra=never), tmp_path, "rc_never")
    # a measure the caller allows to be absent (a crossing that may not happen)
    assert "never" not in sim.run(RC.format(extra=never), tmp_path, "rc_optional", optional=("never",))


SUBCKT = ".SUBCKT cell A Y VDD VSS VPW VNW\nR1 A Y 1k\n.ENDS\n"


def _printed(values: dict[str, float]) -> str:
    return "\n".join(f"{k:20s}=  {v:e}" for k, v in values.items()) + "\n"


def test_logic_run_without_a_sample_fails_instead_of_x(tmp_path, monkeypatch):
    """A dropped sample was an X, which equals a model's x: now it is an error."""
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SUBCKT)
    vecs = [{"A": 0}, {"A": 1}]
    monkeypatch.setattr(sim, "run_deck", lambda deck, run_dir, name, timeout=600: _printed({"y_0": 0.0}))
    with pytest.raises(RuntimeError, match=r"no value for \.meas y_1"):
        sim.logic_run(netlist, "cell", vecs, ["Y"], sim.CORNERS[0], sim.BIASES[0], tmp_path)
    monkeypatch.setattr(sim, "run_deck", lambda deck, run_dir, name, timeout=600:
                        _printed({"y_0": 0.0, "y_1": 1.2}))
    assert sim.logic_run(netlist, "cell", vecs, ["Y"], sim.CORNERS[0], sim.BIASES[0], tmp_path) == [{"Y": 0}, {"Y": 1}]


def test_dc_levels_without_a_well_current_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(SUBCKT)
    monkeypatch.setattr(sim, "run_deck", lambda deck, run_dir, name, timeout=600:
                        _printed({"v_y": 0.0, "i_vvdd": -1e-12, "i_vvnw": 1e-12}))
    with pytest.raises(RuntimeError, match=r"no value for \.meas i_vvpw"):
        sim.dc_levels(netlist, "cell", sim.CORNERS[0], sim.BIASES[0], tmp_path, ["Y"], {"A": 0})


def test_sense_run_allows_only_t_resolve_to_be_absent(tmp_path, monkeypatch):
    """t_resolve is absent when the latch does not resolve (its test then fails on it); the
    outputs it reads must be there."""
    netlist = tmp_path / "latch.spice"
    netlist.write_text(".SUBCKT latch CLK INP INN IBIAS Q QN VDD VSS VPW VNW\nR1 Q QN 1k\n.ENDS\n")
    comp = {"clock": "CLK", "plus": "INP", "minus": "INN", "bias": "IBIAS", "output": "Q", "output_b": "QN"}
    spec = {"min_input_difference_mv": 10, "input_common_mode_v": 0.6, "ibias_ua": 10, "resolve_ns": 0.2}
    levels = {"pre_q": 1.2, "pre_qn": 1.2, "q": 1.2, "qn": 0.0}
    monkeypatch.setattr(sim, "run_deck", lambda deck, run_dir, name, timeout=600: _printed(levels))
    assert "t_resolve" not in sim.sense_run(netlist, "latch", comp, spec, sim.CORNERS[0], sim.BIASES[0], tmp_path, 1)
    monkeypatch.setattr(sim, "run_deck", lambda deck, run_dir, name, timeout=600:
                        _printed({k: v for k, v in levels.items() if k != "qn"}))
    with pytest.raises(RuntimeError, match=r"no value for \.meas qn"):
        sim.sense_run(netlist, "latch", comp, spec, sim.CORNERS[0], sim.BIASES[0], tmp_path, 1)


def test_a_missing_setarch_fails_the_run(tmp_path):
    """The steady runs are not dropped when setarch is not there (it was left out of the
    command when shutil.which found none): the run fails, naming it."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").symlink_to(shutil.which("ngspice"))
    deck = tmp_path / "rc.sp"
    deck.write_text(RC.format(extra=""))
    out = _python(f"""
        from pathlib import Path
        from omwell import sim
        print(sim.run(Path({str(deck)!r}).read_text(), Path({str(tmp_path)!r}), "rc"))""",
                  tmp_path, PATH=str(bin_dir))
    assert out.returncode != 0 and "No such file or directory: 'setarch'" in out.stderr, out.stdout + out.stderr


def test_the_ring_does_not_read_a_missing_well_current_as_zero(tmp_path, monkeypatch):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".SUBCKT inv A Y VDD VSS VPW VNW\nR1 A Y 1k\n.ENDS\n")
    monkeypatch.setattr(proof.sim, "run", lambda deck, run_dir, name, timeout=600: {"period": 4e-10, "iavg": -1e-5})
    monkeypatch.setattr(proof.sim, "dc_levels", lambda *a, **k: {"v_y": 0.0, "i_vvdd": -1e-12, "i_vvnw": 1e-12})
    with pytest.raises(KeyError, match="i_vvpw"):
        proof.ring(netlist, "inv", sim.CORNERS[0], sim.BIASES[0], tmp_path)


def test_a_missing_toggle_sample_is_an_error_not_a_failed_toggle(tmp_path, monkeypatch):
    """A dropped sample made the rate fail (and the bisection report a lower rate)."""
    ff = tmp_path / "ff.spice"
    ff.write_text(".SUBCKT ff CLK D RESET_B Q VDD VSS VPW VNW\nR1 D Q 1k\n.ENDS\n"
                  ".SUBCKT inv A Y VDD VSS VPW VNW\nR1 A Y 1k\n.ENDS\n")
    samples = {f"q{k}": 1.2 if k % 2 == 0 else 0.0 for k in range(8)}
    monkeypatch.setattr(proof.sim, "run", lambda deck, run_dir, name, timeout=600: dict(samples))
    assert proof.toggles(ff, "ff", ff, "inv", 1e9, sim.CORNERS[0], sim.BIASES[0], tmp_path)
    del samples["q3"]
    with pytest.raises(KeyError, match="q3"):
        proof.toggles(ff, "ff", ff, "inv", 1e9, sim.CORNERS[0], sim.BIASES[0], tmp_path)


# --- Icarus: the reference has a 0 or 1 for every vector ----------------------------------------

def test_a_model_that_leaves_its_output_undriven_is_no_reference(tmp_path):
    """An output without an assign reads z for every vector; as X it equalled a switch-level
    or ngspice X."""
    (tmp_path / "m.v").write_text("module m (A, Y); input A; output Y; endmodule\n")
    with pytest.raises(RuntimeError, match="rows without a 0 or 1"):
        vectors.icarus(tmp_path / "m.v", "m", [{"A": 0}, {"A": 1}], ["Y"], tmp_path / "run")
    (tmp_path / "ok.v").write_text("module ok (A, Y); input A; output Y; assign Y = ~A; endmodule\n")
    assert vectors.icarus(tmp_path / "ok.v", "ok", [{"A": 0}, {"A": 1}], ["Y"], tmp_path / "run") == [{"Y": 1}, {"Y": 0}]


# --- the kit's DRC: a report of this run, with its rules --------------------------------------

CATEGORY = "<category><name>M1.b</name><description>M1.b</description><categories/></category>"
MARKER = "<item><category>'M1.b'</category><cell>top</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


def _lyrdb(path: Path, categories: bool = True, markers: int = 0) -> None:
    path.write_text(f"<?xml version='1.0' encoding='utf-8'?><report-database><top-cell>top</top-cell>"
                    f"<categories>{CATEGORY if categories else ''}</categories><cells/>"
                    f"<items>{MARKER * markers}</items></report-database>")


def _fake_drc(monkeypatch, code: int, write=None):
    def run(cmd, timeout, *, log=None, **kw):
        run_dir = Path(next(c for c in cmd if str(c).startswith("--run_dir=")).split("=", 1)[1])
        if write:
            write(run_dir / "x_top_full.lyrdb")
        log.write_text("fake run_drc.py\n")
        return subprocess.CompletedProcess(cmd, code, "", "")
    monkeypatch.setattr(checks.tool, "run", run)


def test_drc_without_a_report_is_an_error_not_clean(tmp_path, monkeypatch):
    _fake_drc(monkeypatch, 0)
    with pytest.raises(RuntimeError, match=r"wrote no report \(\.lyrdb\)"):
        checks.run_drc(tmp_path / "x.gds", "top", tmp_path / "drc")


def test_drc_does_not_count_an_earlier_runs_report(tmp_path, monkeypatch):
    (tmp_path / "drc").mkdir()
    _lyrdb(tmp_path / "drc" / "earlier_full.lyrdb")  # clean, from another run
    _fake_drc(monkeypatch, 1)
    with pytest.raises(RuntimeError, match="wrote no report"):
        checks.run_drc(tmp_path / "x.gds", "top", tmp_path / "drc")


def test_drc_report_without_rules_is_an_error(tmp_path, monkeypatch):
    _fake_drc(monkeypatch, 0, lambda p: _lyrdb(p, categories=False))
    with pytest.raises(RuntimeError, match="lists no rule"):
        checks.run_drc(tmp_path / "x.gds", "top", tmp_path / "drc")


def test_drc_that_failed_without_a_marker_is_an_error(tmp_path, monkeypatch):
    """run_drc.py exits 1 on markers; a failed run whose report is clean (one table's report
    of several, written before a crash) is no verdict."""
    _fake_drc(monkeypatch, 1, lambda p: _lyrdb(p))
    with pytest.raises(RuntimeError, match=r"failed \(exit 1\) with no marker"):
        checks.run_drc(tmp_path / "x.gds", "top", tmp_path / "drc")


def test_drc_reads_a_full_report(tmp_path, monkeypatch):
    """The control: markers count; a clean report with its rules is clean."""
    _fake_drc(monkeypatch, 1, lambda p: _lyrdb(p, markers=2))
    assert checks.run_drc(tmp_path / "x.gds", "top", tmp_path / "drc") == {"M1.b": 2}
    _fake_drc(monkeypatch, 0, lambda p: _lyrdb(p))
    assert checks.run_drc(tmp_path / "x.gds", "top", tmp_path / "drc") == {}
    assert ET.parse(tmp_path / "drc" / "x_top_full.lyrdb").getroot().find("categories/category") is not None


# --- the kit's LVS: an item absent from the database is no caught damage ------------------------

ABSENT = {"status": "absent", "faults": ["no circuit x on both sides"], "nmos_bulks": []}


def test_a_must_fail_lvs_item_absent_from_the_database_does_not_pass():
    drc_lvs = _module(ROOT / "tests" / "cells" / "test_drc_lvs.py", "_missing_inputs_drc_lvs")
    with pytest.raises(AssertionError):
        drc_lvs.test_lvs_fails_without_tap({"items": {"omw_inv_1__no_tap": ABSENT}})
    damage = _module(ROOT / "tests" / "cells" / "test_damage.py", "_missing_inputs_damage")
    with pytest.raises(AssertionError):
        damage.failed({"items": {"omw_buf_1__cut_inner_node": ABSENT}}, "omw_buf_1__cut_inner_node")


# --- LEF views and the kit-cell XOR: nothing to check is no pass -----------------------------

def test_lef_checks_without_pins_fail():
    text = (ROOT / "lef" / "cells" / "omw_inv_1.lef").read_text()
    no_pins = "\n".join(line for line in text.splitlines() if "RECT" not in line)  # a LEF of no shapes
    with pytest.raises(ValueError, match="no pin shape"):
        checks.lef_pin_faults(no_pins, ROOT / "build" / "gds")
    with pytest.raises(ValueError, match="no pin shape"):
        checks.pin_access_faults("")


def test_a_macro_whose_pins_are_not_read_is_a_fault():
    """Two macros, the second's pins garbled (no RECT read): it is named, not passed over."""
    lib = (ROOT / "lef" / "omwell.lef").read_text()
    start = lib.index("MACRO omw_inv_1\n")
    end = lib.index("END omw_inv_1", start)
    garbled = lib[:start] + lib[start:end].replace("RECT", "RECTANGLE") + lib[end:]
    assert "omw_inv_1: no pin shape in the LEF" in checks.lef_pin_faults(garbled, ROOT / "build" / "gds")
    assert not any("no pin shape" in f for f in checks.lef_pin_faults(lib, ROOT / "build" / "gds"))


def test_kit_twins_with_nothing_to_compare_fails(tmp_path):
    with pytest.raises(ValueError, match="no Omwell cell"):
        checks.kit_twins(ROOT / "build" / "gds", [], KIT_GDS)
    empty = kdb.Layout()
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no cell in"):
        checks.kit_twins(ROOT / "build" / "gds", ["omw_inv_1"], tmp_path / "empty.gds")
    blank = kdb.Layout()
    blank.dbu = 0.001
    cell = blank.create_cell("omw_blank")
    cell.shapes(blank.layer(189, 4)).insert(kdb.Box(0, 0, 480, 7560))  # a boundary, nothing drawn
    blank.write(str(tmp_path / "omw_blank.gds"))
    with pytest.raises(ValueError, match="omw_blank has no Activ, GatPoly or Metal1"):
        checks.kit_twins(tmp_path, ["omw_blank"], KIT_GDS)


def test_a_cell_whose_kit_equivalent_is_not_in_the_kit_is_not_left_unjudged(monkeypatch):
    """The area aim (tests/cells/test_aims.py) judges each cell beside its kit equivalent; one
    named but not in the kit's LEF was left out of the aim."""
    assert "omw_inv_1" in report.ratios()
    monkeypatch.setitem(report.KIT_EQUIVALENT, "omw_inv_1", "sg13g2_no_such_cell")
    with pytest.raises(ValueError, match="omw_inv_1: its kit equivalent sg13g2_no_such_cell is not in"):
        report.ratios()


# --- Liberty comparisons and checks ----------------------------------------------------------

def test_libdiff_of_two_empty_folders_fails(tmp_path, capsys):
    (tmp_path / "old").mkdir(), (tmp_path / "new").mkdir()
    assert libdiff.main([str(tmp_path / "old"), str(tmp_path / "new")]) == 1
    assert "no .lib file in" in capsys.readouterr().out


def test_libdiff_reports_a_missing_leakage_instead_of_zero(tmp_path):
    lib = "library (t) {{\n  cell (a) {{\n    {a}\n  }}\n}}\n"
    (tmp_path / "old").mkdir(), (tmp_path / "new").mkdir()
    (tmp_path / "old" / "t.lib").write_text(lib.format(a="cell_leakage_power : 0.5 ;"))
    (tmp_path / "new" / "t.lib").write_text(lib.format(a="area : 1 ;"))
    assert libdiff.compare(tmp_path / "old", tmp_path / "new")["cell_leakage_power"].missing == ["t a"]


def test_liberty_checks_of_a_file_without_cells_fail():
    libcheck = _independent("libcheck")
    text = "library (t) {\n  default_max_transition : 1.0 ;\n}\n"
    assert libcheck.arc_faults(text, "t") == ["t: no cell"]
    assert libcheck.limit_faults(text, "t") == ["t: no cell"]


def test_the_independent_definition_of_a_cell_is_read_not_defaulted():
    arcset = _independent("arcset")
    with pytest.raises(FileNotFoundError):
        arcset.definition("omw_no_such_cell")


def _python(code: str, cwd: Path, **env) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-c", textwrap.dedent(code)], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), **env), timeout=bounds.SUBPROCESS_TEST_HANG_S)


def test_the_liberty_files_are_named_not_globbed(tmp_path):
    """Every corner and bias is a file the Liberty tests read: one missing from the folder
    is still named (and its tests fail), not left out of an empty or shorter glob."""
    names = sorted(f"omwell_{c.name}_{b.name}" for c in sim.CORNERS for b in sim.BIASES)
    out = _python("import arcset; print(sorted(arcset.LIBS), sorted(str(p.parent) for p in arcset.LIBS.values()))",
                  INDEPENDENT, OMWELL_LIB_DIR=str(tmp_path))
    assert out.returncode == 0, out.stderr
    assert out.stdout.strip() == f"{names} {[str(tmp_path)] * len(names)}"
    out = _python("import sys; sys.path.insert(0, '.'); import test_liberty; "
                  "print(sorted(p.stem for p in test_liberty.LIBS))", ROOT / "tests" / "cells")
    assert out.returncode == 0, out.stderr
    assert out.stdout.strip() == str(names)


def test_a_missing_tt_zero_file_fails_the_collection_of_its_benches(tmp_path):
    """test_driven and test_interp judge omwell_tt_zero: without it they fail at collection
    (they were an empty, skipped set)."""
    for module in ("test_driven.py", "test_interp.py"):
        out = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                              str(INDEPENDENT / module)], cwd=ROOT, capture_output=True, text=True, timeout=bounds.SUBPROCESS_TEST_HANG_S,
                             env=dict(os.environ, OMWELL_LIB_DIR=str(tmp_path),
                                      OMWELL_UNMET_RUN=str(tmp_path / "unmet.json")))
        assert out.returncode != 0 and "omwell_tt_zero.lib" in out.stdout, out.stdout[-2000:]


def test_an_empty_parameter_set_fails_at_collection(tmp_path):
    """pytest.ini: a parametrization over an empty list (no cell or file found) fails."""
    (tmp_path / "test_empty.py").write_text("import pytest\n\n@pytest.mark.parametrize('x', [])\n"
                                            "def test_each(x):\n    pass\n")
    out = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-c", str(ROOT / "pytest.ini"),
                          "--rootdir", str(tmp_path), str(tmp_path / "test_empty.py")],
                         cwd=tmp_path, capture_output=True, text=True, timeout=bounds.SUBPROCESS_TEST_HANG_S)
    assert out.returncode != 0 and "Empty parameter set" in out.stdout, out.stdout[-2000:]
