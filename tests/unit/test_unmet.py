"""The unmet list's gate (omwell/unmet.py): a row holds only when its check ran, failed and
measured the listed value; every other case fails the run, on each side of each limit."""
import ast
import json
from pathlib import Path

import pytest

from omwell import unmet

ROOT = Path(__file__).resolve().parent.parent.parent
HEAD = "| row | what | target | source | measured | agrees | run | check |\n|---|---|---|---|---|---|---|---|\n"


def listing(tmp_path: Path, *rows: str) -> Path:
    path = tmp_path / "unmet.md"
    path.write_text("# Unmet\n\n" + HEAD + "".join(r + "\n" for r in rows) + "\nafter the table\n")
    return path


AREA = "| area-x | x's area | at most 1.40 | aim | 2.00 | exactly | make at abc | tests/t.py::test_a[x] |"
CI = "| ci-time | CI | at most 3600 s on 2 cores | mission | 3683 s on 2 cores | within 25 % | .ci/run at abc | .ci/run |"


def run(outcome="failed", value="2.00", node="tests/t.py::test_a[x]", row="area-x", status=1) -> dict:
    return {"exitstatus": status, "tests": {node: {"outcome": outcome, "measured": {row: value} if value else {}}}}


def faults(path, result, **ci):
    return [v.fault for v in unmet.judge(unmet.read(path), result, **ci) if v.fault]


def test_a_row_holds_when_its_check_fails_with_the_listed_value(tmp_path):
    assert faults(listing(tmp_path, AREA), run()) == []


def test_a_row_whose_check_passes_is_met_and_fails_the_run(tmp_path):
    assert faults(listing(tmp_path, AREA), run(outcome="passed")) == ["met now: take the row off the list"]


@pytest.mark.parametrize("value", ["2.01", "1.99", "2.0", ""])
def test_a_value_one_digit_off_fails_an_exact_row(tmp_path, value):
    found = faults(listing(tmp_path, AREA), run(value=value))
    assert len(found) == 1 and ("the list says '2.00'" in found[0] or "recorded no value" in found[0]), found


def test_a_row_whose_check_did_not_run_fails(tmp_path):
    found = faults(listing(tmp_path, AREA), run(node="tests/t.py::test_other"))
    assert any("did not run" in f for f in found) and any("no row lists it" in f for f in found), found


def test_a_failed_test_no_row_lists_fails_the_run(tmp_path):
    result = run()
    result["tests"]["tests/t.py::test_b"] = {"outcome": "failed", "measured": {}}
    assert faults(listing(tmp_path, AREA), result) == ["tests/t.py::test_b failed and no row lists it"]


@pytest.mark.parametrize("status", [2, 3, 4, 5, None])
def test_a_run_pytest_did_not_finish_fails(tmp_path, status):
    assert len(faults(listing(tmp_path, AREA), run(status=status))) == 1


# the CI row: 3683 s listed, within 25 % (2762.25 .. 4603.75), met at 3600 s or less
@pytest.mark.parametrize("seconds,holds", [(4603, True), (4605, False), (3601, True), (3600, False), (2000, False)])
def test_the_ci_row_on_each_side_of_its_spread_and_its_target(tmp_path, seconds, holds):
    found = faults(listing(tmp_path, CI), {"exitstatus": 0, "tests": {}}, ci_seconds=seconds, ci_cores=2)
    assert (found == []) == holds, found


@pytest.mark.parametrize("value,holds", [("10.99 ps", True), ("11.01 ps", False), ("9.01 ps", True), ("8.99 ps", False)])
def test_a_spread_row_on_each_side_of_its_spread(tmp_path, value, holds):
    row = AREA.replace("| 2.00 | exactly |", "| 10.00 ps | within 10 % |")
    assert (faults(listing(tmp_path, row), run(value=value)) == []) == holds


@pytest.mark.parametrize("cores", [1, 3, 8, None])
def test_the_ci_row_measured_on_other_cores_fails(tmp_path, cores):
    found = faults(listing(tmp_path, CI), {"exitstatus": 0, "tests": {}}, ci_seconds=3700, ci_cores=cores)
    assert len(found) == 1 and "not measured again" in found[0], found


