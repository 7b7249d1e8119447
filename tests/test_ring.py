"""Ring frequency and code choice."""
import sys
from pathlib import Path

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
    assert summary["dac_span_pct"] == pytest.approx(100 * 0.35 / 4.075, rel=1e-6)


def test_summary_takes_any_top_code():
    print("a 10-bit table with codes 0 and 1023", flush=True)
    bands = {0: {0: 3.0e9, 1023: 4.5e9}, 1: {0: 2.8e9, 1023: 4.2e9}}
    summary = ring.band_summary(bands)
    assert summary["dac_lsb_pct"] == pytest.approx(100 * 1.5e9 / 1023 / 3.0e9, rel=1e-6)
    assert summary["dac_span_pct"] == pytest.approx(100 * 1.4 / 3.5, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_span_is_the_smallest_in_both_orders(order):
    print(f"spans of 40 and 20 %, bands labelled {order}", flush=True)
    wide, narrow = order
    bands = {wide: {0: 3.0e9, 1023: 4.5e9}, narrow: {0: 3.6e9, 1023: 4.4e9}}
    assert ring.band_summary(bands)["dac_span_pct"] == pytest.approx(20)


def test_band_step_is_the_largest():
    print("band means 3.0, 3.3 and 3.4 GHz", flush=True)
    bands = {0: {0: 2.9e9, 1023: 3.1e9}, 1: {0: 3.2e9, 1023: 3.4e9}, 2: {0: 3.3e9, 1023: 3.5e9}}
    assert ring.band_step(bands) == pytest.approx(0.1)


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


@pytest.mark.parametrize("case", ["empty", "one code", "no top code", "other top code", "falling", "zero"])
def test_bad_table_fails(case):
    print(f"bad table: {case}", flush=True)
    bands = table({0: 4.0e9, 1: 3.7e9}, {0: 4.4e9, 1: 4.1e9})
    if case == "empty":
        bands = {}
    elif case == "one code":
        bands[1] = {0: 3.7e9}
    elif case == "no top code":
        del bands[1][255]
    elif case == "other top code":
        bands[1][1023] = bands[1].pop(255)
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


# drift, rise time, phase spacing and the DAC width

@pytest.mark.parametrize("order", [(3.0e9, 3.3e9), (3.3e9, 3.0e9)])
def test_drift_is_the_largest_change(order):
    print(f"drift over {order} and a point between", flush=True)
    assert ring.drift([3.1e9, *order]) == pytest.approx(0.1)


@pytest.mark.parametrize("points", [[3e9], [3e9, 0.0], [3e9, float("nan")]])
def test_drift_needs_good_points(points):
    print(f"drift of {points}", flush=True)
    with pytest.raises(ring.RingError):
        ring.drift(points)


def test_rise_time_of_a_ramp_clock():
    print("trapezoid clock with 40 ps edges, 20-80 % is 24 ps", flush=True)
    time = np.arange(0, 2e-9, 0.5e-12)
    phase = (time % 250e-12) / 250e-12
    ramp = np.clip(np.where(phase < 0.5, phase * 250e-12 / 40e-12, (1 - phase) * 250e-12 / 40e-12), 0, 1)
    positive = 0.5 + 0.1 * ramp
    negative = 0.6 - 0.1 * ramp
    assert ring.rise_time(time, positive, negative, 0.1e-9, 1.9e-9) == pytest.approx(24e-12, rel=0.02)
    assert ring.rise_time(time, negative, positive, 0.1e-9, 1.9e-9) == pytest.approx(24e-12, rel=0.02)


def test_rise_time_of_a_flat_clock_fails():
    print("flat clock", flush=True)
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ring.RingError):
        ring.rise_time(time, np.full(time.size, 0.5), np.full(time.size, 0.5), 0.1e-9, 0.9e-9)


