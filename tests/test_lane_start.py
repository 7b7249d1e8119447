"""Lane start: edge error, pull-in and preamble"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from revolvingphase import lane, transmitter

ROOT = Path(__file__).resolve().parent.parent
UI = transmitter.unit_interval(300)


def bench():
    """Import the lane bench under the name its own loader uses."""
    if "lane_bench" not in sys.modules:
        found = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
        sys.modules["lane_bench"] = importlib.util.module_from_spec(found)
        found.loader.exec_module(sys.modules["lane_bench"])
    return sys.modules["lane_bench"]


# edge errors

def instants_every_ui(count=40, first=1e-9):
    return first + UI * np.arange(count)


@pytest.mark.parametrize("late", [5e-12, -12e-12])
def test_edge_errors_give_the_sign_and_size(late):
    print(f"edge samplers {late * 1e12:+.0f} ps from the crossings", flush=True)
    instants = instants_every_ui()
    crossings = instants[5:30] - late
    errors = lane.edge_errors(crossings, instants, UI)
    assert np.allclose(errors, late, atol=1e-15)


def test_edge_errors_fold_at_half_a_ui():
    print("crossings 40 ps before the next instant are 22.5 ps after the one before", flush=True)
    instants = instants_every_ui()
    errors = lane.edge_errors(instants[5:30] - 40e-12, instants, UI)
    assert np.allclose(errors, -(UI - 40e-12), atol=1e-15)


def test_edge_errors_fail_on_missing_or_garbled_input():
    print("no crossings, no instants, a gap in the instants and a bad UI", flush=True)
    instants = instants_every_ui()
    with pytest.raises(lane.LaneError):
        lane.edge_errors([], instants, UI)
    with pytest.raises(lane.LaneError):
        lane.edge_errors(instants[:3], [], UI)
    with pytest.raises(lane.LaneError):
        lane.edge_errors([np.nan, 1.2e-9], instants, UI)
    with pytest.raises(lane.LaneError, match="within one UI"):
        lane.edge_errors([instants[-1] + 3 * UI], instants, UI)
    with pytest.raises(lane.LaneError):
        lane.edge_errors(instants[:3], instants, 0.0)


def test_mean_edge_error_on_the_circle():
    print("errors on both ends of the fold average to half a UI, not to zero", flush=True)
    errors = np.where(np.arange(16) % 2, 30e-12, -31e-12)
    found = lane.mean_edge_error(errors, UI)
    assert abs(found.mean) == pytest.approx((30e-12 + UI - 31e-12) / 2, abs=1e-14)
    assert found.high - found.low == pytest.approx(UI - 61e-12, abs=1e-14)
    assert found.count == 16
    plain = lane.mean_edge_error([-3e-12, -5e-12, -1e-12], UI)
    assert plain.mean == pytest.approx(-3e-12, abs=1e-15)
    assert (plain.low, plain.high) == pytest.approx((-5e-12, -1e-12), abs=1e-15)
    with pytest.raises(lane.LaneError):
        lane.mean_edge_error([], UI)
    with pytest.raises(lane.LaneError):
        lane.mean_edge_error([np.inf], UI)


def test_crossing_indices_count_from_the_first_boundary():
    print("crossings numbered from bit boundary 1", flush=True)
    crossings = 2e-9 + UI * np.array([0, 1, 2, 5])
    assert np.allclose(lane.crossing_indices(crossings, 2e-9, UI), [1, 2, 3, 6])
    with pytest.raises(lane.LaneError):
        lane.crossing_indices(crossings, float("nan"), UI)


# pull-in

def trajectory(start_ps, slew_ps, count=300, dither_ps=2.0):
    """Return errors that close from start_ps towards zero by slew_ps a UI, then dither about zero."""
    index = np.arange(count, dtype=float)
    error = np.sign(start_ps) * np.maximum(abs(start_ps) - slew_ps * index, 0.0)
    error += dither_ps * np.where(np.arange(count) % 2, 1.0, -1.0) * (error == 0)
    return index, error * 1e-12


@pytest.mark.parametrize("start", [-31.0, 31.0])
def test_pull_in_finds_the_ui_it_settles(start):
    print(f"error closing from {start:+.0f} ps at 0.25 ps a UI", flush=True)
    index, errors = trajectory(start, 0.25)
    found = lane.pull_in(index, errors, UI, tolerance=0.1, settled=8)

    # 31 ps less 0.1 UI at 0.25 ps a UI
    assert found.at == pytest.approx((31.0 - 6.248) / 0.25, abs=1.0)
    assert abs(found.reference) < 0.1e-12


def test_pull_in_takes_the_later_of_two_slews():
    print("twice the slew settles in half the UIs", flush=True)
    slow = lane.pull_in(*trajectory(-31.0, 0.25), UI).at
    fast = lane.pull_in(*trajectory(-31.0, 0.5), UI).at
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_pull_in_against_a_given_reference():
    print("an error still closing at the end, and one settled 5 ps late", flush=True)
    index, errors = trajectory(-31.0, 0.05, count=200)
    assert lane.pull_in(index, errors, UI, reference=0.0).at is None
    index, errors = trajectory(-31.0, 0.25)
    found = lane.pull_in(index, errors + 5e-12, UI, tolerance=0.15, reference=0.0)
    assert found.at == pytest.approx((31.0 - 5.0 - 0.15 * UI * 1e12) / 0.25, abs=1.0)
    assert found.reference == 0.0
    with pytest.raises(lane.LaneError):
        lane.pull_in(index, errors, UI, reference=float("nan"))


def test_pull_in_fails_on_garbled_input():
    print("unequal, short, decreasing or bad series", flush=True)
    index, errors = trajectory(-31.0, 0.25)
    with pytest.raises(lane.LaneError, match="against"):
        lane.pull_in(index[:-1], errors, UI)
    with pytest.raises(lane.LaneError):
        lane.pull_in(index[:5], errors[:5], UI)
    with pytest.raises(lane.LaneError, match="decrease"):
        lane.pull_in(index[::-1], errors, UI)
    with pytest.raises(lane.LaneError):
        lane.pull_in(index, np.where(index == 7, np.nan, errors), UI)
    with pytest.raises(lane.LaneError):
        lane.pull_in(index, errors, UI, tolerance=0.6)


# the bench's report on a recorded lane

def recorded_lane(preamble, late, pull_ui=None, delay=830e-12, offset=3e-12):
    """Return a whole-lane table whose edge samplers decide late after the data crossings.

    Where pull_ui is given they start half a UI late instead and close to late linearly by that UI."""
    sent = transmitter.transmit(0.0, ppm=300, preamble_ui=preamble, flush_bits=32, start=0.2e-9)
    time = np.arange(0.0, sent.stop + 1.2e-9, 0.25e-12)

    # Data at the sampler inputs: 20 ps ramps crossing delay after each changing boundary
    bits = np.array(sent.bits)
    starts = np.array(sent.starts)
    changes = np.nonzero(np.diff(bits))[0] + 1
    points = [(0.0, 2 * bits[0] - 1.0)]
    for index in changes:
        points += [(starts[index] + delay - 10e-12, 2 * bits[index - 1] - 1.0),
                   (starts[index] + delay + 10e-12, 2 * bits[index] - 1.0)]
    points.append((time[-1], 2 * bits[-1] - 1.0))
    level = 0.1 * np.interp(time, *zip(*points))

    # Clocks: edge sampler k + 4 on phase 2k + 1, so its instant lies on a crossing a UI apart
    period = 4 * sent.ui
    first = starts[1] + delay + late - offset - period / 8
    shift = np.zeros_like(time)
    if pull_ui is not None:
        boundary = (time - starts[0] - delay) / sent.ui
        shift = sent.ui / 2 * np.clip(1 - boundary / pull_ui, 0.0, 1.0)
    table = {"time": time, "outp": level / 2, "outn": -level / 2}
    for vote in lane.VOTES:
        table[vote] = np.where(vote.startswith("up"), 0.7, 0.0) * np.ones_like(time)
    for phase in range(8):
        table[f"ck{phase}"] = np.sin(2 * np.pi * (time - first - shift - phase * period / 8) / period)
    return table, sent, offset


@pytest.mark.parametrize("late, settled", [(4e-12, True), (-5e-12, True), (-8e-12, False)])
def test_edge_report_on_a_placed_lane(late, settled):
    print(f"placed lane whose edge samplers decide {late * 1e12:+.0f} ps after the crossings", flush=True)
    table, sent, offset = recorded_lane(32, late)
    found, measured = bench().edge_report(table, sent, offset, 32, 0.7)
    for key in ("start", "end", "prbs"):
        assert found[key].mean == pytest.approx(late, abs=0.2e-12)

    # 8 ps is beyond 0.1 UI of the crossings, so that lane has not pulled in
    if settled:
        assert measured.at == pytest.approx(1, abs=0.6)
    else:
        assert measured.at is None


def test_edge_report_on_a_lane_that_pulls_in():
    print("lane starting half a UI late and closing over 100 UI", flush=True)
    table, sent, offset = recorded_lane(140, 0.0, pull_ui=100)
    found, measured = bench().edge_report(table, sent, offset, 140, 0.7)
    assert abs(found["start"].mean) == pytest.approx(sent.ui / 2 - 5 * sent.ui / 200, abs=1.5e-12)
    assert found["end"].mean == pytest.approx(0.0, abs=0.2e-12)

    # half a UI closes to 0.1 UI at 0.8 of the pull
    assert measured.at == pytest.approx(80, abs=1.5)


def test_edge_report_fails_without_crossings():
    print("a line that never changes", flush=True)
    table, sent, offset = recorded_lane(32, 0.0)
    table["outp"] = np.full_like(table["time"], 0.05)
    table["outn"] = -table["outp"]
    with pytest.raises(lane.LaneError):
        bench().edge_report(table, sent, offset, 32, 0.7)


# clock spacing

def ring_clocks(departures, common_modes, period=250e-12):
    time = np.arange(0.0, 1.2e-9, 0.25e-12)
    clocks = []
    for k in range(8):
        moment = (k % 4) * period / 8 + departures[k % 4]
        sign = 1.0 if k < 4 else -1.0
        clocks.append(common_modes[k] + 0.12 * sign * np.sin(2 * np.pi * (time - 0.1e-9 - moment) / period))
    return time, clocks


def test_phase_spacing_from_the_clock_pairs():
    print("four pairs at 0, +2, -1.5 and +3 ps, one pair 40 mV low in common mode", flush=True)
    departures = [0.0, 2e-12, -1.5e-12, 3e-12]
    modes = [0.57] * 8
    modes[3] = modes[7] = 0.53
    time, clocks = ring_clocks(departures, modes)
    found = lane.phase_spacing(time, clocks, 0.2e-9, 1.1e-9, 4e9)

    # phase k + 4 is the inverted pair of phase k, half a period on
    expected = np.array(departures * 2)
    assert np.allclose(found, expected - expected.mean(), atol=0.05e-12)


def test_phase_spacing_fails_on_missing_clocks():
    print("seven clocks, no frequency and a flat pair", flush=True)
    time, clocks = ring_clocks([0.0] * 4, [0.57] * 8)
    with pytest.raises(lane.LaneError):
        lane.phase_spacing(time, clocks[:7], 0.2e-9, 1.1e-9, 4e9)
    with pytest.raises(lane.LaneError):
        lane.phase_spacing(time, clocks, 0.2e-9, 1.1e-9, 0.0)
    clocks[2] = np.full_like(time, 0.57)
    clocks[6] = np.full_like(time, 0.56)
    with pytest.raises(lane.LaneError):
        lane.phase_spacing(time, clocks, 0.2e-9, 1.1e-9, 4e9)


# the bench's pull-in and preamble

@pytest.fixture(scope="module")
def typical():
    from model.eye import locking_codes
    from model.parameters import load
    import dataclasses

    # Hold the step, latency and sampler at fixed values and drop the walk and pushing, which the lane's
    # own parameters leave at zero, so the estimate's check does not move with each new typical set
    parameters = dataclasses.replace(load(ROOT / "tests" / "cases" / "model_tt.json"), prop_step=0.0008772231,
                                     prop_step_up=None, prop_step_down=None, prop_latency_cycles=2.5,
                                     hysteresis=0.0, ring_walk=0.0, supply_pushing=[])
    return parameters, locking_codes(parameters, 300)


def test_estimated_pull_in_from_step_and_error():
    print("half a UI at four votes of 0.1 %, with and without 0.1 % against it", flush=True)
    frequency = 4e9 * 1.0003
    alone = bench().estimated_pull_in(0.001, 0.0, frequency)

    # half a UI at 0.4 % of a ring cycle of four UI a cycle
    assert alone == pytest.approx(125, rel=1e-9)
    assert bench().estimated_pull_in(0.001, 0.001, frequency) == pytest.approx(alone * 4 / 3, rel=1e-9)
    assert bench().estimated_pull_in(0.001, -0.001, frequency) == pytest.approx(alone * 4 / 3, rel=1e-9)
    assert bench().estimated_pull_in(0.001, 0.005, frequency) == float("inf")


def test_model_pull_in_against_the_estimate(typical):
    print("model lane from half a UI on the typical set, with the ring on the data and 0.1 % off", flush=True)
    parameters, codes = typical
    lanes = bench()
    rate = 4e9 * 1.0003
    step = parameters.prop_step

    # The model's 0.1 UI band leaves 0.4 UI to close, the estimate the whole half UI
    on_rate, starts = lanes.model_pull_in(parameters, codes, rate)
    assert on_rate == max(starts) and len(starts) == len(lanes.PULL_IN_STARTS)
    assert on_rate == pytest.approx(0.8 * lanes.estimated_pull_in(step, 0.0, rate), rel=0.25)
    fast, _ = lanes.model_pull_in(parameters, codes, rate * 1.001)
    slow, _ = lanes.model_pull_in(parameters, codes, rate * 0.999)
    for off in (fast, slow):
        assert off == pytest.approx(0.8 * lanes.estimated_pull_in(step, 0.001, rate), rel=0.25)
        assert off > on_rate


def test_model_pull_in_fails_when_the_loop_cannot_follow(typical):
    print("ring 2 % off, past the reach on a 1010", flush=True)
    parameters, codes = typical
    with pytest.raises(lane.LaneError, match="did not settle"):
        bench().model_pull_in(parameters, codes, 4e9 * 1.0003 * 1.02, length=400)


def test_preamble_length_adds_the_spare_and_stays_even():
    print("preamble from the pull-in", flush=True)
    lanes = bench()
    assert lanes.preamble_length(129.0) == 146
    assert lanes.preamble_length(128.2) == 146
    assert lanes.preamble_length(0.0) == 16
    for bad in (float("nan"), float("inf"), -1.0):
        with pytest.raises(lane.LaneError):
            lanes.preamble_length(bad)


def test_only_tt_through_the_14_db_channel_starts_unplaced():
    print("start by corner and channel", flush=True)
    lanes = bench()
    assert lanes.unplaced({"name": "tt"}, "channel14")
    assert not lanes.unplaced({"name": "tt"}, "channel17")
    assert not lanes.unplaced({"name": "ss_hot"}, "channel14")


def test_prop_en_from_the_environment(monkeypatch):
    print("LANE_PROP_EN unset, 1, 0 and garbled", flush=True)
    lanes = bench()
    monkeypatch.delenv("LANE_PROP_EN", raising=False)
    assert lanes.prop_level() == "supply"
    monkeypatch.setenv("LANE_PROP_EN", "1")
    assert lanes.prop_level() == "supply"
    monkeypatch.setenv("LANE_PROP_EN", "0")
    assert lanes.prop_level() == "0"
    for bad in ("low", "", "2"):
        monkeypatch.setenv("LANE_PROP_EN", bad)
        with pytest.raises(Exception, match="LANE_PROP_EN"):
            lanes.prop_level()


def test_unit_step_from_up_and_down():
    print("four up and four down units 0.8 % apart", flush=True)
    assert lane.unit_step(4.016e9, 3.984e9, 4) == pytest.approx(0.001, rel=1e-9)
    assert lane.unit_step(3.984e9, 4.016e9, 4) == pytest.approx(-0.001, rel=1e-9)
    assert lane.unit_step(4.016e9, 3.984e9, 2) == pytest.approx(0.002, rel=1e-9)
    for bad in ((0.0, 4e9, 4), (4e9, float("nan"), 4), (4e9, 4e9, 0)):
        with pytest.raises(lane.LaneError):
            lane.unit_step(*bad)


def test_held_step_reads_the_end_of_each_hold():
    print("units that give 0.1 % a vote as they switch and 0.06 % once held", flush=True)
    lanes = bench()
    plan = lanes.main_plan()
    time = np.arange(0.0, lanes.segment_window(len(plan) - 1)[1], 0.5e-12)
    frequency = np.full(time.size, 4e9)
    holds = lanes.BANDS + 2
    for index, (_, up, dn) in enumerate(plan):
        begin = lanes.segment_window(index)[0] - lanes.SEGMENT_SETTLE
        inside = time >= begin
        votes = up - dn
        if index >= holds and index < holds + 2 * lanes.HELD_SEGMENTS:
            # the step falls from 0.1 % to 0.06 % a vote over the first half of each hold
            first = holds if index < holds + lanes.HELD_SEGMENTS else holds + lanes.HELD_SEGMENTS
            age = time - (lanes.segment_window(first)[0] - lanes.SEGMENT_SETTLE)
            step = 0.0006 + 0.0004 * np.clip(1 - age / 1.2e-9, 0.0, 1.0)
            frequency[inside] = 4e9 * (1 + step[inside] * votes)
        else:
            frequency[inside] = 4e9 * (1 + 0.001 * votes)
    phase = 2 * np.pi * np.cumsum(frequency) * 0.5e-12
    table = {"time": time, "ph0": np.sin(phase), "ph4": -np.sin(phase)}
    switched = lanes.ring_table(table, plan)
    assert lanes.lanes.unit_step(switched[lanes.BANDS], switched[lanes.BANDS + 1], lanes.UNITS) == pytest.approx(
        0.001, rel=0.01)
    assert lanes.held_step(table) == pytest.approx(0.0006, rel=0.01)


def test_occupancy_of_a_pulse_train():
    print("pulses on for 100 of every 250 ps", flush=True)
    time = np.arange(0.0, 2e-9, 1e-12)
    level = np.where((time % 250e-12) < 100e-12, 0.7, 0.0)
    assert lane.occupancy(time, level, 0.25e-9, 1.75e-9, 0.35) == pytest.approx(0.4, abs=0.01)
    assert lane.occupancy(time, 0.7 - level, 0.25e-9, 1.75e-9, 0.35) == pytest.approx(0.6, abs=0.01)
    with pytest.raises(lane.LaneError):
        lane.occupancy(time, level, 1.0e-9, 3e-9, 0.35)
    with pytest.raises(lane.LaneError):
        lane.occupancy(time, level[:-1], 0.25e-9, 1.75e-9, 0.35)
    with pytest.raises(lane.LaneError):
        lane.occupancy(time[::-1], level, 0.25e-9, 1.75e-9, 0.35)


# delay from bit boundary to data crossing

def test_settled_delay_skips_the_first_crossings():
    print("crossings 885 ps after their boundaries, the first three 8 ps later still", flush=True)
    starts = 0.4e-9 + 59.5e-12 * np.arange(30)
    crossings = starts[1:20] + 885e-12 + np.where(np.arange(1, 20) % 2, 2.5e-12, -2.5e-12)
    crossings[:3] += 8e-12
    delay, spread = lane.settled_delay(crossings, starts, skip=8, last=20)
    assert delay == pytest.approx(885e-12, abs=0.05e-12)
    assert spread == pytest.approx(5e-12, abs=0.05e-12)
    early, _ = lane.settled_delay(crossings - 20e-12, starts, skip=8, last=20)
    assert early == pytest.approx(delay - 20e-12, abs=0.05e-12)


def test_settled_delay_fails_on_missing_or_garbled_crossings():
    print("too few crossings, none after the boundary, and crossings at no one delay", flush=True)
    starts = 0.4e-9 + 59.5e-12 * np.arange(30)
    crossings = starts[1:20] + 885e-12
    with pytest.raises(lane.LaneError, match="too few"):
        lane.settled_delay(crossings[:9], starts, skip=8, last=20)
    with pytest.raises(lane.LaneError):
        lane.settled_delay([0.1e-9], starts)
    with pytest.raises(lane.LaneError):
        lane.settled_delay([], starts)
    scattered = crossings + np.array([0.0, 16e-12, -16e-12] * 7)[:19]
    with pytest.raises(lane.LaneError, match="not by one delay"):
        lane.settled_delay(scattered, starts, skip=8, last=20)
