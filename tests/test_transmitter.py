"""Bench transmitter."""
import re

import numpy as np
import pytest

from revolvingphase import prbs, transmitter


def points(text):
    body = re.fullmatch(r"pwl\((.*)\)", text.replace("\n+", " "), re.DOTALL).group(1)
    values = np.array(body.split(), dtype=float)
    return values[0::2], values[1::2]


@pytest.fixture(scope="module")
def lane():
    return transmitter.transmit(0.49, ppm=300, preamble_ui=160, flush_bits=40)


def test_unit_interval_moves_with_ppm():
    print("checking the UI at +300 and -300 ppm", flush=True)
    assert transmitter.unit_interval(300) * 1e12 == pytest.approx(62.48126, abs=1e-5)
    assert transmitter.unit_interval(-300) * 1e12 == pytest.approx(62.51875, abs=1e-5)
    assert transmitter.unit_interval(0) == 62.5e-12


def test_bits_and_start_times(lane):
    print("checking the bit list", flush=True)
    bits = lane.bits
    assert len(bits) == 160 + 127 + 40
    assert bits[:160] == prbs.preamble(160)
    assert bits[160:] == prbs.prbs7(167)
    assert lane.prbs_first == 160 and lane.prbs_count == 127
    assert np.allclose(np.diff(lane.starts), transmitter.unit_interval(300), rtol=0, atol=1e-18)
    start, end = lane.prbs_window()
    assert start == lane.starts[160]
    assert (end - start) * 1e12 == pytest.approx(127 * 62.48126, abs=1e-3)


def test_levels_at_bit_centres(lane):
    print("checking levels at every bit centre", flush=True)
    time, positive = points(lane.positive)
    _, negative = points(lane.negative)
    centres = np.array(lane.starts) + lane.ui / 2
    high = np.interp(centres, time, positive)
    low = np.interp(centres, time, negative)
    expected = np.where(np.array(lane.bits) == 1, 0.89, 0.09)
    assert np.allclose(high, expected, atol=1e-6)
    assert np.allclose(high + low, 0.98, atol=1e-6)
    assert np.allclose(high - low, np.where(np.array(lane.bits) == 1, 0.8, -0.8), atol=1e-6)


def test_edges_are_20ps_and_cross_at_bit_start(lane):
    print("checking edge duration and crossing time", flush=True)
    time, positive = points(lane.positive)
    assert np.all(np.diff(time) > 0)
    ramps = np.diff(time)[np.abs(np.diff(positive)) > 0.1]
    assert np.allclose(ramps * 1e12, 20, rtol=0, atol=1e-4)

    # The first rising edge of the preamble is bit 1 to bit 2
    boundary = lane.starts[2]
    assert np.interp(boundary, time, positive) == pytest.approx(0.49, abs=1e-6)
    assert np.interp(boundary - 10e-12, time, positive) == pytest.approx(0.09, abs=1e-6)
    assert np.interp(boundary + 5e-12, time, positive) == pytest.approx(0.69, abs=1e-6)


def test_bad_arguments_fail():
    print("checking bad arguments", flush=True)
    with pytest.raises(ValueError):
        transmitter.transmit(0.49, edge=70e-12)
    with pytest.raises(ValueError):
        transmitter.transmit(0.49, flush_bits=-1)
    with pytest.raises(ValueError):
        transmitter.transmit(0.49, start=5e-12)
