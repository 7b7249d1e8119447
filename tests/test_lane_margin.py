"""Margin on the seeded lane's own set"""
import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from revolvingphase import lane

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12


def bench():
    """Import the lane bench under the name its own loader uses."""
    if "lane_bench" not in sys.modules:
        found = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
        sys.modules["lane_bench"] = importlib.util.module_from_spec(found)
        found.loader.exec_module(sys.modules["lane_bench"])
    return sys.modules["lane_bench"]


def samplers(middles, steps, hysteresis=None):
    hysteresis = hysteresis or [0.02] * len(middles)
    return [SimpleNamespace(middle=middle, step=step, hysteresis=value)
            for middle, step, value in zip(middles, steps, hysteresis)]


# steps

def test_directional_steps_apart():
    print("up units 0.1 % a vote, down units 0.07 % a vote, on a still ring and on one drifting 0.2 % a segment",
          flush=True)
    for drift in (0.0, -0.002):
        rests = [4e9 * (1 + drift * index) for index in range(5)]
        readings = [rests[0], rests[1] * (1 + 4 * 0.001), rests[2], rests[3] * (1 - 4 * 0.0007), rests[4]]
        up, down = lane.directional_steps(readings, 4)
        assert up == pytest.approx(0.001, abs=2e-6)
        assert down == pytest.approx(0.0007, abs=2e-6)

    # Swapped units give both signs reversed, and fewer units a larger step
    up, down = lane.directional_steps([4e9, 4e9 * (1 - 4 * 0.0007), 4e9, 4e9 * (1 + 4 * 0.001), 4e9], 4)
    assert up == pytest.approx(-0.0007, rel=1e-9) and down == pytest.approx(-0.001, rel=1e-9)
    up, _ = lane.directional_steps([4e9, 4.008e9, 4e9, 3.992e9, 4e9], 2)
    assert up == pytest.approx(0.001, rel=1e-9)


@pytest.mark.parametrize("bad", [([0.0, 4e9, 4e9, 4e9, 4e9], 4), ([4e9, math.nan, 4e9, 4e9, 4e9], 4),
                                 ([4e9, 4e9, 4e9, -1.0, 4e9], 4), ([4e9, 4.01e9, 4e9, 3.99e9], 4),
                                 ([4e9, 4.01e9, 4e9, 3.99e9, 4e9], 0)])
def test_directional_steps_fail_on_garbled_input(bad):
    print(f"steps from {bad}", flush=True)
    with pytest.raises(lane.LaneError):
        lane.directional_steps(*bad)


def test_apart_steps_read_the_segments_after_the_holds():
    print("ring drifting 0.1 % a ns through the search run and following its units one segment late, up 0.1 % and "
          "down 0.07 % a unit", flush=True)
    import numpy as np
    lanes = bench()
    plan = lanes.main_plan()
    first = lanes.BANDS + 2 + 2 * lanes.HELD_SEGMENTS
    assert plan[first:first + len(lanes.APART)] == lanes.APART and plan[-1] == (lanes.PROP_BAND, 0, 0)
    assert lanes.APART[::lanes.APART_SEGMENTS] == lanes.APART_STATES
    time = np.arange(0.0, lanes.segment_window(len(plan) - 1)[1], 0.5e-12)
    frequency = 4e9 * (1 - 1e6 * time)
    for index, (_, up, dn) in enumerate(plan):
        inside = time >= lanes.segment_window(index + 1)[0] - lanes.SEGMENT_SETTLE
        frequency[inside] = 4e9 * (1 - 1e6 * time[inside]) * (1 + 0.001 * up - 0.0007 * dn)
    phase = 2 * np.pi * np.cumsum(frequency) * 0.5e-12
    up, down = lanes.apart_steps({"time": time, "ph0": np.sin(phase), "ph4": -np.sin(phase)})
    assert up == pytest.approx(0.001, rel=0.02)
    assert down == pytest.approx(0.0007, rel=0.02)
    assert lanes.segment_window(len(plan) - 2)[1] <= lanes.SEARCH_LIMIT


# offsets after trim

