"""Parts of the mission not built yet, each a row of docs/unmet.md: every test here fails
until its part exists, and then the row comes off the list (omwell.unmet fails a run
whose listed check passes). The parts and where they are asked for:

- the next release's wider gates and clock drives (Omwell's founding document, "What
  Omwell is": "next release, with wider gates"; the cells named in issue 21, Must deliver 1)
  and the flip-flop variants (issue 35, Must deliver 2);
- Liberty at the reverse-bias standby and at the fast corner (founding document, "What
  Omwell is" and "Views": Liberty per corner and bias; issue 34, Must deliver 2);
- Liberty entries known to be missing (issue 33);
- checks the founding document's "Honest gates" names that the suite does not run yet,
  each by the test that will run it (its name is the row's check)."""
import ast
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from omwell import checks

ROOT = Path(__file__).resolve().parent.parent.parent

NEXT_CELLS = ["omw_nand3_1", "omw_nor3_1", "omw_aoi22_1", "omw_oai21_1", "omw_oai22_1", "omw_xor2_1",
              "omw_xnor2_1", "omw_and2_1", "omw_or2_1", "omw_nand2_2", "omw_nor2_2",
              "omw_clkbuf_2", "omw_clkbuf_4", "omw_clkbuf_8",
              "omw_dfrbp_1", "omw_dfxtp_1", "omw_dfstp_1"]
LIBERTY = [("tt", "rev"), ("ss", "rev"), ("ff", "zero"), ("ff", "fwd"), ("ff", "rev")]

# a check the founding document names -> (the test file, the test that will run it)
CHECKS = {
    "lvs-width-just-past": ("tests/cells/test_damage.py", "test_lvs_fails_a_width_just_past_its_tolerance"),
    "lvs-ports-swapped-in-subckt": ("tests/cells/test_damage.py", "test_lvs_fails_two_ports_swapped_in_the_subckt_line"),
    "drc-gap-just-past": ("tests/cells/test_damage.py", "test_metal1_gap_5nm_under_m1_b_fails_and_at_m1_b_passes"),
    "decap-just-past": ("tests/cells/test_extracted_dc.py", "test_decap_1_percent_under_its_capacitance_fails"),
    "tie-just-past": ("tests/cells/test_extracted_dc.py", "test_tie_output_1mv_past_its_margin_fails"),
    "spot-check-just-past": ("tests/cells/test_liberty.py", "test_spot_check_half_a_percent_past_fails_fast_and_slow"),
    "slack-just-past": ("tests/block/test_block.py", "test_slack_of_minus_1ps_fails"),
    "regen-one-byte": ("tests/cells/test_regenerate.py", "test_one_changed_byte_of_a_liberty_file_is_caught"),
    "one-of-many-fails": ("tests/unit/test_gates.py", "test_each_check_over_many_items_fails_on_one"),
    "min-max-swapped": ("tests/unit/test_gates.py", "test_each_worst_value_fails_with_min_and_max_swapped"),
    "independent-power": ("tests/independent/test_power.py", "test_leakage_and_energy_entries_against_their_own_bench"),
    "independent-proof": ("tests/independent/test_proof_figures.py", "test_ring_and_toggle_figures_against_their_own_bench"),
    "flow-spec": ("tests/block/test_block.py", "test_flow_matches_the_one_spec"),
    "block-beside-kit": ("tests/block/test_beside_kit.py", "test_block_area_clock_and_power_beside_the_kit"),
    "bound-before-tstart": ("tests/unit/test_tool.py", "test_every_transient_is_bounded_from_time_zero"),
}


def _libs() -> dict[str, str]:
    return {p.stem: p.read_text() for p in sorted((ROOT / "lib").glob("omwell_*.lib"))}


