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

def result(name, microseconds, passed=True, detail=""):
    return {"name": name, "passed": passed, "detail": detail, "figures": {"acquisition_us": microseconds}}


def unlocked(name, state="FAIL"):
    if state == "FAIL":
        return {"name": name, "passed": False, "detail": "ended in FAIL (lock time-out) at 31.50 us",
                "figures": {"start_band": 0, "ppm": 300, "fail_us": 31.5, "cause": "lock time-out"}}
    return {"name": name, "passed": False, "detail": f"still in {state} 60.0 us after the start",
            "figures": {"start_band": 0, "ppm": 300}}


def time_out():
    return 60.0


def no_time_out():
    raise AssertionError("the time-out was read although every case locked")


@pytest.mark.parametrize("first, second", [(20.5, 31.25), (31.25, 20.5)])
def test_slowest_acquisition_in_either_order(first, second):
    print(f"acquisitions of {first} and {second} us", flush=True)
    results = [result("a", first), result("b", second)]
    name, slowest, missed = measure.worst_acquisition(results, ["a", "b"], no_time_out)
    assert slowest == 31.25
    assert name == ("b" if second > first else "a")
    assert missed == []


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_case_that_never_locks_counts_at_its_time_out(order):
    print(f"a lock at 20.9 us and a FAIL, cases in the order {order}", flush=True)
    results = {"a": result("a", 20.9), "b": unlocked("b")}
    name, slowest, missed = measure.worst_acquisition([results[key] for key in order], list(order), time_out)
    assert (name, slowest, missed) == ("b", 60.0, ["b"])


def test_a_case_still_searching_at_its_time_out_counts_there():
    print("a case still in LOCK when its wait ended", flush=True)
    assert measure.worst_acquisition([unlocked("a", "LOCK")], ["a"], lambda: 45.0) == ("a", 45.0, ["a"])


def test_a_case_that_locked_and_missed_later_keeps_its_lock_time():
    print("a lock at 21.3 us followed by PRBS errors", flush=True)
    results = [result("a", 20.9), result("b", 21.3, passed=False, detail="3 PRBS errors in 4000 bits after lock")]
    assert measure.worst_acquisition(results, ["a", "b"], no_time_out) == ("b", 21.3, ["b"])


def test_acquisition_fails_on_a_broken_run():
    print("a crashed case, a missing case, a case without its time and a garbled failure", flush=True)
    crashed = {"name": "b", "passed": False, "detail": "did not run to its end", "figures": {}}
    with pytest.raises(measure.MeasurementError, match="did not run to its end"):
        measure.worst_acquisition([result("a", 20.0), crashed], ["a", "b"], time_out)
    with pytest.raises(measure.MeasurementError, match="no result"):
        measure.worst_acquisition([result("a", 20.0)], ["a", "b"], time_out)
    with pytest.raises(measure.MeasurementError, match="no acquisition time"):
        measure.worst_acquisition([{"name": "a", "passed": True, "detail": "", "figures": {}}], ["a"], time_out)
    with pytest.raises(measure.MeasurementError, match="no acquisition time"):
        measure.worst_acquisition([result("a", float("nan"))], ["a"], time_out)
    with pytest.raises(measure.MeasurementError, match="no table"):
        measure.worst_acquisition([{"name": "a", "passed": True, "detail": "", "figures": None}], ["a"], time_out)
    with pytest.raises(measure.MeasurementError, match="failed"):
        measure.worst_acquisition([unlocked("a", "SOMEWHERE")], ["a"], time_out)
    with pytest.raises(measure.MeasurementError, match="failed"):
        measure.worst_acquisition([{"name": "a", "passed": False, "detail": "unparsed", "figures": {}}], ["a"],
                                  time_out)
    with pytest.raises(measure.MeasurementError):
        measure.worst_acquisition([], [], time_out)


def test_a_time_out_that_cannot_be_read_fails():
    print("a FAIL case whose time-out reader fails", flush=True)

    def broken():
        raise measure.MeasurementError("no logic bench")

    with pytest.raises(measure.MeasurementError, match="no logic bench"):
        measure.worst_acquisition([unlocked("a")], ["a"], broken)


# case time-out from the logic bench

BENCH = """END_WAIT_US = 75.0
BATCH = 8


async def acquire(session, start_band, ppm, parameters=None, tag=None, limit_us={value}):
    return None
"""


@pytest.mark.parametrize("value, expected", [("60.0", 60.0), ("45", 45.0), ("END_WAIT_US", 75.0)])
def test_case_time_out_read_from_the_default(tmp_path, value, expected):
    print(f"acquire with limit_us={value}", flush=True)
    path = tmp_path / "lane_bench.py"
    path.write_text(BENCH.format(value=value))
    assert measure.case_time_out(path) == expected


def test_case_time_out_of_the_project_logic_bench():
    print("the logic bench's own acquire", flush=True)
    value = measure.case_time_out()
    print(f"acquisition cases wait {value} us", flush=True)
    assert 40.0 < value <= 1000.0


@pytest.mark.parametrize("text", ["", "def acquire(session, limit_us):\n    pass\n",
                                  BENCH.format(value="'sixty'"), BENCH.format(value="-5.0"),
                                  BENCH.format(value="60.0") + BENCH.format(value="60.0"),
                                  BENCH.format(value="BATCH_US"), BENCH.format(value="END_WAIT_US") + "END_WAIT_US = 1\n",
                                  "async def acquire(session, limit_us=60.0:\n"])
def test_case_time_out_fails_on_a_garbled_bench(tmp_path, text):
    print(f"a bench reading {text[:40]!r}", flush=True)
    path = tmp_path / "lane_bench.py"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.case_time_out(path)
    with pytest.raises(measure.MeasurementError, match="no logic bench"):
        measure.case_time_out(tmp_path / "missing.py")


# proportional step

@pytest.mark.parametrize("faster, slower, expected", [(4.004e9, 3.996e9, 0.00025), (3.996e9, 4.004e9, -0.00025)])
def test_proportional_step_keeps_its_sign(faster, slower, expected):
    print(f"{faster / 1e9} GHz with every up unit on, {slower / 1e9} GHz with every dn unit on", flush=True)
    assert measure.proportional_step(faster, slower, 4) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("faster, slower, units", [(float("nan"), 4e9, 4), (4e9, 0.0, 4), (4e9, 4e9, 0),
                                                   (4e9, 4e9, 2.5), (4e9, None, 4)])
def test_proportional_step_fails_on_garbled_input(faster, slower, units):
    print(f"frequencies {faster} and {slower}, {units} units", flush=True)
    with pytest.raises(measure.MeasurementError):
        measure.proportional_step(faster, slower, units)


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
