"""Tests of the wired rows' shift table: reading bench logs, signs of the shifts, and bad input."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("layout_shifts", ROOT / "tools" / "layout_shifts.py")
shifts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shifts)


def write_run(folder, single, double, skip=None, garble=None):
    """Write bench logs where each figure reads single at wire_scale 1 and double at 2."""
    for figure in shifts.FIGURES:
        for corner in figure.corners:
            for point, value in ((corner, single), (f"{corner}_wire_scale_2", double)):
                path = folder / "spec" / figure.bench / point / "command.log"
                path.parent.mkdir(parents=True, exist_ok=True)
                lines = path.read_text().splitlines() if path.exists() else ["bench at " + point, "cpu_s = 12"]
                if (figure.name, point) != skip:
                    text = "garbled" if (figure.name, point) == garble else f"{value}"
                    lines.append(f"{figure.name} = {text}")
                path.write_text("\n".join(lines) + "\n")


def test_known_shifts_in_both_directions(tmp_path):
    print("a figure that falls and one that rises with doubled loads", flush=True)
    for single, double, sign in ((226.8, 220.5, "-"), (220.5, 226.8, "+")):
        folder = tmp_path / sign
        write_run(folder, single, double)
        results = shifts.read(folder / "spec")
        assert results[("lane", "eye_height_mv", "ss_hot")] == (single, double)
        text = shifts.table(results, "the test run")
        assert f"| ss_hot | {single:.1f} | {double:.1f} | {sign}6.3 |" in text
        assert "Figures from the test run." in text


def test_missing_figure_and_log_fail(tmp_path):
    print("a figure not printed, or a point not run, fails", flush=True)
    write_run(tmp_path / "a", 1.0, 2.0, skip=("margin_ui", "ff_cold_wire_scale_2"))
    with pytest.raises(shifts.ShiftError, match="printed no margin_ui"):
        shifts.read(tmp_path / "a" / "spec")
    with pytest.raises(shifts.ShiftError, match="no bench log"):
        shifts.read(tmp_path / "empty" / "spec")


def test_garbled_figure_fails(tmp_path):
    print("an unparsed figure line fails", flush=True)
    write_run(tmp_path, 1.0, 2.0, garble=("ambiguity_mv", "ss_cold"))
    with pytest.raises(shifts.ShiftError, match="unparsed"):
        shifts.read(tmp_path / "spec")


def test_insert_between_markers():
    print("the table replaces what stands between its markers, and bad markers fail", flush=True)
    document = f"# Sheet\n\n{shifts.BEGIN}\nold\n{shifts.END}\n\nafter\n"
    updated = shifts.insert(document, f"{shifts.BEGIN}\nnew\n{shifts.END}")
    assert updated == f"# Sheet\n\n{shifts.BEGIN}\nnew\n{shifts.END}\n\nafter\n"
    with pytest.raises(shifts.ShiftError):
        shifts.insert("# Sheet\n", "x")
    with pytest.raises(shifts.ShiftError):
        shifts.insert(f"{shifts.END}\n{shifts.BEGIN}\n", "x")
