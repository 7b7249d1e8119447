"""Beat-frequency window and ambiguity width."""
import numpy as np
import pytest

from revolvingphase import beat

FCK = 4e9
DF = 4e6
CYCLES = int(round(FCK / (2 * DF)))


def sampler_output(setup, hold, beats=2, start_edge=-60e-12, sign=1):
    """Return the decisions of a sampler that keeps its last output inside its aperture.

    The data is 1010 at FCK/2 + sign DF, so its edges drift past the sampling instant.
    """
    bit = 1 / (FCK + sign * 2 * DF)
    decisions, last = [], 0
    for k in range(CYCLES * beats):
        instant = k / FCK
        position = (instant - start_edge) / bit
        index = int(np.floor(position))
        since_edge = (position - index) * bit
        until_edge = bit - since_edge
        if since_edge < setup or until_edge < hold:
            decisions.append(last)
            continue
        last = index % 2
        decisions.append(last)
    return decisions


def test_window_matches_aperture():
    print("aperture 6 ps, two beats", flush=True)
    windows = beat.beat_windows(sampler_output(4e-12, 2e-12), CYCLES, 2)
    for window in windows:
        assert beat.setup_hold(window, FCK, DF) == pytest.approx(6e-12, abs=0.51e-12)


def test_window_either_drift():
    print("aperture 9 ps, data below FCK/2", flush=True)
    windows = beat.beat_windows(sampler_output(3e-12, 6e-12, sign=-1, start_edge=60e-12), CYCLES, 2)
    assert beat.setup_hold(max(windows), FCK, DF) == pytest.approx(9e-12, abs=0.51e-12)


def test_window_from_records_around_each_slip():
    print("aperture 7 ps, 96 cycles kept around each slip", flush=True)
    bits = sampler_output(5e-12, 2e-12)
    failures = beat.failed_transitions(bits, 0, len(bits))
    centres = [failures[0], [k for k in failures if k > CYCLES][0]]
    records = [bit for centre in centres for bit in bits[centre - 48:centre + 48]]
    windows = beat.beat_windows(records, 96, 2)
    assert windows == beat.beat_windows(bits, CYCLES, 2)
    assert beat.setup_hold(max(windows), FCK, DF) == pytest.approx(7e-12, abs=0.51e-12)

    # a record cut beside its slip fails
    with pytest.raises(beat.MeasurementError):
        beat.beat_windows(bits[centres[0] - 90:centres[0] + 6], 96, 1)


def test_ideal_sampler_has_no_window():
    print("ideal sampler", flush=True)
    assert beat.beat_windows(sampler_output(0, 0), CYCLES, 2) == [0, 0]


def test_figures_from_window():
    print("20 cycles is 5 ns at 4 GHz", flush=True)
    assert beat.setup_hold(20, FCK, DF) == pytest.approx(10e-12, rel=1e-9)
    assert beat.phase_margin(20, FCK, DF) == pytest.approx(360 * (1 - 0.04), rel=1e-9)


@pytest.mark.parametrize("order", [(4e-12, 10e-12), (10e-12, 4e-12)])
def test_worst_beat_either_order(order):
    print(f"beats of {order[0] * 1e12:.0f} and {order[1] * 1e12:.0f} ps", flush=True)
    first = sampler_output(order[0] / 2, order[0] / 2, beats=1)
    second = sampler_output(order[1] / 2, order[1] / 2, beats=1)
    windows = beat.beat_windows(first + second, CYCLES, 2)
    assert beat.setup_hold(max(windows), FCK, DF) == pytest.approx(10e-12, abs=0.51e-12)
    assert windows.index(max(windows)) == (1 if order[1] > order[0] else 0)


def test_undecided_sample_is_a_failure():
    print("one undecided sample beside the slip", flush=True)
    bits = sampler_output(0, 0)
    failure = beat.failed_transitions(bits, 0, CYCLES)[0]
    bits[failure + 3] = None
    assert beat.beat_windows(bits, CYCLES, 2)[0] == 4


