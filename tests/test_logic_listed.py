"""Listed misses of the logic bench."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from tb import run  # noqa: E402

# Load the bench by path, because putting benches/ on the path would hide the model package
SPEC = importlib.util.spec_from_file_location("logic_bench_under_test", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

CASES = ["reset", "trim", "supply_ripple_1mhz_tt", "supply_ripple_10mhz_tt"]


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_named_cases_are_listed_under_their_key(tmp_path):
    print("pending names two ripple cases under a part not built")
    path = write(tmp_path, "# header\n\nring_supply_pushing  not built; logic cases (supply_ripple_1mhz_tt, "
                           "supply_ripple_10mhz_tt) miss\nother_part  the trim DAC draws 0.2 mA\n")
    assert logic.listed_misses(path, CASES) == {"supply_ripple_1mhz_tt": "ring_supply_pushing",
                                                "supply_ripple_10mhz_tt": "ring_supply_pushing"}


def test_a_case_named_in_passing_is_not_listed(tmp_path):
    print("a reason that mentions trim and reset without the marker lists nothing")
    path = write(tmp_path, "trim_dac_current  the trim DAC draws 0.2 mA after reset\n")
    assert logic.listed_misses(path, CASES) == {}


@pytest.mark.parametrize("text", [
    "ring_supply_pushing  logic cases (supply_ripple_1mhz_ff)\n",
    "ring_supply_pushing  logic cases ()\n",
    "revolvingphase:spec:logic_bench  logic cases (reset)\n",
    "ring_supply_pushing\n",
])
def test_garbled_list_fails(tmp_path, text):
    print(f"garbled pending line {text.strip()!r} must fail")
    with pytest.raises(run.RunError):
        logic.listed_misses(write(tmp_path, text), CASES)


def test_missing_list_fails(tmp_path):
    print("a missing pending list must fail")
    with pytest.raises(run.RunError):
        logic.listed_misses(tmp_path / "absent", CASES)


def test_project_list_reads():
    print("the project's own pending list reads, and every case it names is known")
    listed = logic.listed_misses()
    assert set(listed) <= set(run.CASES)
