"""Setup and hold slack of clocked CMOS cells, and the words of the demultiplexers."""
import numpy as np

from revolvingphase import beat


class TimingError(ValueError):
    """A record that cannot give a slack, a boundary or a word check."""


def crossings(time, values, level):
    """Return every crossing of level, rising or falling, in time order."""
    try:
        both = np.concatenate([beat.crossing_times(time, values, level, rising=True),
                               beat.crossing_times(time, values, level, rising=False)])
    except beat.MeasurementError as failure:
        raise TimingError(str(failure)) from None
    return np.sort(both)


def capture_edges(time, clock, level, rising=True, start=None, stop=None):
    """Return the crossings of a clock pin in one direction between start and stop."""
    try:
        edges = beat.crossing_times(time, clock, level, rising=rising)
    except beat.MeasurementError as failure:
        raise TimingError(str(failure)) from None
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def arrivals(edges, changes, period):
    """Return, for each capture edge, the time since the last data change before it and the time
    to the first change after it, each within one period (nan where the data held)."""
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if edges.size == 0:
        raise TimingError("no capture edges")
    before = np.full(edges.size, np.nan)
    after = np.full(edges.size, np.nan)
    for index, edge in enumerate(edges):
        earlier = changes[(changes <= edge) & (changes > edge - period)]
        later = changes[(changes > edge) & (changes < edge + period)]
        if earlier.size:
            before[index] = edge - earlier[-1]
        if later.size:
            after[index] = later[0] - edge
    return before, after


def worst_slack(before, after, setup, hold):
    """Return the worst setup and hold slack over capture edges, failing when a side saw no change."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if not np.any(np.isfinite(before)):
        raise TimingError("the data never changed before a capture edge, so setup is undecided")
    if not np.any(np.isfinite(after)):
        raise TimingError("the data never changed after a capture edge, so hold is undecided")
    return float(np.nanmin(before) - setup), float(np.nanmin(after) - hold)


def boundary(offsets, passed, passing_side):
    """Return (last failing, first passing) offsets of a sweep whose result changes once.

    passing_side is "high" when large offsets pass (a hold sweep in time after the edge, or a setup
    sweep in time before it) and "low" when small ones do. A sweep that never changes, or changes
    more than once, has no single boundary and fails."""
    offsets = np.asarray(offsets, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if offsets.size != passed.size or offsets.size < 2:
        raise TimingError("a sweep needs at least two points, each with a result")
    if passing_side not in ("high", "low"):
        raise TimingError(f"unknown passing side {passing_side!r}")
    order = np.argsort(offsets)
    offsets, passed = offsets[order], passed[order]
    if passing_side == "low":
        offsets, passed = offsets[::-1], passed[::-1]
    if passed.all() or not passed.any():
        raise TimingError("the sweep does not bracket the boundary: every point "
                          + ("passed" if passed.all() else "failed"))
    first = int(np.argmax(passed))
    if not passed[first:].all():
        raise TimingError("the sweep passes and fails more than once")
    return float(offsets[first - 1]), float(offsets[first])


def levels_at(time, values, instants, vdd, strict=True):
    """Return the logic levels of a CMOS node at instants.

    A level between 30 and 70 % of vdd fails, or with strict False reads as -1, which matches no bit."""
    try:
        read = beat.sample_bits(time, values, instants, 0.3 * vdd, 0.7 * vdd)
    except beat.MeasurementError as failure:
        raise TimingError(str(failure)) from None
    if strict and any(level is None for level in read):
        raise TimingError("a node sits between the logic levels at a sampling instant")
    return np.array([-1 if level is None else level for level in read], dtype=int)


def divider_errors(c2_edges, clk1g_edges):
    """Return how many clk1g periods did not span exactly four rising edges of c2."""
    c2_edges = np.asarray(c2_edges, dtype=float)
    clk1g_edges = np.asarray(clk1g_edges, dtype=float)
    if clk1g_edges.size < 2:
        raise TimingError("clk1g rose fewer than twice")
    counts = [np.count_nonzero((c2_edges > first) & (c2_edges <= second))
              for first, second in zip(clk1g_edges[:-1], clk1g_edges[1:])]
    return sum(count != 4 for count in counts), len(counts)


def word_errors(expected, received, last_cycles, offsets):
    """Return the fewest mismatches of received words against expected bits over a common latency.

    expected holds one row of stream bits per c2 cycle. received holds one row per word, and
    received[w][4 * j + k] must equal expected[last_cycles[w] - offset - 3 + j][k], so j = 0 is the
    oldest cycle. Returns (errors, bits, offset)."""
    expected = np.asarray(expected, dtype=int)
    received = np.asarray(received, dtype=int)
    last_cycles = np.asarray(last_cycles, dtype=int)
    if received.ndim != 2 or expected.ndim != 2 or received.shape[0] != last_cycles.size:
        raise TimingError("one row of received bits is needed for every word")
    streams = expected.shape[1]
    if received.shape[1] != 4 * streams:
        raise TimingError(f"words of {received.shape[1]} bits do not hold four cycles of {streams} streams")
    best = None
    for offset in offsets:
        first = last_cycles - offset - 3
        usable = (first >= 0) & (last_cycles - offset < expected.shape[0])
        if not usable.any():
            continue
        errors = 0
        for word, start in zip(received[usable], first[usable]):
            errors += int(np.count_nonzero(word != expected[start:start + 4].reshape(-1)))
        bits = int(usable.sum()) * received.shape[1]
        if best is None or (errors, -bits) < (best[0], -best[1]):
            best = (errors, bits, int(offset))
    if best is None:
        raise TimingError("no latency leaves a whole word to compare")
    return best
