"""Ring frequency and code choice."""
import numpy as np
import pytest

from revolvingphase import ring


def tone(frequency, stop=2e-9, step=1e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def table(low, high):
    return {band: {0: low[band], 128: (low[band] + high[band]) / 2, 255: high[band]} for band in low}


# frequency of known tones

def test_sine_frequency():
    print("sine at 4 GHz", flush=True)
    time, signal = tone(4e9)
    assert ring.frequency(time, signal) == pytest.approx(4e9, rel=1e-4)


def test_square_frequency_catches_factor_of_two():
    print("square at 3.7 GHz, not 7.4", flush=True)
    time, signal = tone(3.7e9)
    value = ring.frequency(time, np.sign(signal) * 0.15 + 0.55, level=0.55)
    assert value == pytest.approx(3.7e9, rel=1e-3)
    assert abs(value - 7.4e9) > 1e9


def test_segment_uses_phase_and_complement():
    print("segment of a ring whose second half runs 1 % faster", flush=True)
    time = np.arange(0, 4e-9, 1e-12)
    cycles = np.where(time < 2e-9, 4e9 * time, 4e9 * 2e-9 + 4.04e9 * (time - 2e-9))
    positive = 0.55 + 0.15 * np.sin(2 * np.pi * cycles)
    negative = 0.55 - 0.15 * np.sin(2 * np.pi * cycles)
    assert ring.segment_frequency(time, positive, negative, 0.2e-9, 1.9e-9) == pytest.approx(4e9, rel=1e-4)
    assert ring.segment_frequency(time, positive, negative, 2.1e-9, 3.9e-9) == pytest.approx(4.04e9, rel=1e-4)
    assert ring.segment_swing(time, positive, 0.2e-9, 1.9e-9) == pytest.approx(0.3, abs=1e-3)


# garbled or missing waveforms

def test_stopped_ring_fails():
    print("a ring that stops halfway", flush=True)
    time, signal = tone(4e9)
    signal[time > 1e-9] = 0.01
    with pytest.raises(ring.RingError):
        ring.frequency(time, signal)


def test_flat_waveform_fails():
    print("a flat waveform", flush=True)
    with pytest.raises(ring.RingError):
        ring.frequency(np.arange(0, 1e-9, 1e-12), np.full(1000, 0.5), level=0.4)


def test_glitch_fails():
    print("a waveform with an extra crossing", flush=True)
    time, signal = tone(4e9)
    glitch = (time > 0.90e-9) & (time < 0.905e-9)
    signal[glitch] = -signal[glitch] - 0.5
    with pytest.raises(ring.RingError):
        ring.frequency(time, signal)


@pytest.mark.parametrize("case", ["nan", "backwards", "short", "shape"])
def test_garbled_input_fails(case):
    print(f"garbled input: {case}", flush=True)
    time, signal = tone(4e9)
    if case == "nan":
        signal[100] = np.nan
    elif case == "backwards":
        time[200] = time[199]
    elif case == "short":
        time, signal = time[:2], signal[:2]
    else:
        signal = signal[:-1]
    with pytest.raises(ring.RingError):
        ring.frequency(time, signal)


def test_segment_outside_waveform_fails():
    print("segment past the end", flush=True)
    time, signal = tone(4e9)
    with pytest.raises(ring.RingError):
        ring.segment_frequency(time, signal, -signal, 1e-9, 3e-9)


# band table figures

def test_summary_figures():
    print("summary of a three-band table", flush=True)
    bands = table({0: 4.2e9, 1: 3.9e9, 2: 3.6e9}, {0: 4.6e9, 1: 4.25e9, 2: 3.95e9})
    summary = ring.band_summary(bands)
    assert summary["band_low_ghz"] == pytest.approx(3.6)
    assert summary["band_high_ghz"] == pytest.approx(4.6)
    assert summary["overlap_mhz"] == pytest.approx(50)
    assert summary["dac_lsb_pct"] == pytest.approx(100 * 0.175e9 / 128 / 3.6e9, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_overlap_is_the_smallest_in_both_orders(order):
    print(f"overlaps of 100 and 20 MHz, bands labelled {order}", flush=True)
    first, second = order
    bands = table({first: 3.5e9, second: 3.8e9, 2: 4.0e9}, {first: 3.9e9, second: 4.02e9, 2: 4.4e9})
    assert ring.band_summary(bands)["overlap_mhz"] == pytest.approx(20)


def test_gap_is_negative():
    print("two bands with a 30 MHz gap", flush=True)
    bands = table({0: 4.0e9, 1: 3.6e9}, {0: 4.4e9, 1: 3.97e9})
    assert ring.band_summary(bands)["overlap_mhz"] == pytest.approx(-30)


@pytest.mark.parametrize("case", ["empty", "one code", "no top code", "falling", "zero"])
def test_bad_table_fails(case):
    print(f"bad table: {case}", flush=True)
    bands = table({0: 4.0e9, 1: 3.7e9}, {0: 4.4e9, 1: 4.1e9})
    if case == "empty":
        bands = {}
    elif case == "one code":
        bands[1] = {0: 3.7e9}
    elif case == "no top code":
        del bands[1][255]
    elif case == "falling":
        bands[1][255] = 3.6e9
    else:
        bands[0][0] = 0.0
    with pytest.raises(ring.RingError):
        ring.band_summary(bands)
    with pytest.raises(ring.RingError):
        ring.choose_code(bands, 4.0e9)


# code choice

def test_code_inside_one_band():
    print("target inside one band only", flush=True)
    bands = table({0: 4.3e9, 1: 3.7e9}, {0: 4.7e9, 1: 4.1e9})
    band, code, predicted = ring.choose_code(bands, 3.8e9)
    assert band == 1
    assert code == round(0.1e9 / (0.2e9 / 128))
    assert predicted == pytest.approx(3.8e9, rel=5e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_code_prefers_band_nearest_mid_scale(order):
    print(f"target in two bands, bands labelled {order}", flush=True)
    centred, edge = order
    bands = table({centred: 3.9e9, edge: 4.0e9}, {centred: 4.1e9, edge: 4.3e9})
    band, code, predicted = ring.choose_code(bands, 4.0012e9)
    assert band == centred
    assert abs(code - 128) <= 2
    assert predicted == pytest.approx(4.0012e9, rel=5e-4)


@pytest.mark.parametrize("target, expected", [(5.0e9, (0, 255)), (3.0e9, (1, 0))])
def test_code_out_of_reach_takes_nearest_end(target, expected):
    print(f"target {target / 1e9} GHz out of reach", flush=True)
    bands = table({0: 4.3e9, 1: 3.7e9}, {0: 4.7e9, 1: 4.1e9})
    assert ring.choose_code(bands, target)[:2] == expected


def test_code_needs_a_target():
    print("missing target", flush=True)
    bands = table({0: 4.3e9}, {0: 4.7e9})
    with pytest.raises(ring.RingError):
        ring.choose_code(bands, float("nan"))