@pytest.mark.parametrize("cell", NEXT_CELLS)
def test_cell_is_in_the_library(cell, measured):
    lef = (ROOT / "lef" / "omwell.lef").read_text()
    libs = _libs()
    parts = {"cells/": (ROOT / "cells" / cell / f"{cell}.cdl").exists(),
             "LEF": f"MACRO {cell}\n" in lef,
             "Liberty": bool(libs) and all(f"cell ({cell})" in t for t in libs.values())}
    missing = [p for p, ok in parts.items() if not ok]
    measured(f"cell-{cell}", "not built" if len(missing) == len(parts) else
             f"missing: {', '.join(missing)}" if missing else "built")
    assert not missing, f"{cell}: not in {', '.join(missing)}"


@pytest.mark.parametrize("corner,bias", LIBERTY)
def test_liberty_file_exists(corner, bias, measured):
    path = ROOT / "lib" / f"omwell_{corner}_{bias}.lib"
    measured(f"liberty-{corner}-{bias}", "built" if path.exists() else "not built")
    assert path.exists(), f"{path.relative_to(ROOT)}: not built"


def _pin_groups(lib_text: str, cell: str, pin: str, group: str) -> list:
    lib = parse_liberty(lib_text)
    found = [c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == cell]
    if not found:
        raise AssertionError(f"no cell {cell} in the Liberty")
    pins = [p for p in found[0].get_groups("pin") if str(p.args[0]).strip('"') == pin]
    if not pins:
        raise AssertionError(f"{cell} has no pin {pin}")
    return pins[0].get_groups(group)


@pytest.mark.parametrize("cell,pin", [("omw_dfrtp_1", "CLK"), ("omw_dlhq_1", "GATE")])
def test_clock_pin_energy_is_in_the_liberty(cell, pin, measured):
    """A clock edge that leaves Q unchanged still costs energy (issue 33: 11.6 to 17.0 fJ
    for omw_dfrtp_1's falling CLK); the clock pin must carry an internal_power group."""
    libs = _libs()
    without = [name for name, text in libs.items() if not _pin_groups(text, cell, pin, "internal_power")]
    measured(f"liberty-clock-energy-{cell}", f"no {pin} internal_power in {len(without)} of {len(libs)} files")
    assert libs and not without, f"{cell} {pin}: no internal_power in {without}"


def test_flip_flop_leakage_covers_the_running_states(measured):
    """The flip-flop's leakage states must include RESET_B = 1 with both stored values
    (issue 33), not only reset."""
    text = (ROOT / "lib" / "omwell_tt_zero.lib").read_text()
    start = text.index("cell (omw_dfrtp_1)")
    body = text[start:text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else len(text)]
    whens = re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)"', body)
    running = [w for w in whens if re.search(r"(?<![!\w])RESET_B", w)]
    measured("liberty-ff-leakage-states", f"{len(whens)} states, {len(running)} with RESET_B = 1")
    assert whens and running, f"omw_dfrtp_1 leakage states: {whens}"


def _defined(path: Path, name: str) -> bool:
    if not path.exists():
        return False
    tree = ast.parse(path.read_text())
    return any(isinstance(n, ast.FunctionDef) and n.name == name for n in ast.walk(tree))


@pytest.mark.parametrize("row", sorted(CHECKS))
def test_named_check_is_in_the_suite(row, measured):
    path, name = CHECKS[row]
    there = _defined(ROOT / path, name)
    measured(f"check-{row}", "in the suite" if there else "not in the suite")
    assert there, f"{path}::{name}: not in the suite"


def test_planted_faults_live_outside_the_product(measured):
    """A planted fault is a patch a test applies to a copy, never a function of the product
    (founding document, "Honest gates")."""
    damages = sorted(n for n in ("metal1_squeeze", "drop_poly_contacts", "swap_a1_b1", "cut_inner_node",
                                 "nwell_ring_gap", "nwell_gap_at_edge") if hasattr(checks, n))
    measured("planted-faults-in-product", f"{len(damages)} damage functions in omwell/checks.py")
    assert not damages, f"damage functions in the product (omwell/checks.py): {damages}"
