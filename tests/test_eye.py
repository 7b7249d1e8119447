"""Eye at the sampler inputs."""
import numpy as np
import pytest

from revolvingphase import eye, prbs, transmitter

UI = transmitter.unit_interval(300)
BITS = np.array(prbs.prbs7())
STARTS = 1e-9 + UI * np.arange(BITS.size)


def waveform(levels, delay=137e-12, ramp=20e-12, offset=0.0, isi=0.0):
    """Return a trapezoidal waveform of per-bit levels, ramps centred on each boundary."""
    corners = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            corners += [(STARTS[index] - ramp / 2, levels[index - 1]), (STARTS[index] + ramp / 2, levels[index])]
    corners.append((STARTS[-1] + 3e-9, levels[-1]))
    knots, values = np.array(corners).T

    # Sample on an uneven grid, as a simulator would
    time = np.cumsum(np.tile([0.3e-12, 0.7e-12, 1.1e-12], 7000))
    time = time[time < STARTS[-1] + 2e-9]
    main = np.interp(time - delay, knots, values)
    previous = np.interp(time - delay - UI, knots, values)
    return time, main + isi * previous + offset


def levels(high=0.2, low=-0.2):
    return np.where(BITS == 1, high, low).astype(float)


def measure(time, value, bits=BITS):
    return eye.measure(time, value, bits, STARTS, UI, max_delay=1e-9)


def test_clean_eye():
    print("measuring a clean 0.4 V eye delayed 137 ps", flush=True)
    result = measure(*waveform(levels()))
    assert result.height == pytest.approx(0.4, abs=2e-3)
    assert result.width_ui == pytest.approx(1.0, abs=0.01)
    assert 137e-12 + 10e-12 - 0.5e-12 <= result.delay <= 137e-12 + UI - 10e-12 + 0.5e-12
    assert result.centre == pytest.approx(137e-12 + UI / 2, abs=0.5e-12)


def test_offset_narrows_width_not_height():
    print("measuring an eye with 50 mV of offset", flush=True)
    result = measure(*waveform(levels(), offset=0.05))
    assert result.height == pytest.approx(0.4, abs=2e-3)
    assert result.width_ui == pytest.approx(1 - 20e-12 * 0.05 / (0.2 * UI), abs=0.01)
    assert result.centre == pytest.approx(137e-12 + UI / 2, abs=0.5e-12)


def test_postcursor_closes_height():
    print("measuring an eye with a 25 % post-cursor", flush=True)
    clean = measure(*waveform(levels()))
    result = measure(*waveform(levels(), isi=0.25))
    assert result.height == pytest.approx(0.3, abs=2e-3)
    assert result.width_ui < clean.width_ui - 0.02


def test_delay_found_with_sign():
    print("checking the fitted delay for two channel delays", flush=True)
    early = measure(*waveform(levels(), delay=40e-12))
    late = measure(*waveform(levels(), delay=400e-12))
    assert late.delay - early.delay == pytest.approx(360e-12, abs=1e-12)


@pytest.mark.parametrize("weak_one, weak_zero", [(5, 120), (120, 5)])
def test_worst_one_and_zero_in_either_order(weak_one, weak_zero):
    print(f"weak one at bit {weak_one} and weak zero near bit {weak_zero}", flush=True)
    planted = levels()
    one = np.nonzero(BITS == 1)[0]
    zero = np.nonzero(BITS == 0)[0]
    planted[one[np.argmin(abs(one - weak_one))]] = 0.12
    planted[zero[np.argmin(abs(zero - weak_zero))]] = -0.15
    result = measure(*waveform(planted))
    assert result.height == pytest.approx(0.27, abs=2e-3)


def test_inverted_eye_is_closed():
    print("measuring an inverted eye", flush=True)
    result = measure(*waveform(-levels()))
    assert result.height < -0.3
    assert result.width_ui == 0
    assert np.isnan(result.centre)


def test_resample_is_uniform_and_linear():
    print("resampling a ramp with a repeated point", flush=True)
    origin, values = eye.resample([1e-12, 3e-12, 3e-12, 11e-12], [0.0, 2.0, 4.0, 12.0], step=0.25e-12)
    assert origin == 1e-12
    assert values.size == 41
    assert values[4] == pytest.approx(2.0)
    assert values[12] == pytest.approx(5.0)
    assert values[-1] == pytest.approx(12.0)
    with pytest.raises(ValueError):
        eye.resample([0, 1e-12], [0, 1], step=0.5e-12)


def test_garbled_input_fails():
    print("checking garbled waveforms and bit lists", flush=True)
    time, value = waveform(levels())
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure(time, broken)
    with pytest.raises(ValueError):
        measure([], [])
    with pytest.raises(ValueError):
        measure(time[::-1], value)
    with pytest.raises(ValueError):
        measure(time, value, bits=np.ones_like(BITS))
    with pytest.raises(ValueError):
        measure(time[: time.size // 2], value[: time.size // 2])
    with pytest.raises(ValueError):
        eye.measure(time, value, BITS[:-1], STARTS, UI)