def test_trimmed_residuals_at_each_samplers_own_step():
    print("middles at half codes, steps 0.9 to 1.2 mV", flush=True)
    figures = samplers([3.5, -2.0, 0.5, 7.0, -6.5, 1.0, 0.0, -0.5], [0.9e-3, 1.0e-3, 1.1e-3, 1.2e-3] * 2)
    trims = [3, -2, 1, 7, -7, 1, 0, 0]
    residuals = lane.trimmed_residuals(figures, trims)
    expected = [0.45e-3, 0.0, -0.55e-3, 0.0, 0.45e-3, 0.0, 0.0, -0.6e-3]
    assert residuals == pytest.approx(expected, abs=1e-12)

    # A model with one shared step keeps every residual at the same codes
    offsets = lane.residual_offsets(residuals, trims, 1.05e-3)
    assert [offset - code * 1.05e-3 for offset, code in zip(offsets, trims)] == pytest.approx(expected, abs=1e-12)


def test_trimmed_residuals_fail_on_missing_or_garbled_codes():
    print("seven trims, a code out of range, a code that is no whole number", flush=True)
    figures = samplers([0.0] * 8, [1e-3] * 8)
    for trims in ([0] * 7, [0] * 7 + [64], [0] * 7 + [0.5]):
        with pytest.raises(lane.LaneError):
            lane.trimmed_residuals(figures, trims)
    with pytest.raises(lane.LaneError):
        lane.trimmed_residuals(figures[:7], [0] * 8)
    with pytest.raises(lane.LaneError):
        lane.residual_offsets([0.0] * 8, [0] * 8, 0.0)
    with pytest.raises(lane.LaneError):
        lane.residual_offsets([0.0] * 8, [0] * 7, 1e-3)


def test_sampler_hysteresis_read_and_checked():
    print("eight hysteresis values, then a negative and a missing one", flush=True)
    values = [0.021, 0.027, 0.024, 0.022, 0.025, 0.023, 0.026, 0.020]
    assert lane.sampler_hysteresis(samplers([0.0] * 8, [1e-3] * 8, values)) == values
    with pytest.raises(lane.LaneError):
        lane.sampler_hysteresis(samplers([0.0] * 8, [1e-3] * 8, values[:7] + [-0.001]))
    with pytest.raises(lane.LaneError):
        lane.sampler_hysteresis(samplers([0.0] * 8, [1e-3] * 8, values[:7] + [math.nan]))
    with pytest.raises(lane.LaneError):
        lane.sampler_hysteresis(samplers([0.0] * 7, [1e-3] * 7, values[:7]))


# margin

def test_tracked_margin_takes_the_narrower_eye_in_either_order():
    print("widths 0.70 and 0.60 UI, aperture 3.125 ps", flush=True)
    assert lane.tracked_margin([0.70, 0.60], 3.125e-12, UI) == pytest.approx(0.55, abs=1e-12)
    assert lane.tracked_margin([0.60, 0.70], 3.125e-12, UI) == pytest.approx(0.55, abs=1e-12)
    assert lane.tracked_margin([0.0, 0.70], 3.125e-12, UI) == pytest.approx(-0.05, abs=1e-12)


@pytest.mark.parametrize("widths, aperture", [([], 1e-12), ([0.7, math.nan], 1e-12), ([-0.1, 0.7], 1e-12),
                                              ([0.7], math.nan), ([0.7], -1e-12)])
def test_tracked_margin_fails_on_missing_or_garbled_widths(widths, aperture):
    print(f"widths {widths}, aperture {aperture}", flush=True)
    with pytest.raises(lane.LaneError):
        lane.tracked_margin(widths, aperture, UI)


def test_seeded_set_leaves_each_residual_at_the_logics_codes():
    print("typical set, eight samplers at their own steps", flush=True)
    from model.parameters import load
    parameters = load(ROOT / "tests" / "cases" / "model_tt.json")
    figures = samplers([2.5, -1.0, 4.0, 0.5, -3.5, 6.0, -0.5, 1.5], [0.9e-3, 1.2e-3] * 4)
    codes = {"band": 3, "dac": 480, "trims": [2, -1, 4, 1, -4, 6, 0, 1]}
    seeded, residuals = bench().seeded_set(parameters, figures, codes)
    step = parameters.trim_step
    left = [offset - code * step for offset, code in zip(seeded.offsets, codes["trims"])]
    assert left == pytest.approx(residuals, abs=1e-12)
    assert residuals[0] == pytest.approx(0.45e-3) and residuals[3] == pytest.approx(-0.6e-3)
    assert seeded.band_table == parameters.band_table and parameters.offsets != seeded.offsets


