import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


rules = module("layout/rules.py", "rules")
CASES = {
    "lub_clean": (0, 0), "lub_in_well": (0, 0), "lub_inside": (0, 0), "lub_outside": (1, 0), "lub_no_tie": (1, 0),
    "lub_diagonal_inside": (0, 0), "lub_diagonal_outside": (1, 0),
    "m1_space_inside": (0, 0), "m1_space_outside": (0, 1), "m1_width_at_limit": (0, 0),
    "m1_width_above_limit": (0, 1), "m1_run_at_limit": (0, 0), "m1_run_above_limit": (0, 1),
    "m2_space_inside": (0, 0), "m2_space_outside": (0, 1), "m3_wide_inside": (0, 0), "m3_wide_outside": (0, 1),
    "tm2_inside": (0, 0), "tm2_outside": (0, 1),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    subprocess.run([sys.executable, str(ROOT / "tests/cases/make_rule_cases.py"), str(folder)], check=True)
    return folder


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_counts(cases, name):
    layout, top = rules.load(cases / f"{name}.gds")
    far, _ = rules.latchup_ties(layout, top)
    spacing, _ = rules.wide_metal_spacing(layout, top)
    assert (len(far), len(spacing)) == CASES[name]


def test_violation_sets_exit_code(cases, capsys):
    assert rules.main([str(cases / "m1_space_outside.gds")]) == 1
    assert "wide_metal_violations = 1" in capsys.readouterr().out
    assert rules.main([str(cases / "lub_clean.gds")]) == 0


def test_missing_file_fails_plainly(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails_plainly(cases, capsys):
    assert rules.main([str(cases / "garbled.gds")]) == 2
    assert "not a readable layout" in capsys.readouterr().err


def test_unknown_top_cell_fails_plainly(cases, capsys):
    assert rules.main([str(cases / "lub_clean.gds"), "--top", "ABSENT"]) == 2
    assert "no cell named" in capsys.readouterr().err
