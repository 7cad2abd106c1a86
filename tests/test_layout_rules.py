import importlib.util
import math
import pathlib
import subprocess
import sys

import klayout.db  # noqa: F401  a missing module must fail the run, not skip it
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"


def load_cases():
    path = ROOT / "tests" / "cases" / "layout_rule_cases.py"
    spec = importlib.util.spec_from_file_location("layout_rule_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CASES = load_cases()


def run(case, tmp_path, top=CASES.TOP):
    path = getattr(CASES, case)(tmp_path / f"{case}.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def counts(figures):
    return {name: value for name, value in figures.items() if name.endswith("_violations")}


# substrate tie

@pytest.mark.parametrize("case, violations, farthest", [
    ("tie_and_far_nplus", 1, 25.0),
    ("tie_and_near_nplus", 0, 19.5),
    ("tie_and_diagonal_nplus", 1, 15 * math.sqrt(2)),
    ("far_nplus_in_nwell", 0, 0.0),
])
def test_lu_b(case, violations, farthest, tmp_path):
    result, figures = run(case, tmp_path)
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_farthest_um"] == pytest.approx(farthest, abs=0.003)
    assert sum(counts(figures).values()) == violations
    assert result.returncode == (1 if violations else 0)


@pytest.mark.parametrize("case", ["nplus_without_tie", "tie_in_nwell_only"])
def test_lu_b_without_tie_fails(case, tmp_path):
    result, figures = run(case, tmp_path)
    assert result.returncode != 0
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_farthest_um"] == math.inf
    assert "substrate tie" in result.stderr


# wide metal lines

UPPER_METALS = ["m2", "m3", "m4", "m5"]


@pytest.mark.parametrize("case, rules, violations, closest", [
    ("metal1_wide_close", ["m1_e"], 1, 0.2),
    ("metal1_both_wide_close", ["m1_e"], 1, 0.2),
    ("metal1_wide_clear", ["m1_e"], 0, None),
    ("metal1_narrow_close", ["m1_e"], 0, None),
    ("metal1_short_run", ["m1_e"], 0, None),
    ("metal1_huge_close", ["m1_f"], 1, 0.5),
    ("metal1_huge_clear", ["m1_f"], 0, None),
    ("metal1_huge_short_run", ["m1_f"], 0, None),
    ("upper_metals_wide_close", [f"{metal}_e" for metal in UPPER_METALS], 1, 0.23),
    ("upper_metals_wide_clear", [f"{metal}_e" for metal in UPPER_METALS], 0, None),
    ("upper_metals_narrow_close", [f"{metal}_e" for metal in UPPER_METALS], 0, None),
    ("upper_metals_huge_close", [f"{metal}_f" for metal in UPPER_METALS], 1, 0.5),
    ("upper_metals_huge_clear", [f"{metal}_f" for metal in UPPER_METALS], 0, None),
    ("topmetal2_wide_close", ["tm2_br"], 1, 4.0),
    ("topmetal2_wide_clear", ["tm2_br"], 0, None),
    ("topmetal2_inductor_close", ["tm2_br"], 0, None),
])
def test_wide_spacing(case, rules, violations, closest, tmp_path):
    result, figures = run(case, tmp_path)
    found = counts(figures)
    assert len(found) == 12
    for rule in rules:
        assert found.pop(f"{rule}_violations") == violations
        if closest is None:
            assert f"{rule}_closest_um" not in figures
        else:
            assert figures[f"{rule}_closest_um"] == pytest.approx(closest, abs=0.0005)
    assert set(found.values()) == {0}
    assert result.returncode == (1 if violations else 0)


# broken inputs

@pytest.mark.parametrize("case, top, message", [
    ("other_top_cell", CASES.TOP, "has no cell"),
    ("empty_top_cell", CASES.TOP, "is empty"),
    ("garbled_file", CASES.TOP, "cannot read"),
    ("metal1_wide_clear", "comparator", "has no cell"),
])
def test_broken_input_fails(case, top, message, tmp_path):
    result, figures = run(case, tmp_path, top)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), CASES.TOP],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr
