"""Tests of the compensation budget's arithmetic"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Load the script by path, since characterisation is no package
SPEC = importlib.util.spec_from_file_location("budget", ROOT / "characterisation" / "budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

POINTS_ARGS = ["--locked", "typ,slow_cold", "--crossings", "fast_wcs_hot", "--vdd", "1.08,1.32"]
POINTS = [(corner, vdd) for corner in ("typ", "slow_cold", "fast_wcs_hot") for vdd in (1.08, 1.32)]

# point: error %, frequency sigma %, least margin mV, its device
ANSWERS = {
    ("typ", 1.08): (10.0, 5.0, 200, "common_source"),
    ("typ", 1.32): (-10.0, 5.0, 90, "diode"),
    ("slow_cold", 1.08): (-5.0, 10.0, 120, "common_source"),
    ("slow_cold", 1.32): (2.0, 2.0, 250, "common_source"),
    ("fast_wcs_hot", 1.08): (25.0, 5.0, 180, "common_source"),
    ("fast_wcs_hot", 1.32): (21.0, 5.0, 50, "diode"),
}


def run(chain_case, capsys):
    status = budget.main([str(CASES / "budget_need.log"), str(CASES / chain_case)] + POINTS_ARGS)
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, output


def test_rows_have_known_answers():
    need = budget.read_runs(CASES / "budget_need.log", "ring_need", POINTS)
    chain = budget.read_runs(CASES / "budget_chain.log", "chain", POINTS)
    devices = budget.chain_devices(chain)
    assert devices == ["common_source", "diode"]
    for point, (error, sigma, margin, device) in ANSWERS.items():
        row = budget.budget_row(point, need[point], chain[point], devices)
        print(point, row)
        assert row["error_pct"] == pytest.approx(error, abs=1e-9)
        assert row["sigma_pct"] == pytest.approx(sigma, abs=1e-9)
        assert row["least_margin_mv"] == margin
        assert row["least_margin_device"] == device


def test_summary_has_known_answer():
    need = budget.read_runs(CASES / "budget_need.log", "ring_need", POINTS)
    chain = budget.read_runs(CASES / "budget_chain.log", "chain", POINTS)
    devices = budget.chain_devices(chain)
    rows = [budget.budget_row(point, need[point], chain[point], devices) for point in POINTS]
    summary = budget.summarise(rows, {"typ", "slow_cold"})
    print(summary)
    assert summary["locked_range"] == pytest.approx((-10.0, 10.0))
    assert summary["range"] == pytest.approx((-10.0, 25.0))
    assert summary["worst_spread_pct"] == pytest.approx(40.0)
    assert summary["worst_spread_point"] == ("fast_wcs_hot", 1.08)
    assert summary["worst_sigma_pct"] == pytest.approx(10.0)
    assert summary["worst_sigma_point"] == ("slow_cold", 1.08)
    assert summary["worst_sigma_device"] == "diode"
    assert summary["worst_sigma_share"] == pytest.approx(0.64)


def test_clean_logs_print_the_table(capsys):
    status, output = run("budget_chain.log", capsys)
    assert status == 0
    assert "fast_wcs_hot" in output.out
    assert "+25.0" in output.out
    assert "worst sigma 10.00% at slow_cold, 1.08 V, 64% of its variance from diode" in output.out


@pytest.mark.parametrize("case, message", [
    ("budget_chain_missing_point.log", "no chain run at slow_cold, 1.32 V"),
    ("budget_chain_garbled.log", "unparsed chain run at slow_cold, 1.08 V"),
    ("budget_chain_failed_run.log", "unparsed chain run at typ, 1.32 V"),
    ("budget_chain_missing_figure.log", "no figure sens_diode_pct_mv at fast_wcs_hot, 1.32 V"),
    ("no_such_log.log", "No such file"),
])
def test_faulty_logs_fail(case, message, capsys):
    status, output = run(case, capsys)
    assert status == 1
    assert message in output.err
    assert "error %" not in output.out
