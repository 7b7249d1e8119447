"""Ring oscillator frequency and code choice."""
import numpy as np

CODES = 256
SPREAD_LIMIT = 0.02


class RingError(ValueError):
    """A waveform or band table that gives no trustworthy figure."""


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise RingError(f"time and signal differ in shape: {time.shape} and {signal.shape}")
    if time.size < 3:
        raise RingError("fewer than three samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise RingError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RingError("time does not increase")
    return time, signal


def crossings(time, signal, level=0.0):
    """Return the interpolated times at which signal rises through level."""
    time, signal = _checked(time, signal)
    above = signal - level
    index = np.where((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = -above[index] / (above[index + 1] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, level=0.0, periods=2):
    """Return the frequency of a periodic waveform from its rising crossings of level.

    Periods that differ from their mean by more than 2 %, or a window whose ends go without a
    crossing for more than 1.5 periods, mark a waveform that is not one clean tone and raise RingError."""
    edges = crossings(time, signal, level)
    if edges.size < periods + 1:
        raise RingError(f"{edges.size} rising crossings, need {periods + 1}")
    spans = np.diff(edges)
    mean = spans.mean()
    if np.max(np.abs(spans - mean)) > SPREAD_LIMIT * mean:
        raise RingError(f"periods spread {np.ptp(spans) / mean:.1%}, not one clean tone")

    # reject a tone that starts late or stops early
    time = np.asarray(time, dtype=float)
    if edges[0] - time[0] > 1.5 * mean or time[-1] - edges[-1] > 1.5 * mean:
        raise RingError("the waveform stops crossing before the end of its window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def segment_frequency(time, positive, negative, start, stop, periods=2):
    """Return the ring frequency within [start, stop] from the difference of a phase and its complement."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    if not start < stop:
        raise RingError(f"empty segment {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise RingError(f"segment {start} to {stop} lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    return frequency(time[inside], positive[inside] - negative[inside], 0.0, periods)


def segment_swing(time, signal, start, stop):
    """Return the peak-to-peak value of one single-ended phase within [start, stop]."""
    time, signal = _checked(time, signal)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise RingError(f"segment {start} to {stop} holds fewer than three samples")
    return float(np.ptp(signal[inside]))


def _bands(table):
    if not table:
        raise RingError("empty band table")
    bands = {}
    for band, points in table.items():
        codes = sorted(points)
        if len(codes) < 2:
            raise RingError(f"band {band} has fewer than two codes")
        if codes[0] != 0 or codes[-1] != CODES - 1:
            raise RingError(f"band {band} does not span codes 0 to {CODES - 1}")
        values = np.array([points[code] for code in codes], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise RingError(f"band {band} holds a frequency that is not positive")
        if np.any(np.diff(values) <= 0):
            raise RingError(f"band {band} does not rise with the DAC code")
        bands[band] = (np.array(codes, dtype=float), values)
    return bands


def band_summary(table):
    """Return the coverage figures of a band table {band: {code: frequency in Hz}}."""
    bands = _bands(table)
    ordered = sorted(bands.items(), key=lambda item: item[1][1][0])
    overlaps = [lower[1][1][-1] - upper[1][1][0] for lower, upper in zip(ordered, ordered[1:])]
    slopes = [np.max(np.diff(values) / np.diff(codes) / values[:-1]) for codes, values in bands.values()]
    return {
        "band_low_ghz": min(values[0] for _, values in bands.values()) / 1e9,
        "band_high_ghz": max(values[-1] for _, values in bands.values()) / 1e9,
        "overlap_mhz": min(overlaps) / 1e6 if overlaps else float("nan"),
        "dac_lsb_pct": 100 * max(slopes),
    }


def choose_code(table, target):
    """Return (band, code, predicted frequency) nearest target.

    Codes are interpolated linearly between the measured points of each band. Of the bands that
    reach target, the one whose code lies nearest mid scale wins, so the integral path keeps room
    either way; if no band reaches it, the nearest end of any band is returned."""
    if not target > 0:
        raise RingError(f"target {target} is not a positive frequency")
    bands = _bands(table)
    reaching = []
    ends = []
    for band, (codes, values) in bands.items():
        if values[0] <= target <= values[-1]:
            code = int(round(float(np.interp(target, values, codes))))
            reaching.append((abs(code - (CODES - 1) / 2), band, code))
        for code, value in ((0, values[0]), (CODES - 1, values[-1])):
            ends.append((abs(value - target), band, code))
    if reaching:
        _, band, code = min(reaching)
    else:
        _, band, code = min(ends)
    codes, values = bands[band]
    return band, code, float(np.interp(code, codes, values))
