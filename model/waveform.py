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


class FrontEnd:
    """The front end as a Wiener-Hammerstein chain.

    Stage 1's output is the linear sum of its own pulse responses, m = sum_k a_k h1(t - t_k), which
    its static curve G1 compresses. Stage 2 filters the compressed signal with its impulse response
    h2 and compresses the result by its curve G2: v = G2(h2 * G1(m)). Both curves come from a DC
    sweep, so they hold the compression of long runs exactly and that of fast edges only
    approximately."""

    def __init__(self, parameters):
        self.middle_times, self.middle = parameters.middle_pulse()
        self.first = np.asarray(parameters.first_stage_curve, dtype=float)
        self.second = np.asarray(parameters.second_stage_curve, dtype=float)
        self.kernel_times, self.kernel = parameters.second_stage_impulse()

    def compress(self, curve, values):
        return np.interp(values, curve[0], curve[1])

    def kernel_on(self, step):
        """Return stage 2's impulse response as weights of a convolution on a grid of step, from its start."""
        first = int(np.floor(self.kernel_times[0] / step))
        last = int(np.ceil(self.kernel_times[-1] / step))
        lags = np.arange(first, last + 1)
        return first, np.interp(lags * step, self.kernel_times, self.kernel, left=0.0, right=0.0) * step

    def periodic(self, pattern, table, samples_per_ui=125):
        """Return the waveform and slope of a pattern sent for ever on table's grid, [bit, phase bin, 2]."""
        period = PERIODS[pattern]
        step = table.ui / samples_per_ui
        size = period * samples_per_ui
        moments = np.arange(size) * step

        # Sum stage 1's pulses around the period and compress them
        middle = np.zeros(size)
        levels = pattern_levels(pattern, np.arange(period))
        reach = int(np.ceil(self.middle_times[-1] / (period * table.ui))) + 1
        for turn in range(-reach, 2):
            for bit, level in enumerate(levels):
                if level:
                    delay = (bit + turn * period) * table.ui
                    middle += level * np.interp(moments - delay, self.middle_times, self.middle, left=0.0, right=0.0)
        middle = self.compress(self.first, middle)

        # Filter by stage 2 around the period and compress
        first, weights = self.kernel_on(step)
        folded = np.zeros(size)
        np.add.at(folded, (first + np.arange(weights.size)) % size, weights)
        output = np.fft.irfft(np.fft.rfft(middle) * np.fft.rfft(folded), size)
        output = self.compress(self.second, output)
        slope = (np.roll(output, -1) - np.roll(output, 1)) / (2 * step)

        # Read both at the table's bins, bit k's cursor at position k
        positions = np.arange(period)[:, None] + np.arange(table.bins)[None, :] / table.bins
        moments = table.cursor + positions * table.ui
        span = period * table.ui
        grid = np.append(np.arange(size) * step, span)
        value = np.interp(moments % span, grid, np.append(output, output[0]))
        slope = np.interp(moments % span, grid, np.append(slope, slope[0]))
        return np.stack([value, slope], axis=-1)

    def sequence(self, levels, starts, step):
        """Return time and the waveform of bits of levels (+-1) sent at starts, on a grid of step.

        The grid runs from the first start to the end of the last pulse, and the line holds the first
        level for long enough before it that the filters start settled."""
        starts = np.asarray(starts, dtype=float)
        levels = np.asarray(levels, dtype=float)
        ui = float(np.mean(np.diff(starts)))
        first, weights = self.kernel_on(step)
        history = int(np.ceil((self.middle_times[-1] + weights.size * step) / ui)) + 1
        starts = np.concatenate([starts[0] - ui * np.arange(history, 0, -1), starts])
        levels = np.concatenate([np.full(history, levels[0]), levels])
        grid = np.arange(starts[0], starts[-1] + self.middle_times[-1] + weights.size * step, step)

        # Stage 1, then stage 2 with the line's past held at its first level
        middle = np.zeros(grid.size)
        for start, level in zip(starts, levels):
            middle += level * np.interp(grid - start, self.middle_times, self.middle, left=0.0, right=0.0)
        middle = self.compress(self.first, middle)
        size = grid.size + weights.size - 1
        filtered = np.fft.irfft(np.fft.rfft(middle, size) * np.fft.rfft(weights, size), size)
        index = np.arange(grid.size) - first
        valid = (index >= 0) & (index < size)
        output = self.compress(self.second, filtered[np.clip(index, 0, size - 1)])
        keep = valid & (grid >= starts[history])
        return grid[keep], output[keep]


def steady_waveform(parameters, table, pattern):
    """Return the periodic waveform and slope of a pattern, through the front end's chain where the
    parameter set holds it, else by the linear pulse response."""
    if parameters.compressed:
        return FrontEnd(parameters).periodic(pattern, table)
    return table.periodic(pattern)