def eight_phases(errors, frequency=4e9):
    time = np.arange(0, 2e-9, 0.25e-12)
    return time, [0.55 + 0.15 * np.sin(2 * np.pi * frequency * (time - k / 8 / frequency - errors[k]))
                  for k in range(8)]


def test_phase_errors_find_a_late_phase():
    print("phase 3 late by 2 ps, phase 6 early by 1 ps", flush=True)
    errors = [0, 0, 0, 2e-12, 0, 0, -1e-12, 0]
    time, phases = eight_phases(errors)
    found = ring.phase_errors(time, phases, 0.2e-9, 1.8e-9)
    assert found == pytest.approx(np.array(errors), abs=0.05e-12)


def test_phase_errors_need_eight_phases():
    print("seven phases", flush=True)
    time, phases = eight_phases([0] * 8)
    with pytest.raises(ring.RingError):
        ring.phase_errors(time, phases[:7], 0.2e-9, 1.8e-9)


def test_dac_bits_reads_the_package(tmp_path):
    print("package with DAC_BITS = 9", flush=True)
    package = tmp_path / "pkg.sv"
    package.write_text("package p;\n  localparam int DAC_BITS = 9;\nendpackage\n")
    assert ring.dac_bits(package) == 9


@pytest.mark.parametrize("text", ["package p;\nendpackage\n", "localparam int DAC_BITS = 9;\nlocalparam int DAC_BITS = 9;\n",
                                  "localparam int DAC_BITS = 12;\n"])
def test_dac_bits_rejects_a_bad_package(tmp_path, text):
    print(f"bad package: {text!r}", flush=True)
    package = tmp_path / "pkg.sv"
    package.write_text(text)
    with pytest.raises(ring.RingError):
        ring.dac_bits(package)


def test_dac_bits_needs_the_file(tmp_path):
    print("missing package", flush=True)
    with pytest.raises(ring.RingError):
        ring.dac_bits(tmp_path / "nofile.sv")


def test_exponent_of_a_square_root():
    print("frequency as the square root of current", flush=True)
    assert ring.exponent([2e9, 4e9], [1e-4, 4e-4]) == pytest.approx(0.5)
    assert ring.exponent([4e9, 2e9], [4e-4, 1e-4]) == pytest.approx(0.5)


@pytest.mark.parametrize("case", [([2e9], [1e-4]), ([2e9, 2e9], [1e-4, 2e-4]), ([2e9, 3e9], [0.0, 1e-4])])
def test_exponent_needs_two_good_ends(case):
    print(f"slope ends {case}", flush=True)
    with pytest.raises(ring.RingError):
        ring.exponent(*case)


# sweep log filter of the seed run

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_seeds  # noqa: E402


def test_currents_of_each_code(tmp_path):
    print("a current that steps 1 uA a code, with a settling tail after each step", flush=True)
    hold = ring_seeds.CODE_HOLD
    time = np.arange(0, 4 * hold + hold / 100, hold / 50)
    code = np.minimum(np.floor(time / hold), 3)
    settle = np.exp(-(time - code * hold) / (0.1 * hold))
    current = -(100e-6 + 1e-6 * code + 0.5e-6 * settle)
    whole = tmp_path / "whole.txt"
    np.savetxt(whole, np.column_stack([time, current]))
    found = ring_seeds.read_currents(whole, 3)
    assert found == pytest.approx(100e-6 + 1e-6 * np.arange(4), abs=5e-9)


def test_currents_need_every_code(tmp_path):
    print("a sweep that stops in its last code, and no file", flush=True)
    hold = ring_seeds.CODE_HOLD
    time = np.arange(0, 3.5 * hold, hold / 50)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([time, np.ones_like(time)]))
    with pytest.raises(ring_seeds.spice.SimulationError):
        ring_seeds.read_currents(short, 3)
    with pytest.raises(ring_seeds.spice.SimulationError):
        ring_seeds.read_currents(tmp_path / "nofile.txt", 3)
