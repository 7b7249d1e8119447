"""Trim thresholds from servo records."""
import numpy as np
import pytest

from revolvingphase import trim


def servo(threshold, hysteresis, start, step, cycles=40):
    """Return (inputs, decisions) of a servo around a sampler with hysteresis.

    The sampler turns to 1 above threshold + hysteresis / 2 and to 0 below threshold - hysteresis / 2,
    and the servo moves the input by step against each decision."""
    inputs, decisions = [], []
    level, state = start, 0
    for _ in range(cycles):
        if level > threshold + hysteresis / 2:
            state = 1
        elif level < threshold - hysteresis / 2:
            state = 0
        inputs.append(level)
        decisions.append(state)
        level += -step if state else step
    return np.array(inputs), np.array(decisions)


@pytest.mark.parametrize("start", [-0.030, 0.030])
def test_threshold_and_hysteresis(start):
    print(f"threshold 12 mV, hysteresis 5 mV, servo from {start * 1e3:+.0f} mV", flush=True)
    found, band = trim.servo_threshold(*servo(0.012, 0.005, start, 0.0015))
    assert found == pytest.approx(0.012, abs=0.00075)
    assert band == pytest.approx(0.005, abs=0.0015)


def test_threshold_without_hysteresis():
    print("threshold -7 mV, no hysteresis", flush=True)
    found, band = trim.servo_threshold(*servo(-0.007, 0.0, 0.0, 0.001))
    assert found == pytest.approx(-0.007, abs=0.0005)
    assert abs(band) <= 0.001


@pytest.mark.parametrize("case", ["one way", "garbled", "nan", "lengths", "short"])
def test_bad_servo_records_fail(case):
    print(f"bad servo record: {case}", flush=True)
    inputs, decisions = servo(0.0, 0.004, -0.02, 0.002)
    if case == "one way":
        inputs, decisions = servo(0.0, 0.004, -0.02, 0.002, cycles=11)
    elif case == "garbled":
        decisions = decisions.astype(float)
        decisions[5] = 0.5
    elif case == "nan":
        inputs[3] = np.nan
    elif case == "lengths":
        inputs = inputs[:-1]
    elif case == "short":
        inputs, decisions = inputs[:2], decisions[:2]
    with pytest.raises(trim.TrimError):
        trim.servo_threshold(inputs, decisions)


def test_step_and_reach():
    print("step 1.5 mV a code, reach 80 mV", flush=True)
    thresholds = {-16: -0.02325, 15: 0.02325, -64: -0.0955, 63: 0.080}
    step, reach = trim.step_and_reach(thresholds, (15, -16), (63, -64))
    assert step == pytest.approx(0.0015, rel=1e-9)
    assert reach == pytest.approx(0.080, rel=1e-9)


@pytest.mark.parametrize("smaller", ["positive", "negative"])
def test_reach_is_the_smaller_side(smaller):
    print(f"the {smaller} side reaches less", flush=True)
    ends = {-64: -0.070, 63: 0.090} if smaller == "negative" else {-64: -0.090, 63: 0.070}
    _, reach = trim.step_and_reach({-16: -0.02, 15: 0.02, **ends}, (-16, 15), (-64, 63))
    assert reach == pytest.approx(0.070, rel=1e-9)


def test_swapped_trim_gives_a_negative_step():
    print("a trim whose larger code lowers the threshold", flush=True)
    step, reach = trim.step_and_reach({-16: 0.02325, 15: -0.02325, -64: 0.09, 63: -0.09}, (-16, 15), (-64, 63))
    assert step == pytest.approx(-0.0015, rel=1e-9)
    assert reach < 0


@pytest.mark.parametrize("case", ["missing", "same codes", "one side", "nan"])
def test_bad_thresholds_fail(case):
    print(f"bad thresholds: {case}", flush=True)
    thresholds = {-16: -0.02, 15: 0.02, -64: -0.09, 63: 0.09}
    lsb, reach = (-16, 15), (-64, 63)
    if case == "missing":
        del thresholds[63]
    elif case == "same codes":
        lsb = (15, 15)
    elif case == "one side":
        reach = (15, 63)
    elif case == "nan":
        thresholds[-16] = float("nan")
    with pytest.raises(trim.TrimError):
        trim.step_and_reach(thresholds, lsb, reach)
