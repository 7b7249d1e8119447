"""Model figures from block simulations."""
import numpy as np
import pytest

from model import measure

UI = 62.5e-12
FREQUENCY = np.arange(0, 100e9 + 1, 50e6)


# pulse response

@pytest.mark.parametrize("gain", [0.25, 0.5])
def test_lossless_channel_and_flat_front_end(gain):
    print(f"a lossless 300 ps line and a flat front end of gain {gain} on the open source", flush=True)
    delay = 300e-12
    transfer = gain * np.exp(-2j * np.pi * FREQUENCY * delay)
    start, values = measure.pulse_response(FREQUENCY, transfer, UI)
    times = start + measure.PULSE_STEP * np.arange(values.size)

    # One bit of 0.8 V, delayed and scaled
    assert values.max() == pytest.approx(0.8 * gain, rel=0.01)
    rising = times[np.argmax(values > 0.4 * gain)]
    falling = times[np.nonzero(values > 0.4 * gain)[0][-1]]
    assert rising == pytest.approx(delay, abs=1e-12)
    assert falling - rising == pytest.approx(UI, abs=1.5e-12)
    assert np.abs(values[times < delay - 15e-12]).max() < 0.01 * gain


def test_pulse_is_not_inverted():
    print("an inverting front end gives no positive peak", flush=True)
    transfer = -0.5 * np.exp(-2j * np.pi * FREQUENCY * 300e-12)
    with pytest.raises(measure.MeasurementError, match="positive peak"):
        measure.pulse_response(FREQUENCY, transfer, UI)


def test_low_pass_spreads_the_pulse():
    print("a 5 GHz pole lowers the peak and leaves a tail", flush=True)
    transfer = 0.5 / (1 + 1j * FREQUENCY / 5e9)
    start, values = measure.pulse_response(FREQUENCY, transfer, UI)
    assert values.max() < 0.8 * 0.5 * 0.9
    assert values.sum() * measure.PULSE_STEP == pytest.approx(0.8 * 0.5 * UI, rel=0.02)


