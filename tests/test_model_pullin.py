"""Pull-in of the model's proportional path."""
from pathlib import Path

import numpy as np
import pytest

from model import pullin
from model.parameters import load
from test_model_parameters import make

CASES = Path(__file__).resolve().parent / "cases"


def describe(result):
    state = "locked" if result.locked else "not locked"
    return (f"{result.pattern} from {result.start_ui:+.2f} UI, ring {result.ring_offset:+.1%}: {state} after "
            f"{result.pull_in_ui:.0f} UI ({result.pull_in_ns:.1f} ns), span {result.hold_span_ui:.3f} UI, "
            f"{result.errors} errors in {result.bits} bits")


# the case on ss_hot's set

def test_ss_hot_pulls_in_from_a_quarter_ui_against_the_ring():
    print("ss_hot's parameter set, a quarter UI off, the ring 0.1 % against the pull-in", flush=True)
    parameters = load(CASES / "model_ss_hot.json")
    results = pullin.cases(parameters)
    for result in results:
        print(describe(result), flush=True)
    assert all(result.locked for result in results)
    assert all(result.errors == 0 and result.bits >= 1000 for result in results)

    # Four votes a cycle on the 1010 pull in faster than about two on PRBS7
    by_pattern = {pattern: max(result.pull_in_ui for result in results if result.pattern == pattern)
                  for pattern in pullin.PATTERNS}
    assert by_pattern["1010"] < by_pattern["prbs7"]
    worst = pullin.slowest(results)
    print(f"pull-in at ss_hot: {worst.pull_in_ui:.0f} UI, {worst.pull_in_ns:.1f} ns ({worst.pattern})", flush=True)
    assert worst.pull_in_ui < (pullin.LIMIT_CYCLES - pullin.HOLD_CYCLES) * 4
    assert worst.pull_in_ns == pytest.approx(worst.pull_in_ui * 0.0625, rel=0.01)


# known answers on a clean set

def test_pull_in_on_1010_follows_the_reach_less_the_offset():
    print("step 0.1 % a vote: four votes less 0.1 % close 0.25 UI at 0.012 UI a cycle, about 83 UI", flush=True)
    for direction in (1, -1):
        result = pullin.pull_in(make(prop_step=0.001), "1010", direction)
        print(describe(result), flush=True)
        assert result.locked
        assert 60 < result.pull_in_ui < 105
        assert result.ring_offset == pytest.approx(-direction * 0.001)


@pytest.mark.parametrize("step, low, high", [(0.0005, 150, 300), (0.002, 20, 45)])
def test_half_and_double_the_step(step, low, high):
    print(f"step {step:.2%} a vote on 1010", flush=True)
    result = pullin.pull_in(make(prop_step=step), "1010")
    print(describe(result), flush=True)
    assert result.locked
    assert low < result.pull_in_ui < high


def test_a_reversed_step_never_locks():
    print("step -0.1 % a vote: the loop pushes the phase away", flush=True)
    results = pullin.cases(make(prop_step=-0.001))
    for result in results:
        print(describe(result), flush=True)
    assert not any(result.locked for result in results)
    assert all(result.pull_in_ui > 4 * pullin.LIMIT_CYCLES - 16 for result in results)


def test_a_reach_under_the_offset_does_not_lock_on_prbs():
    print("step 0.05 % a vote on PRBS7: about two votes a cycle hold only the 0.1 % offset", flush=True)
    result = pullin.pull_in(make(prop_step=0.0005), "prbs7")
    print(describe(result), flush=True)
    assert not result.locked


# slowest and helpers

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_in_either_order(order):
    print(f"pull-ins of 80 and 200 UI in the order {order}", flush=True)
    fast = pullin.PullIn("1010", 0.25, -0.001, True, 80.0, 5.0, 0.3, 0.3, 0.05, 0, 1024)
    slow = pullin.PullIn("prbs7", 0.25, -0.001, True, 200.0, 12.5, 0.3, 0.3, 0.05, 0, 1024)
    pair = [(fast, slow)[index] for index in order]
    assert pullin.slowest(pair) is slow
    unlocked = pullin.PullIn("prbs7", -0.25, 0.001, False, 4092.0, 255.7, 0.1, 0.3, 0.05, 12, 1024)
    assert pullin.slowest(pair + [unlocked]) is unlocked


def test_a_lane_that_cannot_run_counts_as_never_locking():
    print("no band reaches the rate", flush=True)
    with pytest.raises(ValueError):
        pullin.cases(make().with_ring_scale(2.0))
    result = pullin.unlocked()
    assert not result.locked
    assert result.pull_in_ui == 4 * pullin.LIMIT_CYCLES
    assert pullin.slowest([result]) is result


def test_settle_index():
    print("a phase that enters its band at index 3 and stays", flush=True)
    assert pullin.settle_index([0.5, 0.3, 0.2, 0.05, 0.02, -0.03, 0.01], 0.0, 0.06) == 3
    assert pullin.settle_index([0.01, 0.02], 0.0, 0.06) == 0
    assert pullin.settle_index([0.01, 0.2], 0.0, 0.06) is None


def test_data_phase_unwraps_across_a_cursor():
    print("D0 moving from 0.45 UI past the next cursor", flush=True)
    positions = np.array([[4 * k + 0.45 + 0.02 * k] + [0.0] * 7 for k in range(6)])
    assert pullin.data_phase(positions) == pytest.approx([0.45 + 0.02 * k for k in range(6)])


def test_garbled_input_fails():
    print("a start past half a UI, an unknown direction, a run within its hold, no trace and no case", flush=True)
    parameters = make()
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, start_ui=0.6)
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, direction=0)
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, cycles=pullin.HOLD_CYCLES)
    with pytest.raises(ValueError):
        pullin.pull_in(parameters, pattern="prbs31")
    with pytest.raises(ValueError):
        pullin.data_phase([[float("nan")] * 8, [0.0] * 8])
    with pytest.raises(ValueError):
        pullin.data_phase([[0.0] * 8])
    with pytest.raises(ValueError):
        pullin.slowest([])