@pytest.mark.parametrize("text,words", [
    ("# Unmet\n\nno table\n", "no table"),
    ("# Unmet\n\n| row | what | target | source | measured | agrees | run | check |\n| a | b |\n", "separator"),
    ("# Unmet\n\n" + HEAD + AREA.replace("| exactly ", "") + "\n", ":5: 7 cells"),
    ("# Unmet\n\n" + HEAD + AREA.replace("aim", " ") + "\n", ":5: empty cell in column source"),
    ("# Unmet\n\n" + HEAD + AREA + "\n" + AREA + "\n", ":6: row area-x listed twice"),
    ("# Unmet\n\n" + HEAD + AREA.replace("exactly", "roughly") + "\n", ":5: agrees must be"),
])
def test_a_garbled_list_is_refused_naming_its_line(tmp_path, text, words):
    path = tmp_path / "unmet.md"
    path.write_text(text)
    with pytest.raises(unmet.ListError, match=words.replace("|", r"\|")):
        unmet.read(path)


def test_a_list_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "unmet.md"
    path.write_bytes(b"\xff\xfe| row |")
    with pytest.raises(unmet.ListError, match="cannot be read"):
        unmet.read(path)


def test_the_command_fails_on_a_changed_value_and_a_missing_run(tmp_path, capsys):
    path = listing(tmp_path, AREA)
    results = tmp_path / "run.json"
    results.write_text(json.dumps(run()))
    assert unmet.main(["check", str(results), "--list", str(path)]) == 0
    path.write_text(path.read_text().replace("| 2.00 |", "| 2.10 |"))
    assert unmet.main(["check", str(results), "--list", str(path)]) == 1
    assert "the list says '2.10'" in capsys.readouterr().out
    assert unmet.main(["check", str(tmp_path / "none.json"), "--list", str(path)]) == 1


def test_release_refuses_while_a_row_is_listed(tmp_path):
    assert unmet.main(["release", "--list", str(listing(tmp_path, AREA))]) == 1
    assert unmet.main(["release", "--list", str(listing(tmp_path))]) == 0


def test_every_row_of_the_committed_list_names_a_check_in_the_suite():
    rows = unmet.read()
    assert rows, "docs/unmet.md holds no row"
    for row in rows:
        if row.check == unmet.CI_CHECK:
            continue
        path, _, test = row.check.partition("::")
        name = test.split("[")[0]
        tree = ast.parse((ROOT / path).read_text())
        assert any(isinstance(n, ast.FunctionDef) and n.name == name for n in ast.walk(tree)), \
            f"docs/unmet.md:{row.line}: {row.check} is not a test of the suite"


def test_no_test_is_skipped_or_expected_to_fail():
    """Nothing skipped: no skip, skipif, xfail or importorskip anywhere in the suite."""
    found = []
    for path in sorted((ROOT / "tests").rglob("*.py")):
        for k, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split("#")[0]
            if any(w in code for w in ("pytest.skip", "mark.skip", "skipif", "xfail", "importorskip",
                                        "unittest.skip", "SkipTest")) and path.name != "test_unmet.py":
                found.append(f"{path.relative_to(ROOT)}:{k}: {line.strip()}")
    assert found == []


def test_a_test_that_skips_itself_fails_and_is_recorded_as_failed(tmp_path):
    """tests/conftest.py turns a run-time skip into a failure, and the run it writes says so."""
    import os
    import subprocess
    import sys
    case = tmp_path / "test_skips.py"
    case.write_text("import pytest\n\ndef test_skips():\n    pytest.skip('no tool')\n")
    result = tmp_path / "run.json"
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "tests.conftest",
                           "--rootdir", str(tmp_path), str(case)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "OMWELL_UNMET_RUN": str(result)}, stdin=subprocess.DEVNULL)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    tests = json.loads(result.read_text())["tests"]
    assert [t["outcome"] for t in tests.values()] == ["failed"], tests