@pytest.mark.parametrize("case", ["short", "garbled", "no slip", "spread", "edge", "even"])
def test_bad_records_fail(case):
    print(f"bad record: {case}", flush=True)
    bits = sampler_output(2e-12, 2e-12)
    if case == "short":
        bits = bits[:-1]
    elif case == "garbled":
        bits[10] = 0.5
    elif case == "no slip":
        bits = [k % 2 for k in range(2 * CYCLES)]
    elif case == "spread":
        bits[CYCLES // 2 - 200] = bits[CYCLES // 2 - 201]
    elif case == "edge":
        bits = sampler_output(2e-12, 2e-12, start_edge=-3e-12)
    elif case == "even":
        failures = beat.failed_transitions(bits, 0, CYCLES)
        bits[:failures[0]] = [1 - bit for bit in bits[:failures[0]]]
    with pytest.raises(beat.MeasurementError):
        beat.beat_windows(bits, CYCLES, 2)


def test_sampling_on_rising_edge():
    print("crossings and samples of a known waveform", flush=True)
    time = np.linspace(0, 1e-9, 733)
    edges = np.arange(1, 8) * 125e-12
    knots = [0.0] + [t for edge in edges for t in (edge - 5e-12, edge + 5e-12)] + [1e-9]
    levels = [0.0] + [0.7 * (side == (k % 2 == 0)) for k in range(7) for side in (False, True)] + [0.7]
    wave = np.interp(time, knots, levels)
    rising = beat.crossing_times(time, wave, 0.35, rising=True)
    falling = beat.crossing_times(time, wave, 0.35, rising=False)
    assert rising == pytest.approx([125e-12, 375e-12, 625e-12, 875e-12], abs=0.1e-12)
    assert falling == pytest.approx([250e-12, 500e-12, 750e-12], abs=0.1e-12)
    bits = beat.sample_bits(time, wave, [100e-12, 200e-12], 0.2, 0.5)
    assert bits == [0, 1]
    assert beat.sample_bits(time, 0.35 + 0 * wave, [100e-12], 0.2, 0.5) == [None]


@pytest.mark.parametrize("case", ["outside", "nan", "reversed", "shape"])
def test_bad_waveforms_fail(case):
    print(f"bad waveform: {case}", flush=True)
    time = np.linspace(0, 1e-9, 101)
    wave = np.zeros_like(time)
    instants = [0.5e-9]
    if case == "outside":
        instants = [1.1e-9]
    elif case == "nan":
        wave[5] = np.nan
    elif case == "reversed":
        time = time[::-1].copy()
    elif case == "shape":
        wave = wave[:-1]
    with pytest.raises(beat.MeasurementError):
        beat.sample_bits(time, wave, instants, 0.2, 0.5)
        beat.crossing_times(time, wave, 0.35)


@pytest.mark.parametrize("flip", [False, True])
def test_ambiguity_width(flip):
    print(f"passing span -45 to +30 mV, sweep reversed: {flip}", flush=True)
    offsets = np.arange(-60, 61, 1.0)
    correct = (offsets >= -45) & (offsets <= 30)
    if flip:
        offsets, correct = offsets[::-1], correct[::-1]
    assert beat.ambiguity_width(offsets, correct, 100.0) == pytest.approx(25.0)


def test_ambiguity_uses_span_around_zero():
    print("a stray pass outside the span", flush=True)
    offsets = np.arange(-60, 61, 1.0)
    correct = (np.abs(offsets) <= 40) | (offsets == 55)
    assert beat.ambiguity_width(offsets, correct, 100.0) == pytest.approx(20.0)


@pytest.mark.parametrize("case", ["open end", "wrong at zero", "lengths", "not boolean", "nan"])
def test_bad_sweeps_fail(case):
    print(f"bad sweep: {case}", flush=True)
    offsets = np.arange(-60, 61, 1.0)
    correct = np.abs(offsets) <= 40
    if case == "open end":
        correct = offsets >= -40
    elif case == "wrong at zero":
        correct = np.abs(offsets) > 5
    elif case == "lengths":
        correct = correct[:-1]
    elif case == "not boolean":
        correct = correct.astype(float)
    elif case == "nan":
        offsets[3] = np.nan
    with pytest.raises(beat.MeasurementError):
        beat.ambiguity_width(offsets, correct, 100.0)


def coarse_record(instant, df, first_position, cycles=24, setup=1e-12, hold=1e-12, falling=False):
    """Return (bits, positions) of a sampler deciding at instant against its clock's crossing.

    The data is 1010 at FCK/2 + df; its edge lies first_position from the crossing in the first cycle
    and moves earlier each cycle. Inside the aperture the sampler keeps its last output."""
    step = 1 / FCK - 1 / (FCK + 2 * df)
    positions = first_position - step * np.arange(cycles)
    bits, last = [], 1 if falling else 0
    for k, position in enumerate(positions):
        since_edge = instant - position
        if -hold < since_edge < setup:
            bits.append(last)
            continue
        # edge k has passed the sampling instant: bit k, else still bit k - 1
        bit = k % 2 if since_edge >= setup else (k - 1) % 2
        last = bit ^ falling
        bits.append(last)
    return bits, positions


@pytest.mark.parametrize("falling", [False, True])
def test_slip_position_finds_sampling_instant(falling):
    print(f"sampling 20 ps before the crossing, 5 ps a cycle, falling pattern: {falling}", flush=True)
    bits, positions = coarse_record(-20e-12, 40e6, 40e-12, falling=falling)
    assert beat.slip_position(bits, positions) == pytest.approx(-20e-12, abs=2.6e-12)


@pytest.mark.parametrize("instants", [(-10e-12, -30e-12), (-30e-12, -10e-12)])
def test_slip_position_tells_instants_apart(instants):
    print(f"two samplers at {instants[0] * 1e12:.0f} and {instants[1] * 1e12:.0f} ps", flush=True)
    found = [beat.slip_position(*coarse_record(instant, 40e6, 40e-12)) for instant in instants]
    assert found[0] - found[1] == pytest.approx(instants[0] - instants[1], abs=5.1e-12)
    assert (found[0] > found[1]) == (instants[0] > instants[1])


@pytest.mark.parametrize("case", ["no slip", "slip at the end", "uneven", "garbled", "lengths", "spread"])
def test_bad_coarse_records_fail(case):
    print(f"bad coarse record: {case}", flush=True)
    bits, positions = coarse_record(-20e-12, 40e6, 40e-12)
    if case == "no slip":
        bits = [k % 2 for k in range(len(bits))]
    elif case == "slip at the end":
        bits, positions = coarse_record(-20e-12, 40e6, -12e-12)
    elif case == "uneven":
        positions = positions.copy()
        positions[5] += 1e-12
    elif case == "garbled":
        bits[3] = 2
    elif case == "lengths":
        bits = bits[:-1]
    elif case == "spread":
        failure = beat.failed_transitions(bits, 0, len(bits))[0]
        bits[failure + 4] = bits[failure + 3]
    with pytest.raises(beat.MeasurementError):
        beat.slip_position(bits, positions)


def test_short_record_with_wide_window():
    print("an 8 ps aperture in a 56-cycle record around its slip", flush=True)
    bits = sampler_output(5e-12, 3e-12)
    centre = beat.failed_transitions(bits, 0, len(bits))[0] + 8
    record = bits[centre - 28:centre + 28]
    window = beat.beat_windows(record, 56, 1, guard=6, widest=24)[0]
    assert beat.setup_hold(window, FCK, DF) == pytest.approx(8e-12, abs=0.51e-12)
    with pytest.raises(beat.MeasurementError):
        beat.beat_windows(record, 56, 1)
    with pytest.raises(beat.MeasurementError):
        beat.beat_windows(bits[centre - 46:centre + 10], 56, 1, guard=6, widest=24)
    with pytest.raises(beat.MeasurementError):
        beat.beat_windows(record, 56, 1, guard=20, widest=24)


PERIOD = 1 / FCK


def buffered_clock(lag, cycles=8, jitter=None):
    """Return a clock pair whose rising crossings come lag after each multiple of the period."""
    time = np.linspace(0, cycles * PERIOD, cycles * 500 + 1)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    shift = np.zeros_like(time) if jitter is None else np.asarray(jitter)[cycle]
    phase = 2 * np.pi * FCK * (time - lag - shift)
    difference = 0.2 * np.sin(phase) + 0.02 * np.sin(3 * phase)
    return time, 0.55 + difference / 2, 0.55 - difference / 2


def test_clock_offset_known_delay():
    print("buffered clock 37 ps behind its edges", flush=True)
    time, positive, negative = buffered_clock(37e-12)
    edges = [k * PERIOD for k in range(2, 6)]
    lag, spread = beat.clock_offset(time, positive, negative, edges, PERIOD)
    assert lag == pytest.approx(37e-12, abs=0.05e-12)
    assert spread < 0.05e-12


def test_clock_offset_swapped_pair_is_half_a_period_later():
    print("the same clock with its pair swapped crosses upwards half a period later", flush=True)
    time, positive, negative = buffered_clock(37e-12)
    edges = [k * PERIOD for k in range(2, 6)]
    lag, _ = beat.clock_offset(time, negative, positive, edges, PERIOD)
    assert lag == pytest.approx(37e-12 + PERIOD / 2, abs=0.05e-12)


def test_clock_offset_longer_than_half_a_period():
    print("a clock path of 200 ps reads 200 ps, not 200 ps less a period", flush=True)
    time, positive, negative = buffered_clock(200e-12)
    lag, _ = beat.clock_offset(time, positive, negative, [k * PERIOD for k in range(2, 6)], PERIOD)
    assert lag == pytest.approx(200e-12, abs=0.05e-12)


def test_clock_offset_spread():
    print("crossings that wander by 3 ps give a spread of 3 ps", flush=True)
    jitter = np.zeros(9)
    jitter[3], jitter[4] = 1e-12, -2e-12
    time, positive, negative = buffered_clock(37e-12, jitter=jitter)
    lag, spread = beat.clock_offset(time, positive, negative, [k * PERIOD for k in range(2, 6)], PERIOD)
    assert spread == pytest.approx(3e-12, abs=0.1e-12)
    assert lag == pytest.approx(36.75e-12, abs=0.1e-12)


@pytest.mark.parametrize("case", ["flat", "uneven edges", "one edge", "outside", "not finite", "double"])
def test_bad_clocks_fail(case):
    print(f"clock offset: {case}", flush=True)
    time, positive, negative = buffered_clock(37e-12)
    edges = [k * PERIOD for k in range(2, 6)]
    if case == "flat":
        positive = negative.copy()
    elif case == "uneven edges":
        edges[2] += 10e-12
    elif case == "one edge":
        edges = edges[:1]
    elif case == "outside":
        edges = [k * PERIOD for k in range(5, 9)]
    elif case == "not finite":
        positive[100] = np.nan
    elif case == "double":
        time, positive, negative = buffered_clock(37e-12)
        faster = 0.55 + 0.1 * np.sin(4 * np.pi * FCK * time)
        positive, negative = faster, np.full_like(time, 0.55)
    with pytest.raises(beat.MeasurementError):
        beat.clock_offset(time, positive, negative, edges, PERIOD)
