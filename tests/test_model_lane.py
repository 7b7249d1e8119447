"""Bit-by-bit lane model."""
import numpy as np
import pytest

from model.lane import LaneModel
from revolvingphase import prbs
from test_model_parameters import make

PERIOD = prbs.prbs7(prbs.PERIOD)


def exact_table(frequency):
    """Return a band table whose band 3 runs at frequency at mid code."""
    return [[frequency * (1 + 0.03 * (3 - band)) * scale for scale in (0.99, 1.0, 1.01)] for band in range(8)]


# The test pulse is flat from its cursor for 0.68 UI and falls through zero 0.84 UI after it
CROSSING = 52.5e-12 / 62.5e-12


def lane(ppm=0.0, ring_ppm=None, prop_en=False, pattern="prbs7", position=0.5, **changes):
    """Return a lane whose D0 samples at position (UI after a cursor) at time zero, without jitter."""
    ring_ppm = ppm if ring_ppm is None else ring_ppm
    parameters = make(band_table=exact_table(4e9 * (1 + ring_ppm * 1e-6)), **changes)
    model = LaneModel(parameters, seed=3)
    model.random_jitter = 0.0
    model.anchor_position = position
    model.set_controls(3, 512, [0] * 8, prop_en)
    model.set_line(pattern, ppm)
    return model


def stream(model, words):
    """Return the serial data and edge bits of words clk1g cycles, oldest first, and their periods."""
    data, edge, periods = [], [], []
    for _ in range(words):
        period, data16, edge16 = model.next_cycle()
        periods.append(period)
        data += [(data16 >> index) & 1 for index in range(16)]
        edge += [(edge16 >> index) & 1 for index in range(16)]
    return np.array(data), np.array(edge), np.array(periods)


def prbs_errors(bits):
    """Return the fewest errors of bits against PRBS7 over its 127 alignments."""
    reference = np.array(PERIOD * (bits.size // prbs.PERIOD + 2))
    return min(int(np.count_nonzero(bits != reference[shift:shift + bits.size])) for shift in range(prbs.PERIOD))


# ring on target

def test_ring_exactly_on_target_reads_prbs_in_order():
    print("ring at 4 GHz, data at 16 Gb/s, proportional path off", flush=True)
    model = lane()
    stream(model, 20)
    data, edge, periods = stream(model, 64)
    assert periods == pytest.approx(1e-9, rel=1e-12)
    assert model.ring_frequency() == pytest.approx(4e9)
    assert prbs_errors(data) == 0

    # Each edge sampler, half a UI after its data sampler, reads the next bit
    assert np.array_equal(edge[:-1], data[1:])
    assert 0.4 < np.mean(edge[:-1] != data[:-1]) < 0.6


def test_word_order_is_oldest_first():
    print("a stream read with its words reversed is no PRBS7", flush=True)
    model = lane()
    stream(model, 20)
    data, _, _ = stream(model, 32)
    reversed_words = data.reshape(-1, 16)[:, ::-1].reshape(-1)
    assert prbs_errors(data) == 0
    assert prbs_errors(reversed_words) > 100


def test_ring_off_target_slips_without_the_proportional_path():
    print("data 300 ppm fast, ring on 4 GHz, proportional path off and on", flush=True)
    drifting = lane(ppm=300, ring_ppm=0)
    data, _, periods = stream(drifting, 400)
    assert periods.mean() == pytest.approx(1e-9, rel=1e-9)
    assert prbs_errors(data[-2000:]) > 20

    tracking = lane(ppm=300, ring_ppm=0, prop_en=True, pattern="1010")
    stream(tracking, 20)
    tracking.set_line("prbs7", 300)
    stream(tracking, 20)
    data, _, periods = stream(tracking, 400)
    assert prbs_errors(data[-2000:]) == 0
    assert periods.mean() == pytest.approx(1e-9 / (1 + 300e-6), rel=2e-5)


def test_a_reversed_proportional_path_does_not_track():
    print("a proportional step of the wrong sign", flush=True)
    model = lane(ppm=300, ring_ppm=0, prop_en=True, pattern="1010", prop_step=-0.001)
    stream(model, 20)
    model.set_line("prbs7", 300)
    data, _, _ = stream(model, 400)
    assert prbs_errors(data[-2000:]) > 20


def test_latency_sets_the_dither():
    print("dither of the sampling phase at latencies of 1 and 4 cycles", flush=True)
    spans = []
    for latency in (1.0, 4.0):
        model = lane(ppm=100, ring_ppm=0, prop_en=True, prop_latency_cycles=latency)
        stream(model, 50)
        model.trace = []
        stream(model, 200)
        phase = np.array(model.trace)[:, 0]
        spans.append(np.ptp(phase - np.round(phase)))
    assert spans[1] > 1.5 * spans[0]


# drift, trims and controls

def test_drift_moves_the_ring_at_fixed_codes():
    print("drift of +1 % a microsecond over 0.1 us", flush=True)
    model = lane()
    model.set_drift(1e4)
    stream(model, 100)
    assert model.ring_frequency() == pytest.approx(4e9 * (1 + 1e4 * model.time), rel=1e-6)
    assert model.ring_frequency() > 4e9 * 1.0009


@pytest.mark.parametrize("offset", [0.010, -0.010])
def test_trim_cancels_an_offset_on_an_idle_line(offset):
    print(f"idle line, offset {offset * 1e3:+.0f} mV, trim step 2 mV, 1 mV of noise", flush=True)
    model = lane(pattern="idle", offsets=[offset] * 8, noise_rms=1e-3)
    density = {}
    for code in (-10, -5, 0, 5, 10):
        model.set_controls(3, 512, [code] * 8, False)
        data, edge, _ = stream(model, 50)
        density[code] = (data.mean() + edge.mean()) / 2
    cancel = int(round(offset / 2e-3))
    assert density[cancel] == pytest.approx(0.5, abs=0.05)
    assert density[cancel - 5] > 0.99
    assert density[cancel + 5] < 0.01


def test_aperture_makes_decisions_at_an_edge_random():
    print("1010 with the data samplers 0.5 ps before its edges, aperture 0 and 4 ps", flush=True)
    results = []
    for aperture in (0.0, 4e-12):
        model = lane(pattern="1010", aperture=aperture, position=CROSSING - 0.5e-12 / 62.5e-12)
        stream(model, 10)
        data, edge, _ = stream(model, 100)
        results.append((data, edge))
    (data, edge), (noisy, steady) = results
    assert np.all(data[1:] != data[:-1])
    assert np.all(edge[1:] != edge[:-1])
    assert 0.2 < np.mean(noisy[1:] != noisy[:-1]) < 0.8
    assert np.all(steady[1:] != steady[:-1])


@pytest.mark.parametrize("band, dac, trims", [(8, 0, [0] * 8), (0, 1024, [0] * 8), (0, 0, [0] * 7),
                                              (0, 0, [64] + [0] * 7), (0, 0, [0.5] * 8)])
def test_controls_out_of_range_fail(band, dac, trims):
    print(f"band {band}, DAC {dac}, trims {trims}", flush=True)
    with pytest.raises(ValueError):
        lane().set_controls(band, dac, trims, True)


def test_unknown_line_fails():
    print("a line pattern that is not idle, 1010 or prbs7", flush=True)
    with pytest.raises(ValueError):
        lane().set_line("prbs31", 0)
    with pytest.raises(ValueError):
        lane().set_line("prbs7", float("nan"))
