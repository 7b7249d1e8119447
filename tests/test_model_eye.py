"""Model eyes."""
import numpy as np
import pytest

from model import eye
from test_model_lane import exact_table
from test_model_parameters import make, pulse

UI = 62.5e-12


def clean(**changes):
    return make(band_table=exact_table(4e9), **changes)


# noiseless eye of the agreement rows

@pytest.mark.parametrize("height", [0.1, 0.2])
def test_untracked_eye_of_a_clean_pulse(height):
    print(f"a pulse of {height * 1e3:.0f} mV without ISI", flush=True)
    times, values = pulse(height=height)
    opening = eye.untracked_eye(clean(pulse_start=float(times[0]), pulse_response=list(values)))
    assert opening.height == pytest.approx(2 * height, rel=0.01)
    assert opening.width_ui == pytest.approx(1.0, abs=0.01)


def test_untracked_eye_closes_with_a_postcursor():
    print("a 25 % postcursor one UI after the cursor", flush=True)
    times, values = pulse()
    echo = np.interp(times - 62.5e-12, times, values, left=0) * 0.25
    opening = eye.untracked_eye(clean(pulse_start=float(times[0]), pulse_response=list(values + echo)))
    assert opening.height == pytest.approx(0.3, rel=0.02)
    assert opening.width_ui < 0.98


def test_untracked_eye_agrees_with_the_same_waveform():
    print("the model's eye against revolvingphase.eye on the model's own waveform", flush=True)
    from revolvingphase import eye as lane_eye, transmitter
    times, values = pulse()
    values = values + np.interp(times - 62.5e-12, times, values, left=0) * 0.1
    parameters = clean(pulse_start=float(times[0]), pulse_response=list(values))
    sent = transmitter.transmit(0.0, ppm=300, flush_bits=32)
    time, wave = eye.waveform(parameters, sent.bits, sent.starts)
    window = slice(sent.prbs_first, sent.prbs_first + sent.prbs_count)
    direct = lane_eye.measure(time, wave, sent.bits[window], sent.starts[window], sent.ui)
    model = eye.untracked_eye(parameters, codes={"band": 3, "dac": 512, "trims": [0] * 8})
    assert model.height == pytest.approx(direct.height, rel=1e-9)
    assert model.width_ui == pytest.approx(direct.width_ui, rel=1e-9)
    with pytest.raises(ValueError):
        eye.untracked_eye(parameters, codes={"band": 3, "dac": 4096, "trims": [0] * 8})


# tracked eye at 1e-12

def test_tracked_eye_loses_the_jitter_tails():
    print("tracked eye of a clean pulse, no noise, 0 and 0.5 ps rms of random jitter", flush=True)
    parameters = clean()
    quiet = eye.tracked_eye(parameters, 300, bits=20000, jitter=0.0)
    jittery = eye.tracked_eye(parameters, 300, bits=20000, jitter=0.5e-12)
    assert quiet.height == pytest.approx(0.4, rel=0.01)
    assert quiet.width_ui == pytest.approx(1.0 - quiet.dither_pp / UI, abs=0.02)
    assert quiet.width_ui - jittery.width_ui == pytest.approx(2 * 7.03 * 0.5e-12 / UI, abs=0.01)
    assert quiet.left_ui > 0.2 and quiet.right_ui > 0.2
    assert 0 < quiet.dither_pp < 10e-12


def test_tracked_eye_loses_the_noise_tails():
    print("tracked eye of a clean 0.2 V pulse with 5 mV rms of noise", flush=True)
    noisy = eye.tracked_eye(clean(noise_rms=5e-3), -300, bits=20000, jitter=0.0)
    assert noisy.height == pytest.approx(0.4 - 2 * 7.03 * 5e-3, abs=0.004)


def test_samplers_held_on_the_crossings_have_no_eye():
    print("a proportional step of the wrong sign holds the data samplers on the crossings", flush=True)
    codes = eye.locking_codes(clean(), 300)
    phases = []
    for step in (0.001, -0.001):
        positions = eye.tracked_positions(clean(prop_step=step), 300, codes, bits=2000)[0][:, 0]
        phases.append(float(np.mean(positions - np.round(positions))))
    apart = abs((phases[1] - phases[0] + 0.5) % 1.0 - 0.5)
    reversed_loop = eye.tracked_eye(clean(prop_step=-0.001), 300, bits=20000, jitter=0.0)
    print(f"D0 at {phases[0]:+.3f} UI healthy and {phases[1]:+.3f} UI reversed; width {reversed_loop.width_ui:.3f} UI",
          flush=True)
    assert apart == pytest.approx(0.5, abs=0.1)
    assert reversed_loop.width_ui == 0.0
    assert reversed_loop.left_ui == 0.0 and reversed_loop.right_ui == 0.0
    assert reversed_loop.height < 0


