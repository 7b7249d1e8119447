"""Beat-frequency sampler measurements."""
import math

import numpy as np


class MeasurementError(ValueError):
    """A record that cannot give a figure: missing, garbled or without the expected beat."""


class CutWindow(MeasurementError):
    """A record whose failures reach its guard, so a longer record may still hold the window."""


def crossing_times(time, values, level, rising=True):
    """Return the interpolated times at which values cross level in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be one-dimensional records of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_bits(time, values, instants, low, high):
    """Read a CMOS output at given instants: 1 above high, 0 below low, None between them."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be one-dimensional records of equal length")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(time))):
        raise MeasurementError("record holds a value that is not finite")
    if not low < high:
        raise MeasurementError("the low threshold must lie below the high one")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    if instants.size == 0:
        raise MeasurementError("no sampling instants")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    levels = np.interp(instants, time, values)
    return [1 if level > high else 0 if level < low else None for level in levels]


def _check_bits(bits):
    for bit in bits:
        if bit is not None and bit not in (0, 1):
            raise MeasurementError(f"sample {bit!r} is neither 0, 1 nor undecided")


def failed_transitions(bits, start, stop):
    """Return the cycles k in (start, stop) whose output did not change from cycle k - 1."""
    return [k for k in range(start + 1, stop)
            if bits[k] is None or bits[k - 1] is None or bits[k] == bits[k - 1]]


def beat_windows(bits, cycles_per_record, records, guard=None, widest=None):
    """Return the error window of each record, in clock cycles.

    A 1010 pattern at fCK/2 + df makes the sampler's output alternate, and once a beat the
    data edge passes the sampling instant and the alternation slips by one bit. Each record holds
    one such passing: a whole beat, or the part of a beat around it. The window is the span from
    the first to the last failed transition in the record, so an ideal sampler, which fails
    exactly one transition, gives zero. No failure may lie within guard cycles of either end
    (default an eighth of the record), and no window may be wider than widest (default a quarter).
    """
    return [last - first for first, last in window_bounds(bits, cycles_per_record, records, guard, widest)]


def window_bounds(bits, cycles_per_record, records, guard=None, widest=None):
    """Return the first and last failed transition of each record, counted from the record's start.

    The records are read and checked as in beat_windows."""
    if cycles_per_record < 16 or records < 1:
        raise MeasurementError("a record needs at least 16 cycles, and there must be one record or more")
    guard = cycles_per_record // 8 if guard is None else guard
    widest = cycles_per_record // 4 if widest is None else widest
    if guard < 1 or widest < 0 or 2 * guard + widest >= cycles_per_record:
        raise MeasurementError(f"a guard of {guard} and a window of {widest} cycles do not fit "
                               f"a record of {cycles_per_record}")
    bits = list(bits)
    if len(bits) != cycles_per_record * records:
        raise MeasurementError(f"expected {cycles_per_record * records} samples, read {len(bits)}")
    _check_bits(bits)
    bounds = []
    for record in range(records):
        start = record * cycles_per_record
        stop = start + cycles_per_record
        failures = failed_transitions(bits, start, stop)
        if not failures:
            raise MeasurementError(f"record {record}: the output never slips, so the data is not beating")
        first, last = failures[0], failures[-1]
        if first - start < guard or stop - last < guard:
            raise CutWindow(f"record {record}: errors reach its edge, so the window is cut")
        if last - first > widest:
            raise MeasurementError(f"record {record}: errors spread over {last - first} cycles, not one window")
        head, tail = bits[start], bits[stop - 1]
        if head is None or tail is None:
            raise MeasurementError(f"record {record}: undecided output outside the window")
        if (head ^ (start & 1)) == (tail ^ ((stop - 1) & 1)):
            raise MeasurementError(f"record {record}: the alternation did not slip by one bit")
        bounds.append((first - start, last - start))
    return bounds


def passing_window(records, guard, widest):
    """Return the first and last cycle, over several passings of one data edge, at which a decision fails.

    Each record holds one passing, and cycle k of every record puts the data edge at the same slip,
    so the records line up as the passings of many beats do in a beat measurement on silicon. A
    cycle fails in a record where its decision repeats the one before or is undecided. The noisy
    window is the span from the first to the last cycle that fails in any record, which is the span
    of slip over which the decisions are not all right. Every record is checked as in beat_windows."""
    records = [list(record) for record in records]
    if not records:
        raise MeasurementError("no passings to read")
    length = len(records[0])
    if any(len(record) != length for record in records):
        raise MeasurementError("the passings are records of different lengths")
    bounds = window_bounds([bit for record in records for bit in record], length, len(records), guard, widest)
    first = min(start for start, _ in bounds)
    last = max(stop for _, stop in bounds)
    if last - first > widest:
        raise MeasurementError(f"failures over the passings spread over {last - first} cycles, not one window")
    return first, last