def test_garbled_transfer_fails():
    print("a transfer with a gap, a short one and one of another length", flush=True)
    transfer = 0.5 * np.ones(FREQUENCY.size, dtype=complex)
    transfer[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.pulse_response(FREQUENCY, transfer, UI)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_response(FREQUENCY[:8], transfer[:8], UI)
    with pytest.raises(measure.MeasurementError):
        measure.pulse_response(FREQUENCY, transfer[:-1], UI)


# noise

def test_flat_noise_integrates_to_its_bandwidth():
    print("1 nV/rtHz from 1 MHz to 10 GHz, and to 40 GHz", flush=True)
    frequency = np.logspace(6, 11, 501)
    density = np.full(frequency.size, 1e-9)
    assert measure.integrated_noise(frequency, density, 10e9) == pytest.approx(1e-9 * np.sqrt(10e9 - 1e6), rel=1e-3)
    assert measure.integrated_noise(frequency, density, 40e9) == pytest.approx(2 * measure.integrated_noise(
        frequency, density, 10e9), rel=2e-3)


def test_garbled_noise_fails():
    print("negative density, falling sweep, stop outside", flush=True)
    frequency = np.logspace(6, 11, 51)
    density = np.full(frequency.size, 1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise(frequency, -density, 1e9)
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise(frequency[::-1], density, 1e9)
    with pytest.raises(measure.MeasurementError):
        measure.integrated_noise(frequency, density, 1e12)


# sampler offset and trim

def test_turning_input_found_between_samples():
    print("a sampler that turns between 4 and 8 mV", flush=True)
    inputs = np.arange(-0.024, 0.0241, 0.004)
    decisions = [int(value > 0.005) for value in inputs]
    assert measure.turning_input(inputs, decisions) == pytest.approx(0.006)
    decisions[8] = None
    assert measure.turning_input(inputs, decisions) == pytest.approx(0.008)


@pytest.mark.parametrize("decisions", [[0] * 7, [1] * 7, [1, 1, 1, 0, 0, 0, 0], [0, 0, 1, 0, 1, 1, 1],
                                       [0, None, None, None, 1, 1, 1], [0, 0, 2, 1, 1, 1, 1],
                                       [0, 0, 0, 1, None, 1, 1]])
def test_turning_input_fails_on_garbled_decisions(decisions):
    print(f"decisions {decisions}", flush=True)
    with pytest.raises(measure.MeasurementError):
        measure.turning_input(np.linspace(-0.03, 0.03, 7), decisions)


def test_trim_figures_from_turns():
    print("offset -2 mV, 1.7 mV a code, 8 mV of hysteresis", flush=True)
    offset, step, hysteresis = measure.trim_figures(0.006, -0.002, 0.006 + 16 * 0.0017, 16)
    assert offset == pytest.approx(-0.002)
    assert step == pytest.approx(0.0017)
    assert hysteresis == pytest.approx(0.008)


def test_trim_figures_catch_a_swapped_trim():
    print("code 16 moves the turn down: the trim acts the wrong way", flush=True)
    with pytest.raises(measure.MeasurementError, match="positive input offset"):
        measure.trim_figures(0.006, -0.002, 0.006 - 16 * 0.0017, 16)
    with pytest.raises(measure.MeasurementError):
        measure.trim_figures(-0.002, 0.006, 0.03, 16)


# ring phases

def test_phase_errors_of_a_ring_with_one_late_phase():
    print("eight phases at 4 GHz, phase 5 late by 2 ps", flush=True)
    time = np.arange(0, 2e-9, 0.2e-12)
    period = 250e-12
    late = np.zeros(8)
    late[5] = 2e-12
    phases = [0.5 + 0.1 * np.sin(2 * np.pi * (time - k * period / 8 - late[k]) / period) for k in range(8)]
    errors = measure.phase_errors(time, phases, 0.1e-9, 1.9e-9, 4e9)
    expected = late - late.mean()
    assert np.allclose(errors, expected, atol=0.05e-12)
    short = measure.phase_errors(time, phases, 0.1e-9, 0.45e-9, 4e9)
    assert np.allclose(short, expected, atol=0.05e-12)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(time, phases[:7], 0.1e-9, 1.9e-9, 4e9)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(time, phases, 0.1e-9, 0.12e-9, 4e9)


# acquisition cases

def result(name, microseconds, passed=True):
    return {"name": name, "passed": passed, "detail": "", "figures": {"acquisition_us": microseconds}}


@pytest.mark.parametrize("first, second", [(20.5, 31.25), (31.25, 20.5)])
def test_slowest_acquisition_in_either_order(first, second):
    print(f"acquisitions of {first} and {second} us", flush=True)
    results = [result("a", first), result("b", second)]
    assert measure.worst_acquisition(results, ["a", "b"])[1] == 31.25
    assert measure.worst_acquisition(results, ["a", "b"])[0] == ("b" if second > first else "a")


def test_acquisition_fails_on_a_miss_or_a_missing_case():
    print("a failed case, a missing case and a case without its time", flush=True)
    with pytest.raises(measure.MeasurementError, match="failed"):
        measure.worst_acquisition([result("a", 20.0), result("b", 20.0, passed=False)], ["a", "b"])
    with pytest.raises(measure.MeasurementError, match="no result"):
        measure.worst_acquisition([result("a", 20.0)], ["a", "b"])
    with pytest.raises(measure.MeasurementError, match="no acquisition time"):
        measure.worst_acquisition([{"name": "a", "passed": True, "detail": "", "figures": {}}], ["a"])
    with pytest.raises(measure.MeasurementError):
        measure.worst_acquisition([], [])


# front end split at stage 1

def test_impulse_response_of_one_pole():
    print("a 10 GHz pole: h(t) = w exp(-w t), area 1", flush=True)
    transfer = 1 / (1 + 1j * FREQUENCY / 10e9)
    start, values = measure.impulse_response(FREQUENCY, transfer)
    times = start + measure.PULSE_STEP * np.arange(values.size)
    omega = 2 * np.pi * 10e9
    assert values.sum() * measure.PULSE_STEP == pytest.approx(1.0, rel=0.01)
    at = np.argmin(np.abs(times - 50e-12))
    assert values[at] == pytest.approx(omega * np.exp(-omega * 50e-12), rel=0.03)
    assert start < 0


def test_impulse_response_fails_on_a_gap():
    print("a transfer with a value that is not finite", flush=True)
    transfer = np.ones(FREQUENCY.size, dtype=complex)
    transfer[3] = np.inf
    with pytest.raises(measure.MeasurementError):
        measure.impulse_response(FREQUENCY, transfer)


def test_chain_of_two_stages_matches_their_product():
    print("a 20 GHz pole after a 5 GHz pole, against both at once", flush=True)
    first = 0.5 / (1 + 1j * FREQUENCY / 5e9)
    second = 2 / (1 + 1j * FREQUENCY / 20e9)
    start, whole = measure.pulse_response(FREQUENCY, first * second, UI)
    middle_start, middle = measure.pulse_response(FREQUENCY, first, UI)
    kernel_start, kernel = measure.impulse_response(FREQUENCY, second)
    assert measure.chain_error(start, whole, middle_start, middle, kernel_start, kernel) < 0.01
    assert measure.chain_error(start, whole, middle_start, middle, kernel_start, 2 * kernel) > 0.5


def test_stage_curve_of_a_limiting_stage():
    print("a stage of gain 2 limiting at 0.3 V, both flat ends", flush=True)
    inputs = np.linspace(-1, 1, 201)
    curve = measure.stage_curve(inputs, 0.3 * np.tanh(2 * np.clip(inputs, -0.8, 0.8) / 0.3))
    linear, actual = np.array(curve)
    assert np.all(np.diff(linear) > 0)
    assert linear[np.argmin(np.abs(linear - 0.2))] == pytest.approx(0.2, abs=0.01)
    assert np.interp(0.1, linear, actual) == pytest.approx(0.3 * np.tanh(0.1 / 0.3), rel=0.01)


def test_stage_curve_fails_on_a_falling_output():
    print("an output that folds back, and an inverting stage", flush=True)
    inputs = np.linspace(-1, 1, 101)
    with pytest.raises(measure.MeasurementError, match="falls"):
        measure.stage_curve(inputs, np.sin(3 * inputs))
    with pytest.raises(measure.MeasurementError):
        measure.stage_curve(inputs, -inputs)
    with pytest.raises(measure.MeasurementError):
        measure.stage_curve(inputs[60:], inputs[60:])
