"""Supply ripple cases of the logic bench"""
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye as model_eye  # noqa: E402
from model.parameters import load  # noqa: E402
from tb import ripple, run  # noqa: E402

UI = 62.5e-12 / 1.0003


@pytest.fixture(scope="module")
def typical():
    parameters = load(ROOT / "tests" / "cases" / "model_tt.json")
    codes = model_eye.locking_codes(parameters, 300)
    positions, first, lane = model_eye.tracked_positions(parameters, 300, codes, bits=20_000)
    return parameters, codes, positions, first, lane


def test_ripple_cases_on_two_sets():
    print("three ripple frequencies on tt and ss_hot", flush=True)
    assert len(run.RIPPLE_CASES) == 6 and set(run.RIPPLE_CASES) <= set(run.CASES)
    assert run.case_corner("supply_ripple_100mhz_ss_hot") == "ss_hot"
    assert run.case_corner("supply_ripple_1mhz_tt") == "tt"


def test_ripple_case_needs_its_corner(tmp_path):
    print("ss_hot ripple case without the ss_hot set", flush=True)
    parameters = tmp_path / "p.json"
    parameters.write_text("{}")
    with pytest.raises(run.RunError, match="ss_hot"):
        run.run(["supply_ripple_10mhz_ss_hot"], parameters, tmp_path / "build", corners={"tt": str(parameters)})


def test_tracked_length_takes_the_longer_of_bits_and_periods():
    print("1e5 bits against three periods at 1, 10 and 100 MHz and at 10 kHz", flush=True)
    assert ripple.tracked_seconds(1e6, UI) == pytest.approx(1e5 * UI)
    assert ripple.tracked_seconds(100e6, UI) == pytest.approx(1e5 * UI)
    assert ripple.tracked_seconds(10e3, UI) == pytest.approx(300e-6)
    assert ripple.tracked_seconds(1e6, UI, bits=10_000) == pytest.approx(3e-6)
    for frequency, ui in ((0.0, UI), (-1e6, UI), (math.nan, UI), (1e6, 0.0)):
        with pytest.raises(ripple.RippleError):
            ripple.tracked_seconds(frequency, ui)


def test_pushing_read_from_the_set(typical):
    print("pushing of 0.11 %/mV at DC and 0.03 %/mV at 100 MHz, then no table", flush=True)
    parameters = typical[0]
    flat = dataclasses.replace(parameters, supply_pushing=[[0.0, 1.1]])
    assert ripple.pushing_of(flat, 1e6) == pytest.approx(1.1)
    assert ripple.pushing_of(flat, 100e6) == pytest.approx(1.1)
    falling = dataclasses.replace(parameters, supply_pushing=[[0.0, 0.1], [1e7, 0.1], [1e8, 0.3]])
    assert ripple.pushing_of(falling, 1e6) == pytest.approx(0.1)
    assert ripple.pushing_of(falling, 1e8) == pytest.approx(0.3)
    with pytest.raises(ripple.RippleError, match="no measured supply pushing"):
        ripple.pushing_of(dataclasses.replace(parameters, supply_pushing=[]), 1e6)


def test_recorded_eye_matches_the_models_own_run(typical):
    print("the model's tracked eye from its own run and from the same positions recorded", flush=True)
    parameters, codes, positions, first, lane = typical
    own = model_eye.tracked_eye(parameters, 300, codes, bits=20_000)
    recorded = ripple.tracked_eye(parameters, lane, positions[:, :4], first)
    assert recorded.width_ui == pytest.approx(own.width_ui, abs=1e-9)
    assert recorded.height == pytest.approx(own.height, abs=1e-9)
    assert recorded.bits == own.bits
    assert model_eye.tracked_positions is not None and model_eye.tracked_positions.__name__ == "tracked_positions"


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_recorded_eye_follows_the_shift_of_its_positions(typical, shift):
    print(f"positions moved {shift:+.2f} UI from the lane's own", flush=True)
    parameters, _, positions, first, lane = typical
    centred = ripple.tracked_eye(parameters, lane, positions[:, :4], first)
    moved = ripple.tracked_eye(parameters, lane, positions[:, :4] + shift, first)

    # A later sampling phase leaves less eye on its right and more on its left
    assert moved.right_ui == pytest.approx(centred.right_ui - shift, abs=0.01)
    assert moved.left_ui == pytest.approx(centred.left_ui + shift, abs=0.01)


def test_recorded_eye_on_the_crossings_has_no_width(typical):
    print("positions moved half a UI, onto the crossings", flush=True)
    parameters, _, positions, first, lane = typical
    assert ripple.tracked_eye(parameters, lane, positions[:, :4] + 0.5, first).width_ui == 0.0


def test_recorded_eye_fails_on_missing_or_garbled_records(typical):
    print("empty, three samplers, a gap of NaN, a first bit after the record", flush=True)
    parameters, _, positions, first, lane = typical
    data = positions[:, :4]
    garbled = data.copy()
    garbled[10, 2] = np.nan
    for record, start in ((data[:0], first), (data[:, :3], first), (garbled, first), (data[::-1], first),
                          (data, int(data[0, 0]) + 5)):
        with pytest.raises(ripple.RippleError):
            ripple.tracked_eye(parameters, lane, record, start)


def test_sets_with_a_flat_pushing(tmp_path):
    print("tt and ss_hot sets at 0.11 %/mV, then a garbled set", flush=True)
    corners = {corner: ROOT / "tests" / "cases" / f"model_{corner}.json" for corner in ("tt", "ss_hot")}
    copies = run.with_pushing(corners, 1.1, tmp_path / "sets")
    for corner, path in copies.items():
        parameters = load(path)
        assert parameters.corner == corner
        assert parameters.pushing(1e6) == pytest.approx(1.1) and parameters.pushing(1e8) == pytest.approx(1.1)
        assert "0.1100 %/mV" in parameters.generated
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(run.RunError):
        run.with_pushing({"tt": tmp_path / "bad.json"}, 1.1, tmp_path / "other")


def test_model_cases_report_the_added_figures(typical):
    print("a set with pushing, walk, steps and hysteresis, then the typical set without them", flush=True)
    sys.path.insert(0, str(ROOT / "tools"))
    import model_cases
    parameters = typical[0]
    full = dataclasses.replace(parameters, supply_pushing=[[0.0, 0.1], [1e8, 0.3]], ring_walk=0.05e-12,
                               prop_step=0.0009, prop_step_up=0.001, prop_step_down=0.0008,
                               hysteresis=[0.002] * 4 + [0.004] * 4)
    lines = model_cases.additions(full)
    assert lines[0] == "supply pushing: 0.0100 %/mV at 0 MHz, 0.0300 %/mV at 100 MHz"
    assert lines[1] == "ring walk: 0.0500 ps per root cycle"
    assert lines[2] == "unit steps: 0.1000 % up and 0.0800 % down a unit"
    assert lines[3] == "hysteresis: 2.0 2.0 2.0 2.0 4.0 4.0 4.0 4.0 mV"
    bare = model_cases.additions(dataclasses.replace(parameters, supply_pushing=[], prop_step_up=None,
                                                     prop_step_down=None))
    assert "fail on this set" in bare[0] and "none apart" in bare[2]