def test_held_parameters_keep_the_ratio_of_the_two_steps():
    print("up 0.1 % and down 0.07 % a unit, held mean 0.06 %", flush=True)
    from model.parameters import load
    import dataclasses
    parameters = load(ROOT / "tests" / "cases" / "model_tt.json")
    apart = dataclasses.replace(parameters, prop_step=0.00085, prop_step_up=0.001, prop_step_down=0.0007)
    held = bench().held_parameters(apart, 0.0006)
    assert held.prop_step == pytest.approx(0.0006)
    assert held.step_up == pytest.approx(0.0006 / 0.00085 * 0.001)
    assert held.step_down == pytest.approx(0.0006 / 0.00085 * 0.0007)
    assert held.step_up > held.step_down
    plain = bench().held_parameters(dataclasses.replace(parameters, prop_step=0.001, prop_step_up=None,
                                                        prop_step_down=None), 0.0006)
    assert plain.step_up == pytest.approx(0.0006) and plain.step_down == pytest.approx(0.0006)


@pytest.mark.parametrize("ppm", [300, -300])
def test_seeded_margin_gives_no_width_where_the_logic_did_not_train(ppm, capsys):
    print(f"typical set trained at {ppm:+d} ppm only", flush=True)
    from model.eye import locking_codes
    from model.parameters import load
    parameters = load(ROOT / "tests" / "cases" / "model_tt.json")
    codes = locking_codes(parameters, ppm)
    figures = samplers([offset / parameters.trim_step for offset in parameters.offsets], [parameters.trim_step] * 8,
                       [0.004] * 8)
    margin = bench().seeded_margin(parameters, figures, {ppm: codes})
    assert margin == pytest.approx(-parameters.aperture / UI, abs=1e-9)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["margin_seeded_ui"]) == pytest.approx(margin, abs=1e-4)
    assert float(printed["seeded_eye_width_ui"]) == 0.0
    assert float(printed["seeded_hysteresis_worst_mv"]) == pytest.approx(4.0)
    assert float(printed["prop_step_up_pct"]) == pytest.approx(parameters.step_up * 100, abs=1e-4)
    assert float(printed["prop_step_down_pct"]) == pytest.approx(-parameters.step_down * 100, abs=1e-4)


def test_lane_parameters_carry_both_steps_and_every_hysteresis(tmp_path):
    print("lane set with up 0.1 % and down 0.08 % a unit, and eight hysteresis values", flush=True)
    from model.parameters import load
    nominal = load(ROOT / "tests" / "cases" / "model_tt.json")
    names = ["pulse_start", "pulse_step", "pulse_response", "noise_rms", "aperture", "clock_to_output",
             "middle_pulse_start", "middle_pulse_response", "first_stage_curve", "second_stage_curve",
             "second_stage_start", "second_stage_response"]
    blocks = {name: getattr(nominal, name) for name in names}
    hysteresis = [0.020 + 0.001 * index for index in range(8)]
    figures = samplers([2.5] * 8, [1e-3] * 8, hysteresis)
    made = bench().lane_parameters({"name": "tt", "wire_scale": 1.0}, {"seed": 1}, blocks, nominal.band_table,
                                   0.0009, (0.0010, 0.0008), nominal.phase_errors, figures, "channel14")
    made.save(tmp_path / "lane.json")
    read = load(tmp_path / "lane.json")
    assert (read.step_up, read.step_down, read.prop_step) == pytest.approx((0.0010, 0.0008, 0.0009))
    assert read.sampler_hysteresis() == pytest.approx(hysteresis)
    assert read.ring_walk == 0.0 and read.supply_pushing == []
