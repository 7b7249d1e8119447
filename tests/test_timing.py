"""Tests of the back end's slack, sweep and word measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

from revolvingphase import timing

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import backend  # noqa: E402

PS = 1e-12
VDD = 0.7


def square(time, edges, first=0):
    """Return a 0/VDD waveform that toggles at edges with 2 ps ramps, starting at level first."""
    level = np.full(time.shape, float(first))
    for index, edge in enumerate(edges):
        new = (first + index + 1) % 2
        ramp = np.clip((time - edge) / (2 * PS) + 0.5, 0, 1)
        level = np.where(time >= edge - PS, (1 - ramp) * (1 - new) + ramp * new, level)
    return level * VDD


def test_crossings_find_both_directions():
    print("crossings of a square wave", flush=True)
    time = np.arange(0, 400 * PS, 0.5 * PS)
    values = square(time, [100 * PS, 250 * PS])
    assert np.allclose(timing.crossings(time, values, VDD / 2), [100 * PS, 250 * PS], atol=0.01 * PS)


def test_capture_edges_keep_one_direction_and_window():
    time = np.arange(0, 1000 * PS, 0.5 * PS)
    clock = square(time, [100 * PS, 225 * PS, 350 * PS, 475 * PS, 600 * PS, 725 * PS])
    rising = timing.capture_edges(time, clock, VDD / 2, rising=True, start=200 * PS)
    falling = timing.capture_edges(time, clock, VDD / 2, rising=False, stop=500 * PS)
    assert np.allclose(rising, [350 * PS, 600 * PS], atol=0.01 * PS)
    assert np.allclose(falling, [225 * PS, 475 * PS], atol=0.01 * PS)


def test_arrivals_measure_both_sides_of_each_edge():
    before, after = timing.arrivals([100 * PS, 200 * PS], [90 * PS, 130 * PS, 260 * PS], 250 * PS)
    assert np.allclose(before, [10 * PS, 70 * PS])
    assert np.allclose(after, [30 * PS, 60 * PS])


def test_arrivals_leave_quiet_edges_undecided():
    before, after = timing.arrivals([100 * PS], [], 250 * PS)
    assert np.isnan(before[0]) and np.isnan(after[0])
    with pytest.raises(timing.TimingError):
        timing.arrivals([], [90 * PS], 250 * PS)


def test_worst_slack_subtracts_the_cell_times():
    setup, hold = timing.worst_slack([40 * PS, 20 * PS, np.nan], [np.nan, 35 * PS, 25 * PS], 5 * PS, 8 * PS)
    assert setup == pytest.approx(15 * PS)
    assert hold == pytest.approx(17 * PS)
    setup, hold = timing.worst_slack([20 * PS, 40 * PS], [25 * PS, 35 * PS], 5 * PS, -3 * PS)
    assert setup == pytest.approx(15 * PS)
    assert hold == pytest.approx(28 * PS)


def test_worst_slack_without_changes_fails():
    with pytest.raises(timing.TimingError):
        timing.worst_slack([np.nan], [10 * PS], 0, 0)
    with pytest.raises(timing.TimingError):
        timing.worst_slack([10 * PS], [np.nan], 0, 0)


def test_boundary_of_a_hold_sweep_in_either_order():
    offsets = [-10, 0, 10, 20]
    passed = [False, False, True, True]
    assert timing.boundary(offsets, passed, "high") == (0, 10)
    assert timing.boundary(offsets[::-1], passed[::-1], "high") == (0, 10)


def test_boundary_of_a_setup_sweep():
    assert timing.boundary([-30, -20, -10, 0, 10], [True, True, False, False, False], "low") == (-10, -20)


def test_boundary_needs_one_change():
    with pytest.raises(timing.TimingError):
        timing.boundary([-10, 0, 10], [True, True, True], "high")
    with pytest.raises(timing.TimingError):
        timing.boundary([-10, 0, 10, 20], [False, True, False, True], "high")
    with pytest.raises(timing.TimingError):
        timing.boundary([-10, 0], [False, True], "middle")
    with pytest.raises(timing.TimingError):
        timing.boundary([-10, 0, 10], [False, True], "high")


def test_levels_between_the_rails_fail():
    time = np.array([0, 1e-9])
    assert timing.levels_at(time, np.array([0.0, VDD]), [0.9e-9], VDD).tolist() == [1]
    with pytest.raises(timing.TimingError):
        timing.levels_at(time, np.array([VDD / 2, VDD / 2]), [0.5e-9], VDD)


def test_divider_errors_count_wrong_periods():
    c2 = np.arange(20) * 250 * PS
    assert timing.divider_errors(c2, c2[[1, 5, 9, 13]] + PS) == (0, 3)
    assert timing.divider_errors(c2, c2[[1, 5, 8, 12]] + PS) == (1, 3)
    with pytest.raises(timing.TimingError):
        timing.divider_errors(c2, c2[[1]])


def words_from(expected, last_cycles, offset):
    rows = []
    for last in last_cycles:
        first = last - offset - 3
        rows.append(expected[first:first + 4].reshape(-1))
    return np.array(rows)


def test_word_errors_find_the_latency():
    expected = np.random.default_rng(1).integers(0, 2, size=(20, 8))
    last_cycles = [8, 12, 16]
    errors, bits, offset = timing.word_errors(expected, words_from(expected, last_cycles, 2), last_cycles, range(6))
    assert (errors, bits, offset) == (0, 96, 2)


def test_word_errors_catch_a_flipped_bit_and_a_swapped_order():
    expected = np.random.default_rng(2).integers(0, 2, size=(20, 8))
    last_cycles = [8, 12, 16]
    words = words_from(expected, last_cycles, 1)
    flipped = words.copy()
    flipped[1, 5] ^= 1
    assert timing.word_errors(expected, flipped, last_cycles, range(6))[0] == 1
    swapped = words.reshape(3, 4, 8)[:, ::-1, :].reshape(3, 32)
    assert timing.word_errors(expected, swapped, last_cycles, range(6))[0] > 0


def test_word_errors_reject_a_garbled_width():
    expected = np.zeros((20, 8), dtype=int)
    with pytest.raises(timing.TimingError):
        timing.word_errors(expected, np.zeros((2, 30), dtype=int), [8, 12], range(6))
    with pytest.raises(timing.TimingError):
        timing.word_errors(expected, np.zeros((2, 32), dtype=int), [8], range(6))


def test_latency_of_the_aligned_word():
    bits = np.random.default_rng(3).integers(0, 2, size=(16, 8))
    aligned = bits[3:13]
    assert backend.best_latency(bits, aligned, 4, range(4)) == (0, 1)
    assert backend.best_latency(bits, aligned, 5, range(4))[1] == 2
    assert backend.best_latency(bits, 1 - aligned, 4, range(4))[0] > 0


def flop_table(change, output_edges, output_first, stop):
    """Return a record of one TSPC copy: clock rising at 200 ps, data changing at change."""
    time = np.arange(0, stop + PS, 0.5 * PS)
    return {"time": time, "ck": square(time, [200 * PS, 325 * PS]), "d_copy": square(time, [change]),
            "out_copy": square(time, output_edges, output_first)}


def copy(test, offset, cell="tspc"):
    return dict(name="copy", cell=cell, test=test, new=1, offset=offset, reference=False, clock="ck",
                capture=200 * PS)


def test_judge_copy_measures_offset_and_delay():
    stop = 400 * PS
    table = flop_table(190 * PS, [215 * PS], 1, stop)
    offset, delay, settled = backend.judge_copy(table, copy("setup", -10 * PS), VDD, 250 * PS, stop)
    assert offset == pytest.approx(-10 * PS, abs=0.1 * PS)
    assert delay == pytest.approx(15 * PS, abs=0.1 * PS)
    assert settled


def test_judge_copy_fails_a_missed_capture():
    stop = 400 * PS
    table = flop_table(205 * PS, [], 1, stop)
    offset, delay, settled = backend.judge_copy(table, copy("setup", 5 * PS), VDD, 250 * PS, stop)
    assert offset == pytest.approx(5 * PS, abs=0.1 * PS)
    assert not settled and delay == np.inf


def test_judge_copy_fails_without_a_clock_edge():
    stop = 400 * PS
    table = flop_table(190 * PS, [215 * PS], 1, stop)
    table["ck"] = np.zeros_like(table["time"])
    with pytest.raises(timing.TimingError):
        backend.judge_copy(table, copy("setup", -10 * PS), VDD, 250 * PS, stop)


def test_narrowed_keeps_a_bracketing_round():
    assert backend.narrowed([0, 1, 2, 3], [False, False, True, True], "high", (-5, 10)) == (1, 2)


def test_narrowed_uses_the_previous_bracket_when_a_round_all_passes_or_fails():
    assert backend.narrowed([2, 4, 6], [True, True, True], "high", (0, 10)) == (0, 2)
    assert backend.narrowed([2, 4, 6], [False, False, False], "high", (0, 10)) == (6, 10)
    assert backend.narrowed([-6, -4, -2], [True, True, True], "low", (0, -10)) == (0, -2)
    with pytest.raises(timing.TimingError):
        backend.narrowed([2, 4, 6], [True, True, True], "high", None)


def test_levels_between_the_rails_read_as_errors_when_not_strict():
    time = np.array([0, 1e-9])
    read = timing.levels_at(time, np.array([VDD / 2, VDD / 2]), [0.5e-9], VDD, strict=False)
    assert read.tolist() == [-1]
    assert timing.word_errors(np.zeros((8, 1), dtype=int), np.full((1, 4), -1), [7], [0])[0] == 4
