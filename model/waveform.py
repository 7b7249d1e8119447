"""Waveform at the sampler inputs"""
import numpy as np

from revolvingphase import prbs

PATTERNS = ("idle", "1010", "prbs7")
PERIODS = {"idle": 1, "1010": 2, "prbs7": prbs.PERIOD}
BINS_PER_UI = 1250
PRBS_LEVELS = 2.0 * np.array(prbs.prbs7(prbs.PERIOD)) - 1.0


def pattern_levels(pattern, index):
    """Return the line level (+1, -1, or 0 when idle) of the bits at index since the pattern began."""
    index = np.asarray(index)
    if pattern == "prbs7":
        return PRBS_LEVELS[index % prbs.PERIOD]
    if pattern == "1010":
        return 1.0 - 2.0 * (index % 2)
    if pattern == "idle":
        return np.zeros(index.shape)
    raise ValueError(f"unknown line pattern {pattern!r}; use one of {PATTERNS}")


class Line:
    """Bits on the line, as a list of patterns each starting at a bit index."""

    def __init__(self, history=4):
        self.segments = [(None, "idle")]
        self.history = history

    def switch(self, first_bit, pattern):
        pattern_levels(pattern, np.zeros(1, dtype=int))
        self.segments.append((int(first_bit), pattern))
        del self.segments[:-self.history]

    def levels(self, index):
        """Return the level of each bit index, from the pattern in force when that bit was sent."""
        index = np.asarray(index, dtype=np.int64)
        first, pattern = self.segments[-1]
        if first is None or index.min() >= first:
            return pattern_levels(pattern, index - (first or 0))
        first, pattern = self.segments[0]
        result = pattern_levels(pattern, index - (first or 0))
        for first, pattern in self.segments[1:]:
            result = np.where(index >= first, pattern_levels(pattern, index - first), result)
        return result


class PulseTable:
    """Pulse response on a grid of bit phases, with its slope, for one UI.

    The waveform at a point u (in UI, with bit k's cursor at u = k) is
    v(u) = sum_j a[m - j] h((f + j) UI), where m = floor(u) and f = u - m, and its slope is the same
    sum over h'. The cursor is the peak of the pulse response.
    """

    def __init__(self, times, pulse, ui, bins=BINS_PER_UI):
        times = np.asarray(times, dtype=float)
        pulse = np.asarray(pulse, dtype=float)
        if times.shape != pulse.shape or times.size < 4 or not ui > 0:
            raise ValueError("the pulse response and its times must be equal series, and the UI positive")
        self.ui = ui
        self.bins = bins
        self.cursor = float(times[np.argmax(pulse)])

        # Place taps from the first precursor to the end of the tail
        self.pre = int(np.ceil((self.cursor - times[0]) / ui))
        post = int(np.ceil((times[-1] - self.cursor) / ui))
        self.taps = np.arange(-self.pre, post + 1)
        grid = np.arange(bins)[:, None] / bins + self.taps[None, :]
        moments = self.cursor + grid * ui
        slope = np.gradient(pulse, times)
        self.values = np.interp(moments, times, pulse, left=0.0, right=0.0)
        self.slopes = np.interp(moments, times, slope, left=0.0, right=0.0)
        self.both = np.stack([self.values, self.slopes], axis=-1)

    def evaluate(self, positions, levels):
        """Return the waveform and its slope (V/s) at positions (UI) for a function of bit index to level."""
        bits, phase = self.split(np.asarray(positions, dtype=float))
        history = levels(bits[..., None] - self.taps)
        both = np.einsum("...j,...jk->...k", history, self.both[phase])
        return both[..., 0], both[..., 1]

    def periodic(self, pattern):
        """Return the waveform and slope of a pattern sent for ever, [bit within its period, phase bin, 2]."""
        period = PERIODS[pattern]
        bits = np.arange(period)
        history = pattern_levels(pattern, (bits[:, None] - self.taps[None, :]) % period)
        return np.stack([history @ self.values.T, history @ self.slopes.T], axis=-1)

    def split(self, positions):
        """Return the bit index and phase bin of each position."""
        whole = np.floor(positions * self.bins + 0.5).astype(np.int64)
        return np.divmod(whole, self.bins)
