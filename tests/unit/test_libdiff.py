"""python -m omwell.libdiff: two sets of Liberty files compared value by value, the largest
difference per kind of entry, constraints in units of their search's resolution, and an
entry in one set but not the other reported (exit 1)."""
import re
import shutil
from pathlib import Path

from omwell import libdiff

ROOT = Path(__file__).resolve().parent.parent.parent
LIB = ROOT / "lib" / "omwell_tt_zero.lib"


def _sets(tmp_path: Path, change=None) -> tuple[Path, Path]:
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir(), new.mkdir()
    shutil.copy(LIB, old / LIB.name)
    text = LIB.read_text()
    (new / LIB.name).write_text(change(text) if change else text)
    return old, new


def test_the_same_files_differ_nowhere(tmp_path):
    kinds = libdiff.compare(*_sets(tmp_path))
    assert kinds["cell_rise"].count > 1000 and all(k.worst == 0 and not k.missing for k in kinds.values())


def test_one_changed_value_is_the_largest_of_its_kind(tmp_path):
    """omw_inv_1's first cell_rise value 2 % larger; the flip-flop's first setup value 3.5 ps
    less (1.43 of the 2.44 ps resolution at 20 ps slews)."""
    def change(text):
        start = text.index("cell_rise", text.index("cell (omw_inv_1)"))
        value = re.compile(r"\d+\.\d+").search(text, text.index("values (", start))
        text = text[:value.start()] + f"{float(value.group()) * 1.02:.5f}" + text[value.end():]
        start = text.index("setup_rising", text.index("cell (omw_dfrtp_1)"))
        value = re.compile(r"-?\d+\.\d+").search(text, text.index("values (", start))
        return text[:value.start()] + f"{float(value.group()) - 0.0035:.4f}" + text[value.end():]
    kinds = libdiff.compare(*_sets(tmp_path, change))
    assert abs(kinds["cell_rise"].worst - 0.02) < 1e-4 and "omw_inv_1" in kinds["cell_rise"].where
    setup = kinds["setup_rising rise_constraint"]
    assert abs(setup.worst_ps + 3.5) < 1e-6 and 1.4 < setup.worst < 1.5
    assert kinds["cell_fall"].worst == 0


def test_an_entry_in_one_set_only_is_reported(tmp_path, capsys):
    old, new = _sets(tmp_path, lambda text: text.replace("min_pulse_width_low : ", "min_pulse_width_lower : ", 1))
    assert libdiff.main([str(old), str(new)]) == 1
    assert "| min_pulse_width_low | missing |" in capsys.readouterr().out
