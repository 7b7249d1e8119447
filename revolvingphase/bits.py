"""Received bits against those sent."""
from dataclasses import dataclass

import numpy as np

WIDTH = 16
SHORTEST_PERIOD = 8


@dataclass(frozen=True)
class Alignment:
    errors: int
    bits: int
    offset: int
    exact: bool


def _column(table, name):
    if name not in table:
        raise ValueError(f"the table holds no vector {name}")
    values = np.asarray(table[name], dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"vector {name} is not a finite 1-D series")
    return values


def falling_edges(time, clock, threshold):
    """Return the times at which clock falls through threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.shape != clock.shape or time.size < 2:
        raise ValueError("clock and time must be equal series of at least two points")
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[index] - threshold) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(table, vdd, prefix="data", clock="clk1g", width=WIDTH):
    """Return one row of bits per falling edge of clock, columns prefix0 .. prefix15."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd} must be positive")
    time = _column(table, "time")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must hold at least two points and never decrease")

    # Find the capture edges
    edges = falling_edges(time, _column(table, clock), vdd / 2)
    if edges.size == 0:
        raise ValueError(f"{clock} never falls through {vdd / 2:.3f} V")

    # Sample every output at those edges
    columns = [np.interp(edges, time, _column(table, f"{prefix}{bit}")) for bit in range(width)]
    return (np.stack(columns, axis=1) > vdd / 2).astype(int)


def serialise(words):
    """Return the serial stream of words whose column index is the serial order."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[0] == 0:
        raise ValueError("no words to serialise")
    return words.reshape(-1)


def check_stream(bits, shortest=SHORTEST_PERIOD):
    """Fail on a stream that repeats with a period of shortest bits or less."""
    bits = np.asarray(bits)
    if bits.size <= 2 * shortest:
        raise ValueError(f"a stream of {bits.size} bits is too short to check")
    for period in range(1, shortest + 1):
        if np.array_equal(bits[period:], bits[:-period]):
            raise ValueError(f"the stream repeats every {period} bits, so any alignment would be trivial")


def align(received, sent, prbs_first, minimum=127):
    """Return the alignment of received with the PRBS part of sent (from index prbs_first on).

    received[i] is compared with sent[i + offset] wherever that index lies in the PRBS part.
    An offset with no error wins, else the lowest error rate, then the longest overlap.
    Polarity is never inverted.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if received.ndim != 1 or sent.ndim != 1:
        raise ValueError("received and sent must be 1-D bit lists")
    if not (np.isin(received, (0, 1)).all() and np.isin(sent, (0, 1)).all()):
        raise ValueError("bits must be 0 or 1")
    if not 0 <= prbs_first < sent.size:
        raise ValueError(f"PRBS start {prbs_first} lies outside the {sent.size} bits sent")
    if received.size < minimum or sent.size - prbs_first < minimum:
        raise ValueError(f"fewer than {minimum} bits to compare")
    check_stream(sent[prbs_first:])

    # Score every offset that overlaps at least minimum PRBS bits
    best = None
    for offset in range(prbs_first - received.size + 1, sent.size):
        low = max(0, prbs_first - offset)
        high = min(received.size, sent.size - offset)
        count = high - low
        if count < minimum:
            continue
        errors = int(np.count_nonzero(received[low:high] != sent[low + offset:high + offset]))
        key = (errors / count, -count, offset)
        if best is None or key < best[0]:
            best = (key, errors, count, offset, low, high)
    if best is None:
        raise ValueError(f"no alignment overlaps {minimum} PRBS bits")

    # Reject a trivial stream in the compared window
    _, errors, count, offset, low, high = best
    check_stream(received[low:high])
    return Alignment(errors=errors, bits=count, offset=offset, exact=errors == 0)


def compare(table, vdd, sent, prbs_first, minimum=127):
    """Sample data0 .. data15 on the falling edges of clk1g and align them with sent."""
    stream = serialise(sample_words(table, vdd))
    return align(stream, sent, prbs_first, minimum)
