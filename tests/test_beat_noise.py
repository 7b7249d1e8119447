"""Beat window over noisy passings."""
import numpy as np
import pytest

from revolvingphase import beat

STEP = 0.1e-12
CYCLES = 60
GUARD = 4


def passing(aperture, sigma, seed, centre=0.0, cycles=CYCLES, step=STEP):
    """Return the decisions of one passing through a sampler with the given aperture and timing noise.

    The data edge lies at centre + (cycles / 2 - k) step from the sampling instant in cycle k. A
    decision repeats the last one while the edge, moved by the noise, lies inside the aperture."""
    generator = np.random.default_rng(seed)
    bits, last = [], 0
    for k in range(cycles):
        position = centre + (cycles / 2 - k) * step + sigma * generator.standard_normal()
        if abs(position) < aperture / 2:
            bits.append(last)
            continue
        last = (k + (position < 0)) % 2
        bits.append(last)
    return bits


def window(aperture, sigma, passings=4, cycles=CYCLES):
    records = [passing(aperture, sigma, seed, cycles=cycles) for seed in range(passings)]
    first, last = beat.passing_window(records, GUARD, cycles - 2 * GUARD - 1)
    return last - first


def test_noiseless_passings_give_the_aperture():
    print("aperture 1.25 ps, no noise, four passings", flush=True)
    assert window(1.25e-12, 0.0) * STEP == pytest.approx(1.25e-12, abs=1.01 * STEP)
    assert window(2.5e-12, 0.0) * STEP == pytest.approx(2.5e-12, abs=1.01 * STEP)
    records = [passing(1.25e-12, 0.0, seed) for seed in range(4)]
    assert beat.passing_window(records, GUARD, 40) == beat.window_bounds(records[0], CYCLES, 1, GUARD, 40)[0]


def test_noise_widens_the_window():
    print("aperture 1.2 ps with 0, 0.1 and 0.4 ps rms of timing noise", flush=True)
    quiet, nominal, loud = (window(1.2e-12, sigma) for sigma in (0.0, 0.1e-12, 0.4e-12))
    print(f"windows {quiet}, {nominal} and {loud} cycles", flush=True)
    assert quiet <= nominal < loud
    assert loud - quiet >= 10


def test_more_passings_never_narrow_the_window():
    print("the window over eight passings holds the one over four", flush=True)
    assert window(1.2e-12, 0.2e-12, passings=8) >= window(1.2e-12, 0.2e-12, passings=4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_span_over_passings_either_order(order):
    print(f"passings with failures at 20 to 24 and 27 to 33, order {order}", flush=True)
    records = []
    for first, last in ((20, 24), (27, 33)):
        bits = [k % 2 for k in range(first)] + [(first - 1) % 2] * (last - first + 1)
        bits += [(k + 1) % 2 for k in range(last + 1, CYCLES)]
        records.append(bits)
    assert beat.window_bounds(records[0], CYCLES, 1, GUARD, 40) == [(20, 24)]
    assert beat.window_bounds(records[1], CYCLES, 1, GUARD, 40) == [(27, 33)]
    assert beat.passing_window([records[index] for index in order], GUARD, 40) == (20, 33)


def test_undecided_decision_counts_as_wrong():
    print("an undecided decision after the slip fails its own transition and the next", flush=True)
    bits = passing(1.0e-12, 0.0, 0)
    first, last = beat.passing_window([bits], GUARD, 40)
    bits[last + 5] = None
    assert beat.passing_window([bits], GUARD, 40) == (first, last + 6)


@pytest.mark.parametrize("case", ["none", "ragged", "no_slip", "at_edge", "two_slips", "undecided_head",
                                  "garbled", "too_wide"])
def test_bad_passings_fail(case):
    print(f"bad passings: {case}", flush=True)
    records = [passing(1.0e-12, 0.0, seed) for seed in range(2)]
    widest = 40
    if case == "none":
        records = []
    elif case == "ragged":
        records[1] = records[1][:-1]
    elif case == "no_slip":
        records[1] = [k % 2 for k in range(CYCLES)]
    elif case == "at_edge":
        records[0][2] = records[0][1]
    elif case == "two_slips":
        records[1] = [k % 2 for k in range(20)] + [1] + [(k + 1) % 2 for k in range(21, 40)] + [1]
        records[1] += [k % 2 for k in range(41, CYCLES)]
    elif case == "undecided_head":
        records[0][0] = None
    elif case == "garbled":
        records[0][30] = 2
    elif case == "too_wide":
        records = [passing(1.0e-12, 0.0, 0, centre=-1.2e-12), passing(1.0e-12, 0.0, 1, centre=1.2e-12)]
        widest = 20
    with pytest.raises(beat.MeasurementError):
        beat.passing_window(records, GUARD, widest)


def test_noisy_figure_at_its_own_step():
    print("12 cycles at fCK/2 + 0.8 MHz are 1.2 ps", flush=True)
    assert beat.setup_hold(12, 4e9, 0.8e6) == pytest.approx(1.2e-12, rel=1e-9)
    assert beat.setup_hold(12, 4e9, 4e6) == pytest.approx(6e-12, rel=1e-9)


def test_failures_at_the_guard_ask_for_a_longer_record():
    print("a failure inside the guard is a cut window, which a longer record can still hold", flush=True)
    bits = passing(1.0e-12, 0.0, 0)
    bits[2] = bits[1]
    with pytest.raises(beat.CutWindow):
        beat.passing_window([bits], GUARD, 40)
    bits = passing(1.0e-12, 0.0, 0)
    bits[1] = None
    with pytest.raises(beat.CutWindow):
        beat.passing_window([bits], GUARD, 40)
