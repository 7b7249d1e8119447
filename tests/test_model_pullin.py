"""Pull-in of the model's proportional path."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import pullin
from model.parameters import load
from test_model_parameters import make

CASES = Path(__file__).resolve().parent / "cases"

# ring walk, unit steps and latency that the model bench measured at ss_hot (commit e7dbb40, schematic)
SS_HOT_BENCH = dict(ring_walk=0.8856e-12, prop_step_up=0.000668, prop_step_down=0.000586, prop_step=0.000627,
                    prop_latency_cycles=2.95)


def describe(result):
    state = "locked" if result.locked else "not locked"
    return (f"{result.pattern} from {result.start_ui:+.2f} UI, ring {result.ring_offset:+.1%}: {state} after "
            f"{result.pull_in_ui:.0f} UI ({result.pull_in_ns:.1f} ns), held {result.final_phase_ui:+.3f} UI against "
            f"{result.reference_phase_ui:+.3f} +- {result.band_ui:.3f} UI, {result.crossings} half-UI crossings, "
            f"{result.errors} errors in {result.bits} bits")


def walking_ss_hot():
    return dataclasses.replace(load(CASES / "model_ss_hot.json"), **SS_HOT_BENCH)


# the case on ss_hot's set

def test_ss_hot_pulls_in_from_a_quarter_ui_against_the_ring():
    print("ss_hot's parameter set, a quarter UI off, the ring 0.1 % against the pull-in", flush=True)
    parameters = load(CASES / "model_ss_hot.json")
    results = pullin.cases(parameters)
    for result in results:
        print(describe(result), flush=True)
    assert all(result.locked for result in results)
    assert all(result.errors == 0 and result.bits >= 16000 for result in results)

    # Four votes a cycle on the 1010 pull in faster than about two on PRBS7
    by_pattern = {pattern: max(result.pull_in_ui for result in results if result.pattern == pattern)
                  for pattern in pullin.PATTERNS}
    assert by_pattern["1010"] < by_pattern["prbs7"]
    worst = pullin.slowest(results)
    print(f"pull-in at ss_hot: {worst.pull_in_ui:.0f} UI, {worst.pull_in_ns:.1f} ns ({worst.pattern})", flush=True)
    assert worst.pull_in_ui < pullin.LIMIT_CYCLES * 4
    assert worst.pull_in_ns == pytest.approx(worst.pull_in_ui * 0.0625, rel=0.01)


def test_ss_hot_with_the_walk_slips_only_against_the_weaker_dn_units():
    print("ss_hot's set with the bench's walk (0.886 ps), units (+0.0668, -0.0586 %) and latency (2.95 cycles)",
          flush=True)
    results = {(result.pattern, result.start_ui > 0): result for result in pullin.cases(walking_ss_hot())}
    for result in results.values():
        print(describe(result), flush=True)
    for key in (("1010", True), ("1010", False), ("prbs7", True)):
        assert results[key].locked
        assert results[key].errors == 0

    # Two dn votes reach 0.118 % against 0.1 %, and the walk carries D0 over half a UI
    early = results[("prbs7", False)]
    assert not early.locked
    assert early.crossings > 0


def test_the_walk_does_not_slow_the_late_start():
    print("late PRBS7 start on ss_hot's set with and without the walk", flush=True)
    walking = pullin.pull_in(walking_ss_hot(), "prbs7", 1)
    quiet = pullin.pull_in(dataclasses.replace(walking_ss_hot(), ring_walk=0.0), "prbs7", 1)
    print(describe(walking), flush=True)
    print(describe(quiet), flush=True)
    assert walking.locked and quiet.locked
    assert walking.pull_in_ui < quiet.pull_in_ui * 1.2


# failures the lock test must catch with the walk on

@pytest.mark.parametrize("pattern", pullin.PATTERNS)
def test_no_proportional_path_never_locks(pattern):
    print(f"ss_hot's set with the walk, proportional path off, on {pattern}", flush=True)
    for direction in (1, -1):
        result = pullin.pull_in(walking_ss_hot(), pattern, direction, proportional=False)
        print(describe(result), flush=True)
        assert not result.locked
        assert math.isinf(result.wander_ui)


@pytest.mark.parametrize("pattern", pullin.PATTERNS)
def test_a_ring_half_a_percent_off_never_locks(pattern):
    print(f"ss_hot's set with the walk, the ring 0.5 % against the pull-in, on {pattern}", flush=True)
    for direction in (1, -1):
        result = pullin.pull_in(walking_ss_hot(), pattern, direction, ring_offset=0.005)
        print(describe(result), flush=True)
        assert not result.locked
        assert result.crossings > 0


# known answers on a clean set

def test_pull_in_on_1010_follows_the_reach_less_the_offset():
    print("step 0.1 % a vote: four votes less 0.1 % close 0.25 UI at 0.012 UI a cycle, about 83 UI plus the latency",
          flush=True)
    for direction in (1, -1):
        result = pullin.pull_in(make(prop_step=0.001), "1010", direction)
        print(describe(result), flush=True)
        assert result.locked
        assert 70 < result.pull_in_ui < 115
        assert result.ring_offset == pytest.approx(-direction * 0.001)


@pytest.mark.parametrize("step, low, high", [(0.0005, 200, 320), (0.002, 30, 60)])
def test_half_and_double_the_step(step, low, high):
    print(f"step {step:.2%} a vote on 1010", flush=True)
    result = pullin.pull_in(make(prop_step=step), "1010")
    print(describe(result), flush=True)
    assert result.locked
    assert low < result.pull_in_ui < high


def test_a_reversed_step_never_locks():
    print("step -0.1 % a vote: the loop holds the data samplers on the crossings", flush=True)
    results = pullin.cases(make(prop_step=-0.001))
    for result in results:
        print(describe(result), flush=True)
    assert not any(result.locked for result in results)
    assert all(result.errors > 1000 for result in results)
    assert all(result.pull_in_ui > 4 * pullin.LIMIT_CYCLES - 16 for result in results)


def test_a_reach_under_the_offset_does_not_lock_on_prbs():
    print("step 0.05 % a vote on PRBS7: about two votes a cycle hold only the 0.1 % offset", flush=True)
    result = pullin.pull_in(make(prop_step=0.0005), "prbs7")
    print(describe(result), flush=True)
    assert not result.locked


# lock test on made-up traces

def settling(length=pullin.LIMIT_CYCLES + pullin.HOLD_CYCLES, start=0.25, rate=0.002, wobble=0.02):
    """Return a phase that closes from start at rate UI a cycle to zero, then wobbles around it."""
    index = np.arange(length)
    return np.maximum(start - rate * index, 0.0) + wobble * np.sin(index * 0.7)


def test_judge_a_trace_that_settles():
    print("a trace from 0.25 UI at 0.002 UI a cycle: reaches its held mean at cycle 125", flush=True)
    lock = pullin.judge(settling(), 0.0, 0.01)
    print(lock, flush=True)
    assert lock.locked
    assert 118 <= lock.reached <= 126
    assert lock.crossings == 0
    assert lock.band == pytest.approx(pullin.TOLERANCE_UI + pullin.WANDER_BAND * 0.01)


@pytest.mark.parametrize("direction", [1, -1])
def test_judge_a_trace_that_slips_one_ui(direction):
    print(f"a trace from {direction * 0.25:+.2f} UI that runs on to the next lock point", flush=True)
    phase = direction * (1.0 - settling(start=0.75, wobble=0.002))
    lock = pullin.judge(phase, 0.0, 0.01)
    print(lock, flush=True)
    assert not lock.locked
    assert lock.crossings == 1
    assert lock.held_phase == pytest.approx(direction * 1.0, abs=0.01)


def test_judge_a_trace_held_outside_the_band():
    print("a trace that stops 0.1 UI from the lock point, against a band of 0.06 UI", flush=True)
    lock = pullin.judge(settling() + 0.1, 0.0, 0.01)
    assert not lock.locked
    assert lock.crossings == 0
    assert pullin.judge(settling() + 0.1, 0.0, 0.03).locked


def test_judge_a_trace_that_closes_too_late():
    print("a trace that reaches its lock point inside the hold", flush=True)
    lock = pullin.judge(settling(rate=0.25 / (pullin.LIMIT_CYCLES + 100), wobble=0.0), 0.0, 0.01)
    assert lock.reached > pullin.LIMIT_CYCLES
    assert not lock.locked


def test_judge_garbled_traces_raise():
    print("a NaN in the trace, a trace within its hold, an infinite and a negative wander", flush=True)
    phase = settling()
    phase[300] = float("nan")
    with pytest.raises(ValueError):
        pullin.judge(phase, 0.0, 0.01)
    with pytest.raises(ValueError):
        pullin.judge(settling()[:pullin.HOLD_CYCLES], 0.0, 0.01)
    with pytest.raises(ValueError):
        pullin.judge(settling(), 0.0, math.inf)
    with pytest.raises(ValueError):
        pullin.judge(settling(), 0.0, -0.01)
    with pytest.raises(ValueError):
        pullin.judge(settling().reshape(-1, 2), 0.0, 0.01)


def test_count_crossings_and_reach():
    print("crossings of half a UI either way, and the first reach from either side", flush=True)
    assert pullin.count_crossings([0.1, 0.4, 0.6, 0.9, 0.4], 0.0) == 2
    assert pullin.count_crossings([-0.1, -0.6, -1.2, -1.6], 0.0) == 2
    assert pullin.count_crossings([0.7, 0.9], 0.0) == 1
    assert pullin.count_crossings([0.1, -0.2, 0.3], 0.0) == 0
    assert pullin.reach_index([0.3, 0.2, 0.1, 0.05, 0.1], 0.08) == 3
    assert pullin.reach_index([-0.3, -0.1, 0.0], -0.05) == 2
    assert pullin.reach_index([0.3, 0.2], 0.0) is None


# slowest and helpers

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_in_either_order(order):
    print(f"pull-ins of 80 and 200 UI in the order {order}", flush=True)
    fast = pullin.PullIn("1010", 0.25, -0.001, True, 80.0, 5.0, 0.3, 0.3, 0.03, 0.12, 0, 0, 16384)
    slow = pullin.PullIn("prbs7", 0.25, -0.001, True, 200.0, 12.5, 0.3, 0.3, 0.03, 0.12, 0, 0, 16384)
    pair = [(fast, slow)[index] for index in order]
    assert pullin.slowest(pair) is slow
    unlocked = pullin.PullIn("prbs7", -0.25, 0.001, False, 4092.0, 255.7, -1.1, 0.3, 0.03, 0.12, 7, 24, 16384)
    assert pullin.slowest(pair + [unlocked]) is unlocked


def test_a_lane_that_cannot_run_counts_as_never_locking():
    print("no band reaches the rate", flush=True)
    with pytest.raises(ValueError):
        pullin.cases(make().with_ring_scale(2.0))
    result = pullin.unlocked()
    assert not result.locked
    assert result.pull_in_ui == 4 * pullin.LIMIT_CYCLES
    assert pullin.slowest([result]) is result


def test_data_phase_unwraps_across_a_cursor():
    print("D0 moving from 0.45 UI past the next cursor", flush=True)
    positions = np.array([[4 * k + 0.45 + 0.02 * k] + [0.0] * 7 for k in range(6)])
    assert pullin.data_phase(positions) == pytest.approx([0.45 + 0.02 * k for k in range(6)])


def test_garbled_input_fails():
    print("a start past half a UI, an unknown direction, a ring 1 % off, no trace and no case", flush=True)
    parameters = make()
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, start_ui=0.6)
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, direction=0)
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, ring_offset=0.01)
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, pattern="prbs31")
    with pytest.raises(ValueError):
        pullin.data_phase([[float("nan")] * 8, [0.0] * 8])
    with pytest.raises(ValueError):
        pullin.data_phase([[0.0] * 8])
    with pytest.raises(ValueError):
        pullin.slowest([])