def test_worst_of_two_eyes_in_either_order():
    print("worst width, height and dither of two eyes, both orders", flush=True)
    wide = eye.TrackedEye(width_ui=0.8, height=0.2, left_ui=0.4, right_ui=0.4, dither_pp=3e-12, bits=1, codes={})
    narrow = eye.TrackedEye(width_ui=0.6, height=0.25, left_ui=0.3, right_ui=0.3, dither_pp=5e-12, bits=1, codes={})
    for eyes in ([wide, narrow], [narrow, wide]):
        worst = eye.worst(eyes)
        assert worst == {"width_ui": 0.6, "height": 0.2, "dither_pp": 5e-12}
    with pytest.raises(ValueError):
        eye.worst([])


def test_codes_that_reach_the_rate():
    print("locking codes at +300 ppm on a table with band 3 at 4 GHz mid code", flush=True)
    parameters = clean(offsets=[0.004, -0.004, 0, 0, 0, 0, 0, 0.2])
    codes = eye.locking_codes(parameters, 300)
    assert codes["band"] == 3
    assert codes["dac"] == pytest.approx(512 + 1.2e6 / (0.01 * 4e9 / 511), abs=1)
    assert codes["trims"][:2] == [2, -2]
    assert codes["trims"][7] == 63
    with pytest.raises(eye.NoLockingCodes):
        eye.locking_codes(parameters.with_ring_scale(2.0), 300)


# front end as a chain

def chained(first_gain=1.0, limit=None):
    """Return a set whose stage 1 passes the clean pulse scaled by 1 / 0.5 and stage 2 halves it after 10 ps.

    With limit, stage 1's curve saturates there as a tanh."""
    times, values = pulse()
    linear = np.linspace(-1.0, 1.0, 401)
    actual = linear if limit is None else limit * np.tanh(linear / limit)
    kernel = np.zeros(64)
    kernel[20] = 0.5 / 0.5e-12
    return clean(pulse_start=float(times[0]) + 10e-12, pulse_response=list(values),
                 middle_pulse_start=float(times[0]), middle_pulse_response=list(2 * values),
                 first_stage_curve=[list(linear), list(first_gain * actual)],
                 second_stage_curve=[list(linear), list(linear)], second_stage_start=0.0,
                 second_stage_response=list(kernel))


def test_linear_chain_gives_the_linear_eye():
    print("a chain with straight curves against the whole pulse", flush=True)
    parameters = chained()
    assert parameters.compressed
    linear = eye.untracked_eye(clean(pulse_start=parameters.pulse_start, pulse_response=parameters.pulse_response))
    through = eye.untracked_eye(parameters)
    assert through.height == pytest.approx(linear.height, rel=0.005)
    assert through.width_ui == pytest.approx(linear.width_ui, abs=0.01)


def test_saturating_stage_closes_the_height():
    print("stage 1 saturating as 0.3 tanh(x / 0.3), then halved", flush=True)
    squeezed = eye.untracked_eye(chained(limit=0.3))
    assert squeezed.height == pytest.approx(2 * 0.3 * np.tanh(0.4 / 0.3) / 2, rel=0.01)


@pytest.mark.parametrize("pattern, delay", [("prbs7", 0.0), ("1010", 0.0), ("1010", 2e-9)])
def test_periodic_and_sequence_waveforms_agree(pattern, delay):
    print(f"the chain's {pattern} table against its waveform of 635 bits, pulses {delay * 1e9:.0f} ns late",
          flush=True)
    from model.waveform import FrontEnd, PERIODS, PulseTable, pattern_levels
    parameters = chained(limit=0.3)
    parameters.pulse_start += delay
    parameters.middle_pulse_start += delay
    ui = 62.5e-12
    table = PulseTable(*parameters.pulse(), ui)
    steady = FrontEnd(parameters).periodic(pattern, table)
    period = PERIODS[pattern]
    levels = pattern_levels(pattern, np.arange(635))
    starts = ui * np.arange(levels.size)
    time, value = FrontEnd(parameters).sequence(levels, starts, 0.25e-12)
    bits = np.arange(254, 381)
    for phase in (0, 300, 900):
        moments = bits * ui + table.cursor + phase / table.bins * ui
        expected = np.interp(moments, time, value)
        assert np.allclose(steady[bits % period, phase, 0], expected, atol=2e-3)
        assert np.abs(expected).max() > 0.1


def test_partial_chain_fails():
    print("a chain without stage 2's curve", flush=True)
    from model.parameters import ParameterError
    with pytest.raises(ParameterError, match="partly"):
        chained().__class__(**{**chained().__dict__, "second_stage_curve": []})
    with pytest.raises(ParameterError, match="rising"):
        chained().__class__(**{**chained().__dict__, "first_stage_curve": [[0, 1, 0.5], [0, 1, 2]]})
