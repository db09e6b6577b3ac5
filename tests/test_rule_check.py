"""Tests of the layout rule check"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"
GENERATOR = ROOT / "tests" / "cases" / "make_rule_layouts.py"
TOLERANCE_UM = 0.005

LU_B = "lu_b_max_distance_um"
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
KEYS = (LU_B,) + tuple(f"wide_space_margin_um.{layer}" for layer in LAYERS)

ANSWERS = {
    # name: figures present (um), exit status
    "lu_b_near": ({LU_B: 15.0}, 0),
    "lu_b_far": ({LU_B: 30.0}, 1),
    "lu_b_no_tie": ({LU_B: math.inf}, 1),
    "lu_b_no_contact": ({LU_B: math.inf}, 1),
    "lu_b_diagonal": ({LU_B: math.hypot(13, 13)}, 0),
    "lu_b_in_nwell": ({}, 0),
    "m1_space_025": ({"wide_space_margin_um.Metal1": 0.03}, 0),
    "m1_space_020": ({"wide_space_margin_um.Metal1": -0.02}, 1),
    "m1_narrow_020": ({}, 0),
    "m1_short_run": ({}, 0),
    "m2_space_026": ({"wide_space_margin_um.Metal2": 0.02}, 0),
    "m2_space_022": ({"wide_space_margin_um.Metal2": -0.02}, 1),
    "m1_wide_07": ({"wide_space_margin_um.Metal1": 0.1}, 0),
    "m1_wide_05": ({"wide_space_margin_um.Metal1": -0.1}, 1),
    "tm2_space_6": ({"wide_space_margin_um.TopMetal2": 1.0}, 0),
    "tm2_space_4": ({"wide_space_margin_um.TopMetal2": -1.0}, 1),
}

REASONS = {
    # name: why its Metal1 figure is absent
    "m1_narrow_020": "no wide lines",
    "m1_short_run": "no neighbour",
}

ERRORS = [
    # arguments, what the error must say
    (["missing.gds"], "missing.gds is missing"),
    (["not_gds.gds"], "unknown format"),
    (["two_tops.gds"], "2 top cells"),
    (["lu_b_near.gds", "--top", "nocell"], "no cell nocell"),
    (["lu_b_near.gds", "not_gds.gds"], "1 layout(s) could not be checked"),
]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    print(f"writing the test layouts into {folder}")
    result = subprocess.run([sys.executable, str(GENERATOR), str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def rule_check(folder, *arguments):
    command = [sys.executable, str(SCRIPT)]
    command += [str(folder / word) if word.endswith(".gds") else word for word in arguments]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def figures(output):
    """Map (cell, key) to a figure in um, or to the reason it is absent."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"(\w+): (\S+) (?:= (\S+) \(|absent \((.*)\)$)", line)
        if match:
            cell, key, value, reason = match.groups()
            assert (cell, key) not in found, f"{key} of {cell} printed twice"
            found[cell, key] = float(value) if value else reason
    return found


@pytest.mark.parametrize("name", ANSWERS)
def test_figures(layouts, name):
    expected, status = ANSWERS[name]
    result = rule_check(layouts, f"{name}.gds")
    found = figures(result.stdout)
    assert set(found) == {(name, key) for key in KEYS}

    # Compare every figure, present or absent
    for key in KEYS:
        value = found[name, key]
        if key not in expected:
            assert isinstance(value, str), f"{key} = {value}, expected absent"
        elif math.isinf(expected[key]):
            assert value == math.inf
        else:
            assert value == pytest.approx(expected[key], abs=TOLERANCE_UM), key

    if name in REASONS:
        assert REASONS[name] in found[name, "wide_space_margin_um.Metal1"]
    assert result.returncode == status
    assert ("PASS" if status == 0 else "FAIL") in result.stdout.splitlines()[-1]


@pytest.mark.parametrize("arguments, message", ERRORS)
def test_errors(layouts, arguments, message):
    result = rule_check(layouts, *arguments)
    assert result.returncode == 2
    assert message in result.stdout
    assert "ERROR" in result.stdout.splitlines()[-1]


def test_named_top_cell(layouts):
    result = rule_check(layouts, "two_tops.gds", "--top", "second")
    assert result.returncode == 0
    assert ("second", LU_B) in figures(result.stdout)


def test_several_layouts(layouts):
    result = rule_check(layouts, "lu_b_near.gds", "m1_space_020.gds", "tm2_space_4.gds")
    found = figures(result.stdout)
    assert found["lu_b_near", LU_B] == pytest.approx(15.0, abs=TOLERANCE_UM)
    assert found["m1_space_020", "wide_space_margin_um.Metal1"] == pytest.approx(-0.02, abs=TOLERANCE_UM)
    assert found["tm2_space_4", "wide_space_margin_um.TopMetal2"] == pytest.approx(-1.0, abs=TOLERANCE_UM)
    assert result.returncode == 1
    assert "2 figure(s)" in result.stdout.splitlines()[-1]
