"""Received bits against those sent."""
import numpy as np
import pytest

from revolvingphase import bits, prbs

VDD = 0.7


def sent_pattern(flush=40):
    return prbs.preamble(160) + prbs.prbs7(127 + flush), 160


def table_from_stream(stream, vdd=VDD, period=1e-9, points_per_word=40):
    """Return a lane table whose data are valid only around the falling edge of clk1g."""
    stream = np.asarray(stream)
    words = stream.reshape(-1, 16)
    time = np.arange(words.shape[0] * points_per_word) * (period / points_per_word)
    word_index = np.minimum(time // period, words.shape[0] - 1).astype(int)
    phase = (time % period) / period
    table = {"time": time, "clk1g": np.where((phase > 0.05) & (phase < 0.55), vdd, 0.0)}
    valid = (phase > 0.3) & (phase < 0.8)
    for column in range(16):
        value = words[word_index, column]
        table[f"data{column}"] = np.where(valid, value, 1 - value) * vdd
    return table


def test_falling_edges_are_interpolated():
    print("finding falling edges of a triangle clock", flush=True)
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-10
    clock = np.array([0, 0.7, 0, 0.7, 0.35, 0.0])
    edges = bits.falling_edges(time, clock, 0.35)
    assert np.allclose(edges * 1e12, [150, 400], rtol=0, atol=1e-6)


def test_exact_alignment_at_known_offset():
    print("aligning a clean stream shifted by 37 bits", flush=True)
    sent, first = sent_pattern()
    received = np.array(sent[37:37 + 288])
    result = bits.align(received, sent, first)
    assert result.offset == 37
    assert result.errors == 0 and result.exact
    assert result.bits == 37 + 288 - 160


def test_planted_errors_are_counted_in_prbs_part_only():
    print("planting 3 PRBS errors and 2 preamble errors", flush=True)
    sent, first = sent_pattern()
    received = np.array(sent[12:], dtype=int)
    for index in (150, 151, 200, 250, 260):
        received[index - 12] ^= 1
    result = bits.align(received, sent, first)
    assert (result.offset, result.errors, result.bits) == (12, 3, len(sent) - first)
    assert not result.exact


def test_word_order_and_sampling_at_falling_edge():
    print("sampling words built from a stream with data0 first", flush=True)
    sent, first = sent_pattern(flush=49)
    stream = np.array(sent[3:3 + 16 * 20])
    table = table_from_stream(stream)
    words = bits.sample_words(table, VDD)
    assert words.shape == (20, 16)
    assert np.array_equal(bits.serialise(words), stream)
    result = bits.compare(table, VDD, sent, first)
    assert (result.offset, result.errors) == (3, 0)


def test_reversed_word_order_fails_to_match():
    print("checking that a word written data15 first does not align", flush=True)
    sent, first = sent_pattern(flush=49)
    stream = np.array(sent[3:3 + 16 * 20]).reshape(-1, 16)[:, ::-1].reshape(-1)
    result = bits.compare(table_from_stream(stream), VDD, sent, first)
    assert result.errors > 20


def test_inverted_stream_is_not_matched_by_polarity():
    print("checking an inverted stream", flush=True)
    sent, first = sent_pattern()
    received = 1 - np.array(sent[20:])
    result = bits.align(received, sent, first)
    assert result.errors > 40


def test_lowest_error_offset_wins_in_either_order():
    print("comparing two candidate offsets in both orders", flush=True)
    sent, first = sent_pattern(flush=200)
    received = np.array(sent[:], dtype=int)
    received[300] ^= 1
    assert bits.align(received, sent, first).offset == 0
    shifted = np.array(sent[5:], dtype=int)
    shifted[300] ^= 1
    shifted[301] ^= 1
    result = bits.align(shifted, sent, first)
    assert (result.offset, result.errors) == (5, 2)


def test_short_prbs_part_fails():
    print("checking a stream with 126 PRBS bits", flush=True)
    sent, first = sent_pattern()
    with pytest.raises(ValueError):
        bits.align(np.array(sent[:first + 126]), sent[:first + 126], first)
    with pytest.raises(ValueError):
        bits.align(np.array(sent[first:first + 126]), sent, first)

    # A clean stream that stops one bit short aligns only at wrong offsets
    period = sent[:first + 127]
    result = bits.align(np.array(period[:-1]), period, first)
    assert result.offset != 0 and result.errors > 40


@pytest.mark.parametrize("pattern", [[1], [0], [1, 0], [1, 1, 0, 0], [1, 1, 1, 0, 0]])
def test_stuck_or_periodic_stream_fails(pattern):
    print(f"checking a stream repeating {pattern}", flush=True)
    sent, first = sent_pattern()
    received = np.resize(pattern, 300)
    with pytest.raises(ValueError):
        bits.align(received, sent, first)


def test_garbled_tables_fail():
    print("checking empty, NaN and missing columns", flush=True)
    sent, first = sent_pattern(flush=49)
    table = table_from_stream(np.array(sent[:16 * 20]))
    with pytest.raises(ValueError):
        bits.compare({}, VDD, sent, first)
    missing = dict(table)
    del missing["data7"]
    with pytest.raises(ValueError):
        bits.compare(missing, VDD, sent, first)
    broken = dict(table)
    broken["data3"] = table["data3"].copy()
    broken["data3"][5] = np.nan
    with pytest.raises(ValueError):
        bits.compare(broken, VDD, sent, first)
    flat = dict(table)
    flat["clk1g"] = np.zeros_like(table["clk1g"])
    with pytest.raises(ValueError):
        bits.compare(flat, VDD, sent, first)
    with pytest.raises(ValueError):
        bits.align([0, 1, 2] * 100, sent, first)
