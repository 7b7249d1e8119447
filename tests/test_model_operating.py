"""Units apart, latency and pushing read from the ring."""
import math

import numpy as np
import pytest

from model import measure
from model.lane import alexander_votes

F0 = 4.0e9


def ring_crossings(stop, step_at, change, delay=0.0, lag=0.0, start=0.0):
    """Return the rising crossings of a ring at F0 whose frequency steps by the fraction change, taking
    effect after delay as a first-order lag."""
    grid = np.arange(start, stop, 0.05e-12)
    after = np.clip(grid - step_at - delay, 0, None)
    settled = after - (lag * (1 - np.exp(-after / lag)) if lag else 0.0)
    phase = F0 * (grid - start) + F0 * change * settled
    whole = np.nonzero(np.diff(np.floor(phase)) > 0)[0]
    fraction = (np.floor(phase[whole + 1]) - phase[whole]) / (phase[whole + 1] - phase[whole])
    return grid[whole] + fraction * (grid[whole + 1] - grid[whole])


# step time

@pytest.mark.parametrize("change", [0.004, -0.002])
def test_step_time_of_a_delayed_lag(change):
    print(f"ring steps {change:+.1%} 150 ps after its cause with a 60 ps lag", flush=True)
    cause = 2.0e-9
    crossings = ring_crossings(5e-9, cause, change, delay=150e-12, lag=60e-12)
    moment, before, after = measure.step_time(crossings, (1.0e-9, 2.1e-9), (3.0e-9, 4.8e-9))
    assert moment - cause == pytest.approx(210e-12, abs=2e-12)
    assert before == pytest.approx(F0, rel=1e-6)
    assert after / before - 1 == pytest.approx(change, rel=1e-3)


def test_step_time_fails_without_a_step_or_crossings():
    print("a ring that never moves, and windows with no crossings", flush=True)
    crossings = ring_crossings(5e-9, 2e-9, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.step_time(crossings, (1.0e-9, 2.0e-9), (3.0e-9, 4.8e-9))
    with pytest.raises(measure.MeasurementError):
        measure.step_time(crossings, (6.0e-9, 7.0e-9), (3.0e-9, 4.8e-9))
    with pytest.raises(measure.MeasurementError):
        measure.step_time(crossings[::-1], (1.0e-9, 2.0e-9), (3.0e-9, 4.8e-9))


# latency

def test_vote_deficit_of_a_partial_first_cycle():
    print("three units in the first cycle, then four", flush=True)
    assert measure.vote_deficit([0, 3, 4, 4, 4]) == pytest.approx(0.25)
    assert measure.vote_deficit([4, 1, 0, 0]) == pytest.approx(0.25)
    assert measure.vote_deficit([0, 0, 4, 4]) == pytest.approx(1.0)
    with pytest.raises(measure.MeasurementError):
        measure.vote_deficit([2, 2, 2])
    with pytest.raises(measure.MeasurementError):
        measure.vote_deficit([0, float("nan"), 4])


def test_latency_in_cycles_from_the_sampling_edge():
    print("a ring that steps 700 ps after D0's edge, the model's votes lagging a quarter cycle", flush=True)
    assert measure.latency_cycles(2.7e-9, 2.0e-9, 250e-12, 0.25) == pytest.approx(2.55)
    assert measure.latency_cycles(2.7e-9, 2.0e-9, 250e-12, 0.0) == pytest.approx(2.8)
    with pytest.raises(measure.MeasurementError):
        measure.latency_cycles(2.7e-9, 2.0e-9, 0.0, 0.25)


def test_bench_patterns_hold_the_detector_still():
    print("the model bench's held patterns against the detector's rule", flush=True)
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    expected = {"none": (0, 0), "up": (4, 0), "dn": (0, 4)}
    for name, decided in bench.PATTERNS.items():
        assert alexander_votes(decided, decided[3], decided[7]) == expected[name]

    # Up units slow the ring in the swapped fault, and the units' sum keeps that sign
    sums = bench.unit_sums(-0.0006, -0.0009)
    first_up = dict((name, first) for name, first in bench.VOTE_PLAN[1:2])["up"]
    assert sums[first_up - 1] == 0
    assert sums[first_up + 2] == pytest.approx(-4 * 0.0006)
    streams = bench.pattern_streams("up")
    assert streams == [1, 0, 0, 1, 1, 0, 0, 1]


# pushing

@pytest.mark.parametrize("lag", [0.5e-9, 2.5e-9])
def test_pushing_of_a_first_order_response(lag):
    print(f"a ring pushed -1.1 a volt that settles with a {lag * 1e9:.1f} ns lag, read for 2.5 ns", flush=True)
    pushing, volts = -1.1, 0.01
    times = np.arange(0.125e-9, 2.5e-9, 0.25e-9)
    fractions = pushing * volts * (1 - np.exp(-times / lag))
    found = measure.pushing_response(times + 1e-9, fractions, 1e-9, volts, [0.0, 10e6, 100e6], pushing)
    expected = [pushing / abs(1 + 2j * math.pi * frequency * lag) for frequency in (0.0, 10e6, 100e6)]
    assert found == pytest.approx(expected, rel=0.03)

    # A response of the other sign keeps it
    rising = measure.pushing_response(times, -fractions, 0.0, volts, [100e6], -pushing)
    assert rising[0] == pytest.approx(-expected[2], rel=0.03)


def test_pushing_fails_on_a_short_or_garbled_record():
    print("too few periods, a step of 0 V, times out of order, no DC value", flush=True)
    times = np.arange(0.125e-9, 3e-9, 0.25e-9)
    with pytest.raises(measure.MeasurementError):
        measure.pushing_response(times[:5], times[:5] * 0, 0.0, 0.01, [1e7], -1.0)
    with pytest.raises(measure.MeasurementError):
        measure.pushing_response(times, times * 0, 0.0, 0.0, [1e7], -1.0)
    with pytest.raises(measure.MeasurementError):
        measure.pushing_response(times[::-1], times * 0, 0.0, 0.01, [1e7], -1.0)
    with pytest.raises(measure.MeasurementError):
        measure.pushing_response(times, times * 0, 0.0, 0.01, [1e7], float("nan"))


def test_step_centroid_of_a_ramp_and_a_lag():
    print("a 20 ps ramp at 100 ps, and a 30 ps lag from 100 ps, falling", flush=True)
    time = np.arange(0, 400e-12, 0.5e-12)
    ramp = np.interp(time, [90e-12, 110e-12], [0.0, 0.7])
    assert measure.step_centroid(time, ramp, 50e-12, 300e-12) == pytest.approx(100e-12, abs=0.1e-12)
    lag = np.where(time < 100e-12, 1.0, np.exp(-(time - 100e-12) / 30e-12))
    assert measure.step_centroid(time, lag, 50e-12, 390e-12) == pytest.approx(130e-12, abs=0.5e-12)
    with pytest.raises(measure.MeasurementError):
        measure.step_centroid(time, np.zeros_like(time), 50e-12, 300e-12)
    with pytest.raises(measure.MeasurementError):
        measure.step_centroid(time, ramp, 50e-12, 500e-12)
