"""Ring oscillator frequency, band table figures and code choice."""
import re
from pathlib import Path

import numpy as np

SPREAD_LIMIT = 0.02
PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "revolvingphase_pkg.sv"
DAC_BITS_LINE = re.compile(r"^\s*localparam\s+int\s+DAC_BITS\s*=\s*(\d+)\s*;", re.MULTILINE)


class RingError(ValueError):
    """A waveform or band table that gives no trustworthy figure."""


def dac_bits(path=PACKAGE):
    """Return N from the one `localparam int DAC_BITS = N;` line of the logic's package."""
    path = Path(path)
    if not path.exists():
        raise RingError(f"no package file {path}")
    found = DAC_BITS_LINE.findall(path.read_text())
    if len(found) != 1:
        raise RingError(f"{path.name} holds {len(found)} DAC_BITS lines, not one")
    bits = int(found[0])
    if not 8 <= bits <= 10:
        raise RingError(f"DAC_BITS = {bits} lies outside 8 to 10")
    return bits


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


def _inside(time, start, stop):
    if not start < stop:
        raise RingError(f"empty segment {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise RingError(f"segment {start} to {stop} lies outside the waveform")
    return (time >= start) & (time <= stop)


def segment_frequency(time, positive, negative, start, stop, periods=2):
    """Return the ring frequency within [start, stop] from the difference of a phase and its complement."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    inside = _inside(time, start, stop)
    return frequency(time[inside], positive[inside] - negative[inside], 0.0, periods)


def segment_swing(time, signal, start, stop):
    """Return the peak-to-peak value of one single-ended phase within [start, stop]."""
    time, signal = _checked(time, signal)
    inside = _inside(time, start, stop)
    if inside.sum() < 3:
        raise RingError(f"segment {start} to {stop} holds fewer than three samples")
    return float(np.ptp(signal[inside]))


def rise_time(time, positive, negative, start, stop, low=0.2, high=0.8):
    """Return the mean low-to-high rise time of positive - negative within [start, stop].

    The levels are fractions of the differential swing in the window; every rising edge that
    passes both levels inside the window counts."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    inside = _inside(time, start, stop)
    difference = positive[inside] - negative[inside]
    bottom, top = difference.min(), difference.max()
    if not top - bottom > 0:
        raise RingError("flat clock in its window")
    first = crossings(time[inside], difference, bottom + low * (top - bottom))
    second = crossings(time[inside], difference, bottom + high * (top - bottom))
    rises = []
    for edge in first:
        later = second[second > edge]
        if later.size and (not rises or edge > rises[-1][1]):
            rises.append((edge, later[0]))
    if len(rises) < 2:
        raise RingError(f"{len(rises)} rising edges in the window, need 2")
    return float(np.mean([end - begin for begin, end in rises]))


def phase_errors(time, phases, start, stop):
    """Return each phase's rising crossing time error against k x T/8 after phase 0, in seconds.

    phases lists eight single-ended waveforms in order; each is crossed at the mean common mode
    of all eight in the window, and the frequency comes from phase 0 against phase 4."""
    if len(phases) != 8:
        raise RingError(f"{len(phases)} phases, need 8")
    time = np.asarray(time, dtype=float)
    inside = _inside(time, start, stop)
    waves = [np.asarray(_checked(time, phase)[1])[inside] for phase in phases]
    period = 1 / frequency(time[inside], waves[0] - waves[4], 0.0, periods=1)
    common = float(np.mean([wave.mean() for wave in waves]))
    first = crossings(time[inside], waves[0], common)
    if first.size < 1:
        raise RingError("phase 0 never rises in its window")
    errors = []
    for k, wave in enumerate(waves):
        edges = crossings(time[inside], wave, common)
        if edges.size < 1:
            raise RingError(f"phase {k} never rises in its window")
        lag = (edges - first[0]) % period
        wrapped = (lag - k * period / 8 + period / 2) % period - period / 2
        errors.append(float(wrapped[np.argmin(np.abs(wrapped))]))
    return np.array(errors)


def _bands(table):
    if not table:
        raise RingError("empty band table")
    bands = {}
    ends = None
    for band, points in table.items():
        codes = sorted(points)
        if len(codes) < 2:
            raise RingError(f"band {band} has fewer than two codes")
        if ends is None:
            ends = (codes[0], codes[-1])
        if codes[0] != 0 or (codes[0], codes[-1]) != ends:
            raise RingError(f"band {band} spans codes {codes[0]} to {codes[-1]}, not 0 to {ends[1]}")
        values = np.array([points[code] for code in codes], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise RingError(f"band {band} holds a frequency that is not positive")
        if np.any(np.diff(values) <= 0):
            raise RingError(f"band {band} does not rise with the DAC code")
        bands[band] = (np.array(codes, dtype=float), values)
    return bands


def band_summary(table):
    """Return the coverage and DAC figures of a band table {band: {code: frequency in Hz}}.

    Every band must hold code 0 and the same top code. The LSB is the largest step of any band
    between two of its measured codes, as a share of the lower frequency, and the span of a band
    is its range over the mean of its two ends."""
    bands = _bands(table)
    ordered = sorted(bands.items(), key=lambda item: item[1][1][0])
    overlaps = [lower[1][1][-1] - upper[1][1][0] for lower, upper in zip(ordered, ordered[1:])]
    slopes = [np.max(np.diff(values) / np.diff(codes) / values[:-1]) for codes, values in bands.values()]
    spans = [(values[-1] - values[0]) / ((values[-1] + values[0]) / 2) for _, values in bands.values()]
    return {
        "band_low_ghz": min(values[0] for _, values in bands.values()) / 1e9,
        "band_high_ghz": max(values[-1] for _, values in bands.values()) / 1e9,
        "overlap_mhz": min(overlaps) / 1e6 if overlaps else float("nan"),
        "dac_lsb_pct": 100 * max(slopes),
        "dac_span_pct": 100 * min(spans),
    }


def band_step(table):
    """Return the largest step between bands adjacent in frequency, as a share of the lower one's mean."""
    bands = _bands(table)
    middles = sorted(float(np.mean(values[[0, -1]])) for _, values in bands.values())
    if len(middles) < 2:
        raise RingError("one band has no step")
    return max(upper / lower - 1 for lower, upper in zip(middles, middles[1:]))


def exponent(frequencies, currents):
    """Return the power of the DAC current that frequency follows, from two (frequency, current) ends."""
    frequencies = np.asarray(frequencies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if frequencies.shape != (2,) or currents.shape != (2,):
        raise RingError("the slope needs two frequencies and two currents")
    if np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0) or np.any(currents <= 0):
        raise RingError("a slope end is not positive")
    if currents[1] == currents[0] or frequencies[1] == frequencies[0]:
        raise RingError("the slope ends do not differ")
    return float(np.log(frequencies[1] / frequencies[0]) / np.log(currents[1] / currents[0]))


def drift(points):
    """Return the largest change between any two frequencies of points, as a share of the lower."""
    values = np.array(list(points), dtype=float)
    if values.size < 2:
        raise RingError("drift needs two frequencies or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RingError("a drift point is not a positive frequency")
    return float(values.max() / values.min() - 1)


def choose_code(table, target):
    """Return (band, code, predicted frequency) nearest target.

    Codes are interpolated linearly between the measured points of each band. Of the bands that
    reach target, the one whose code lies nearest mid scale wins, so the integral path keeps room
    either way; if no band reaches it, the nearest end of any band is returned."""
    if not target > 0:
        raise RingError(f"target {target} is not a positive frequency")
    bands = _bands(table)
    top = int(next(iter(bands.values()))[0][-1])
    reaching = []
    ends = []
    for band, (codes, values) in bands.items():
        if values[0] <= target <= values[-1]:
            code = int(round(float(np.interp(target, values, codes))))
            reaching.append((abs(code - top / 2), band, code))
        for code, value in ((0, values[0]), (top, values[-1])):
            ends.append((abs(value - target), band, code))
    if reaching:
        _, band, code = min(reaching)
    else:
        _, band, code = min(ends)
    codes, values = bands[band]
    return band, code, float(np.interp(code, codes, values))


def pushing(nominal, plus, minus, step_mv):
    """Return the up and down supply slopes, in % a millivolt, from three frequencies at fixed codes.

    plus and minus are taken step_mv above and below the supply of nominal. The up slope is the
    change from nominal to plus, the down slope from minus to nominal, each over nominal."""
    values = np.array([nominal, plus, minus], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RingError("a pushing point is not a positive frequency")
    if not (np.isfinite(step_mv) and step_mv > 0):
        raise RingError(f"supply step {step_mv} mV is not positive")
    up = 100 * (plus - nominal) / nominal / step_mv
    down = 100 * (nominal - minus) / nominal / step_mv
    return float(up), float(down)


def worst(values):
    """Return the value of largest magnitude, keeping its sign."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise RingError("no finite value to pick the worst of")
    return max(values, key=abs)


def period_record(time, positive, negative, start, stop):
    """Return the middle times and lengths of every whole period of positive - negative within [start, stop]."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    inside = _inside(time, start, stop)
    edges = crossings(time[inside], positive[inside] - negative[inside])
    if edges.size < 3:
        raise RingError(f"{edges.size} rising crossings in the record, need 3")
    spans = np.diff(edges)
    typical = np.median(spans)
    if edges[0] - start > 1.5 * typical or stop - edges[-1] > 1.5 * typical or spans.max() > 1.5 * typical:
        raise RingError("the ring stops crossing within its record")
    return (edges[1:] + edges[:-1]) / 2, spans


def ripple_transfer(time, positive, negative, start, stop, ripple, amplitude_mv):
    """Return the frequency modulation of a ring by a supply ripple, in % a millivolt, with its sign.

    The ripple is amplitude_mv x sin(2 pi ripple t). The record is cut to whole ripple periods from
    start, and the frequency of each period is fitted by a constant, a slope, and the ripple's sine
    and cosine. The magnitude of the sine and cosine terms is the modulation; its sign is that of the
    sine term, so a ring that slows as the supply rises reads negative."""
    if not (np.isfinite(ripple) and ripple > 0):
        raise RingError(f"ripple frequency {ripple} is not positive")
    if not (np.isfinite(amplitude_mv) and amplitude_mv > 0):
        raise RingError(f"ripple amplitude {amplitude_mv} mV is not positive")
    whole = np.floor((stop - start) * ripple + 1e-9)
    if whole < 1:
        raise RingError(f"record of {stop - start:.3g} s holds no whole ripple period")
    middles, periods = period_record(time, positive, negative, start, start + whole / ripple)
    if middles.size < 8 * whole:
        raise RingError(f"{middles.size} ring periods over {whole:.0f} ripple periods, too few to demodulate")
    frequency = 1 / periods
    spread = np.max(np.abs(frequency / np.median(frequency) - 1))
    if spread > 0.2:
        raise RingError(f"ring periods spread {spread:.1%}, not one modulated tone")
    angle = 2 * np.pi * ripple * middles
    centred = (middles - middles.mean()) / (middles.max() - middles.min())
    basis = np.column_stack([np.ones_like(middles), centred, np.sin(angle), np.cos(angle)])
    fit, *_ = np.linalg.lstsq(basis, frequency, rcond=None)
    depth = float(np.hypot(fit[2], fit[3])) / fit[0]
    sign = 1.0 if fit[2] >= 0 else -1.0
    return sign * 100 * depth / amplitude_mv


def code_step_kick(time, positive, negative, start, step, settle, stop):
    """Return the frequency change and the phase kick of a code step at time step.

    The old line runs through the crossings between start and step, the new period comes from the
    crossings between step + settle and stop. The kick is the mean departure of those late crossings
    from the line that leaves the old line at the step with the new period, in seconds (late is
    positive), so a step that only changes the frequency reads zero."""
    time, positive = _checked(time, positive)
    _, negative = _checked(time, negative)
    if not start < step < step + settle < stop:
        raise RingError(f"code step at {step} does not lie inside {start} to {stop} with {settle} to settle")
    inside = _inside(time, start, stop)
    edges = crossings(time[inside], positive[inside] - negative[inside])
    early = edges < step
    late = edges >= step + settle
    if early.sum() < 3 or late.sum() < 3:
        raise RingError(f"{early.sum()} crossings before the step and {late.sum()} after it settles, need 3 each")
    spans = np.diff(edges)
    if np.max(np.abs(spans / np.median(spans) - 1)) > 0.2:
        raise RingError("the ring's periods around the step spread over 20 %, not one tone")
    index = np.arange(edges.size)
    old_period, old_offset = np.polyfit(index[early], edges[early], 1)
    new_period = np.polyfit(index[late], edges[late], 1)[0]
    at_step = (step - old_offset) / old_period
    ideal = step + (index[late] - at_step) * new_period
    return float(old_period / new_period - 1), float(np.mean(edges[late] - ideal))
