"""Tests of the timing budget table: known lines, signs, and missing or garbled logs."""
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "timing_budget_run"
spec = importlib.util.spec_from_file_location("timing_budget", ROOT / "tools" / "timing_budget.py")
timing_budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing_budget)


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def test_known_lines():
    print("eye and margin in UI become ps at 62.5 ps, the costs turn negative, each corner keeps its own", flush=True)
    found = timing_budget.budget(CASE)
    tt = {item: (ps, ui) for item, ps, ui in found["tt"]}
    hot = {item: (ps, ui) for item, ps, ui in found["ss_hot"]}
    eye = timing_budget.LINES[0][0]
    walk = timing_budget.LINES[2][0]
    aperture = timing_budget.LINES[6][0]
    margin = timing_budget.LINES[-1][0]
    assert tt[eye] == pytest.approx((50.0, 0.8))
    assert hot[eye] == pytest.approx((43.75, 0.7))
    assert tt[walk] == pytest.approx((-1.25, -0.02))
    assert hot[walk] == pytest.approx((-2.5, -0.04))
    assert tt[aperture] == pytest.approx((-3.125, -0.05))
    assert hot[aperture] == pytest.approx((-6.25, -0.1))
    assert tt[margin] == pytest.approx((45.0, 0.72))
    assert hot[margin] == pytest.approx((37.5, 0.6))


def test_table_names_the_run():
    print("the table's text names its run and gives every line at both corners", flush=True)
    lines = timing_budget.table(timing_budget.budget(CASE), "the test run")
    assert "the test run" in lines[0]
    rows = [line for line in lines if line.startswith("| ")]
    assert len(rows) == len(timing_budget.LINES) + 1
    assert "| +45.00 | +0.720 | +37.50 | +0.600 |" in rows[-1]


def test_missing_figure_fails(tmp_path):
    print("a log without one of the budget's figures fails", flush=True)
    run = copy_case(tmp_path)
    path = run / "spec" / "sampler" / "ss_hot" / "command.log"
    path.write_text(path.read_text().replace("setup_hold_noise_ps = 6.25\n", ""))
    with pytest.raises(timing_budget.BudgetError, match="setup_hold_noise_ps"):
        timing_budget.budget(run)


def test_missing_log_fails(tmp_path):
    print("a corner whose model point left no log fails", flush=True)
    run = copy_case(tmp_path)
    (run / "spec" / "model" / "tt" / "command.log").unlink()
    with pytest.raises(timing_budget.BudgetError, match="no bench log"):
        timing_budget.budget(run)


def test_garbled_figure_fails(tmp_path):
    print("a figure that is not a number fails", flush=True)
    run = copy_case(tmp_path)
    path = run / "spec" / "model" / "ss_hot" / "command.log"
    path.write_text(path.read_text().replace("margin_ui = 0.6000", "margin_ui = 0.6x"))
    with pytest.raises(timing_budget.BudgetError, match="margin_ui"):
        timing_budget.budget(run)


def test_insert_needs_markers(tmp_path):
    print("the datasheet must hold one pair of markers, and the rest stays as it was", flush=True)
    with pytest.raises(timing_budget.BudgetError):
        timing_budget.insert("# Sheet\n", ["x"], "sheet")
    text = f"head\n{timing_budget.begin()}\nold\n{timing_budget.end()}\ntail\n"
    result = timing_budget.insert(text, ["new"], "sheet")
    assert result.startswith("head\n") and result.endswith("\ntail\n") and "old" not in result and "new" in result