def slip_position(bits, positions):
    """Return the data edge's position at the slip of a coarse beat record.

    positions holds, for each decision, where the data edge lies against the clock's crossing, and it
    must move by the same step every cycle. The slip is the run of failed transitions where the edge
    passes the sampling instant. The edge passed it between the decision before that run and the run's
    last decision, so the result is the middle of those two positions. A record that does not slip
    once, or slips within two decisions of either end, gives no position."""
    bits = list(bits)
    positions = np.asarray(positions, dtype=float)
    if positions.ndim != 1 or len(bits) != positions.size or positions.size < 4:
        raise MeasurementError("bits and positions must be records of equal length, four or more")
    if not np.all(np.isfinite(positions)):
        raise MeasurementError("a position is not a finite number")
    steps = np.diff(positions)
    if not np.allclose(steps, steps[0], rtol=1e-6, atol=0) or steps[0] == 0:
        raise MeasurementError("the data edge must move by the same step every cycle")
    _check_bits(bits)
    if bits[0] is None or bits[-1] is None:
        raise MeasurementError("undecided output at an end of the record")
    failures = failed_transitions(bits, 0, len(bits))
    if not failures:
        raise MeasurementError("the output never slips, so the edge did not pass the sampling instant")
    if failures[0] < 3 or failures[-1] > len(bits) - 3:
        raise MeasurementError("the slip lies at an end of the record")
    if failures[-1] - failures[0] > 2:
        raise MeasurementError(f"failures spread over {failures[-1] - failures[0]} cycles, not one slip")
    return float(positions[failures[0] - 1] + positions[failures[-1]]) / 2


def setup_hold(window_cycles, fck, df):
    """Setup plus hold in seconds from a window of cycles: (1/fCK) (2 df) dt."""
    if fck <= 0 or df <= 0 or window_cycles < 0:
        raise MeasurementError("clock, offset frequency and window must be positive")
    return 2 * df * (window_cycles / fck) / fck


def phase_margin(window_cycles, fck, df):
    """Phase margin in degrees: 360 (1 - 2 df dt)."""
    if fck <= 0 or df <= 0 or window_cycles < 0:
        raise MeasurementError("clock, offset frequency and window must be positive")
    return 360.0 * (1 - 2 * df * window_cycles / fck)


def ambiguity_width(offsets, correct, swing):
    """Decision ambiguity width: swing less the span of DC offsets that decide correctly.

    The passing span is the contiguous run of correct points around zero offset. Both of its
    ends must be found inside the sweep.
    """
    offsets = np.asarray(offsets, dtype=float)
    correct = np.asarray(correct)
    if offsets.ndim != 1 or offsets.shape != correct.shape or offsets.size < 3:
        raise MeasurementError("offsets and results must be records of equal length, three or more")
    if not np.all(np.isfinite(offsets)) or not (swing > 0 and math.isfinite(swing)):
        raise MeasurementError("offset or swing is not a finite number")
    if correct.dtype != bool:
        raise MeasurementError("results must be true or false")
    order = np.argsort(offsets, kind="stable")
    offsets, correct = offsets[order], correct[order]
    centre = int(np.argmin(np.abs(offsets)))
    if not correct[centre]:
        raise MeasurementError("the sampler is wrong at zero offset")
    low = centre
    while low > 0 and correct[low - 1]:
        low -= 1
    high = centre
    while high < offsets.size - 1 and correct[high + 1]:
        high += 1
    if low == 0 or high == offsets.size - 1:
        raise MeasurementError("the passing span reaches the end of the sweep")
    return swing - (offsets[high] - offsets[low])


def clock_offset(time, positive, negative, edges, period):
    """Return the mean delay of the rising crossings of positive - negative after the given edges, and its spread.

    Every edge must be followed, within half a period before the next edge, by exactly one
    rising crossing. The delay of each is taken modulo the period, so a clock path longer than
    a cycle gives its delay less whole periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("need two edges or more")
    if not (period > 0 and math.isfinite(period)):
        raise MeasurementError("period must be a positive number")
    if not np.allclose(np.diff(edges), period, rtol=1e-6, atol=0):
        raise MeasurementError("edges must lie one period apart")
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    crossings = crossing_times(time, difference, 0.0, rising=True)
    if edges[0] - period / 2 < time[0] or edges[-1] + period > time[-1]:
        raise MeasurementError("an edge lies too close to an end of the record")
    lags = []
    for edge in edges:
        found = crossings[(crossings >= edge - period / 2) & (crossings < edge + period / 2)]
        if found.size != 1:
            raise MeasurementError(f"{found.size} rising crossings within half a period of the edge at {edge:.4g} s")
        lags.append(found[0] - edge)
    lags = np.array(lags)
    return float(np.mean(lags)) % period, float(np.ptp(lags))
