"""Channel measurement tests."""
import numpy as np
import pytest

from revolvingphase import channel, spice

TAU = 20e-12
STEP = 1e-12
POINTS = 10000
SWEEP = np.arange(0, 500e9 + 1, 100e6)
PULSE = dict(amplitude=0.8, start=100e-12, rise=20e-12, width=62.5e-12, fall=20e-12)


def lowpass(frequency, tau=TAU):
    return 1 / (1 + 2j * np.pi * np.asarray(frequency) * tau)


def ramp_response(time, tau=TAU):
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def closed_form_pulse(time):
    """Return half the trapezoid filtered by the RC, built from ramp responses."""
    corners = [moment for moment, _ in channel.trapezoid_corners(**PULSE)[1:]]
    rise = PULSE["amplitude"] / PULSE["rise"]
    fall = PULSE["amplitude"] / PULSE["fall"]
    full = (rise * (ramp_response(time - corners[0]) - ramp_response(time - corners[1]))
            - fall * (ramp_response(time - corners[2]) - ramp_response(time - corners[3])))
    return full / 2


def predicted(s21):
    moments = np.arange(POINTS) * STEP
    source = channel.trapezoid(moments, **PULSE)
    return moments, channel.pulse_response(SWEEP, s21, STEP, POINTS, source)


def write_table(path, frequency, s21):
    rows = np.column_stack([frequency, s21.real, frequency, s21.imag])
    np.savetxt(path, rows)


# loss


def test_loss_at_corner_and_beyond():
    print("loss of the RC at its corner and at three times it", flush=True)
    corner = 1 / (2 * np.pi * TAU)
    frequency = np.linspace(0, 50e9, 5001)
    assert channel.loss_db(frequency, lowpass(frequency), corner) == pytest.approx(3.0103, abs=0.01)
    assert channel.loss_db(frequency, lowpass(frequency), 3 * corner) == pytest.approx(10.0, abs=0.01)


def test_loss_is_positive_for_a_gain_below_one():
    print("loss sign", flush=True)
    frequency = np.array([0.0, 4e9, 8e9, 12e9])
    s21 = np.array([1.0, 0.5, 0.25, 0.1])
    assert channel.loss_db(frequency, s21, 8e9) == pytest.approx(12.041, abs=1e-3)
    assert channel.loss_db(frequency, s21, 6e9) == pytest.approx((6.0206 + 12.0412) / 2, abs=1e-3)


def test_loss_rejects_bad_sweeps():
    print("bad sweeps", flush=True)
    frequency = np.array([0.0, 4e9, 8e9])
    with pytest.raises(ValueError):
        channel.loss_db(frequency, np.ones(3), 9e9)
    with pytest.raises(ValueError):
        channel.loss_db(frequency[::-1], np.ones(3), 4e9)
    with pytest.raises(ValueError):
        channel.loss_db(frequency, np.array([1.0, np.nan, 0.5]), 4e9)
    with pytest.raises(ValueError):
        channel.loss_db(frequency, np.ones(2), 4e9)


# pulse


def test_pulse_matches_closed_form():
    print("RC pulse by FFT against the ramp responses", flush=True)
    moments, pulse = predicted(lowpass(SWEEP))
    exact = closed_form_pulse(moments)
    assert np.max(np.abs(pulse - exact)) < 0.003 * np.max(exact)
    assert channel.pulse_error_pct(moments[:2000], exact[:2000], moments, pulse) < 0.3


def test_pulse_catches_wrong_sign_and_gain():
    print("conjugate S21 and doubled S21 must fail", flush=True)
    moments = np.arange(POINTS) * STEP
    exact = closed_form_pulse(moments)
    _, conjugate = predicted(np.conj(lowpass(SWEEP)))
    _, doubled = predicted(2 * lowpass(SWEEP))
    assert channel.pulse_error_pct(moments, exact, moments, conjugate) > 20
    assert channel.pulse_error_pct(moments, exact, moments, doubled) > 40


def test_pulse_delay():
    print("delayed RC moves the peak by exactly the delay", flush=True)
    delay = 300e-12
    moments, pulse = predicted(lowpass(SWEEP) * np.exp(-2j * np.pi * SWEEP * delay))
    exact = closed_form_pulse(moments)
    centre = PULSE["start"] + PULSE["rise"] / 2 + PULSE["width"] / 2
    undelayed = channel.peak_delay(moments, exact, centre)
    assert channel.peak_delay(moments, pulse, centre) == pytest.approx(undelayed + delay, abs=1.5 * STEP)
    assert np.max(pulse) == pytest.approx(np.max(exact), rel=3e-3)


def test_pulse_rejects_coarse_or_offset_sweep():
    print("sweeps that cannot give the record", flush=True)
    source = channel.trapezoid(np.arange(POINTS) * STEP, **PULSE)
    coarse = np.arange(0, 500e9 + 1, 200e6)
    with pytest.raises(ValueError):
        channel.pulse_response(coarse, lowpass(coarse), STEP, POINTS, source)
    with pytest.raises(ValueError):
        channel.pulse_response(SWEEP[1:], lowpass(SWEEP[1:]), STEP, POINTS, source)
    with pytest.raises(ValueError):
        channel.pulse_response(SWEEP, lowpass(SWEEP), STEP, POINTS, source[:-1])


def test_pulse_error_takes_the_worst_in_either_order():
    print("worst error early or late", flush=True)
    time = np.arange(4.0)
    predicted_pulse = np.array([0.0, 1.0, 0.5, 0.0])
    early = np.array([0.3, 1.0, 0.4, 0.0])
    late = np.array([0.0, 0.9, 0.5, 0.3])
    assert channel.pulse_error_pct(time, early, time, predicted_pulse) == pytest.approx(30.0)
    assert channel.pulse_error_pct(time, late, time, predicted_pulse) == pytest.approx(30.0)
    assert channel.pulse_error_pct(time, predicted_pulse, time, -predicted_pulse) == pytest.approx(200.0)


def test_pulse_error_rejects_bad_input():
    print("empty, uncovered and zero pulses", flush=True)
    time = np.arange(4.0)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.zeros(3), time, np.ones(4))
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time + 1, np.ones(4), time, np.ones(4))
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.ones(4), time, np.zeros(4))
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.array([0, np.nan, 0, 0]), time, np.ones(4))


# files


def test_read_s21_round_trip(tmp_path):
    print("wrdata file of the RC", flush=True)
    frequency = np.linspace(0, 20e9, 401)
    path = tmp_path / "rc_ac.txt"
    write_table(path, frequency, lowpass(frequency))
    read_frequency, s21 = channel.read_s21(path, 20e9)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(s21, lowpass(frequency), rtol=1e-6)


def test_read_s21_fails_on_missing_short_or_garbled_files(tmp_path):
    print("missing, short and garbled wrdata files", flush=True)
    with pytest.raises(spice.SimulationError):
        channel.read_s21(tmp_path / "absent.txt", 20e9)

    frequency = np.linspace(0, 10e9, 201)
    short = tmp_path / "short.txt"
    write_table(short, frequency, lowpass(frequency))
    with pytest.raises(spice.SimulationError):
        channel.read_s21(short, 20e9)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 0\n1e9 Error: no such vector\n")
    with pytest.raises((ValueError, spice.SimulationError)):
        channel.read_s21(garbled, 1e9)

    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.column_stack([frequency, frequency]))
    with pytest.raises(spice.SimulationError):
        channel.read_s21(narrow, 10e9)
