"""Ring noise sizing and random walk."""
import math
import re
from pathlib import Path

import numpy as np

WHITE_TOP = 1e9
MIN_POINTS = 8
FIT_HALF_CYCLES = 3
SHOWN_CYCLES = (0.5, 1, 2, 4, 8, 16, 32)
MIN_CYCLES = 8
SPACING_LIMIT = 0.2


class WalkError(ValueError):
    """A noise listing or edge record that gives no trustworthy figure."""


# noise listing and sizing

def read_listing(path):
    """Return (frequency, density) from a wrdata listing of one .noise output spectrum.

    The density is the amplitude density of the listed output, here A/sqrt(Hz) read through a
    1 ohm current-controlled source."""
    path = Path(path)
    if not path.exists():
        raise WalkError(f"no noise listing {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WalkError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from None
        if len(values) != 2:
            raise WalkError(f"{path.name} line {number} holds {len(values)} columns, not 2")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise WalkError(f"{path.name} holds {len(rows)} points, need {MIN_POINTS}")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def size_noise(frequency, density, top=WHITE_TOP):
    """Return the white level (A^2/Hz), flicker coefficient (A^2) and 1/f corner (Hz) of a density.

    The power density below top is fitted as white + flicker / f by least squares on the log
    scale, so each decade weighs the same."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise WalkError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise WalkError("the noise listing holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise WalkError("the noise listing's frequencies are not positive and rising")
    if np.any(density <= 0):
        raise WalkError("the noise listing holds a density that is not positive")
    inside = frequency <= top
    if inside.sum() < MIN_POINTS:
        raise WalkError(f"{inside.sum()} points at or below {top:.3g} Hz, need {MIN_POINTS}")
    power = density[inside] ** 2
    basis = np.column_stack([np.ones(inside.sum()), 1 / frequency[inside]]) / power[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones(inside.sum()), rcond=None)[0]
    if not white > 0:
        raise WalkError(f"the fitted white level {white:.3g} A^2/Hz is not positive")
    flicker = max(float(flicker), 0.0)

    # check the fit against every point it used
    fitted = white + flicker / frequency[inside]
    miss = float(np.max(np.abs(fitted / power - 1)))
    if miss > 0.1:
        raise WalkError(f"white plus 1/f misses the density by {miss:.0%} below {top:.3g} Hz")
    return {"white": float(white), "flicker": flicker, "corner": flicker / float(white), "miss": miss}


def white_sigma(white, step):
    """Return the rms of independent samples every step, joined linearly, for a one-sided density white."""
    if not (white > 0 and step > 0):
        raise WalkError("white level and step must be positive")
    return math.sqrt(white / (2 * step))


def draw_noise(white, flicker, step, count, seed):
    """Return count samples of a current every step whose one-sided density is white + flicker / f.

    The 1/f part is shaped in the frequency domain over the record, so it holds nothing below
    1 / (count x step)."""
    if count < 16:
        raise WalkError(f"{count} samples are too few for a noise record")
    if flicker < 0:
        raise WalkError("the flicker coefficient is negative")
    random = np.random.default_rng(seed)
    samples = random.normal(0.0, white_sigma(white, step), count)
    if flicker > 0:
        frequency = np.fft.rfftfreq(count, step)
        scale = np.zeros_like(frequency)
        scale[1:] = np.sqrt(flicker / frequency[1:] * count / (2 * step))
        spectrum = scale * (random.normal(size=frequency.size) + 1j * random.normal(size=frequency.size)) / math.sqrt(2)
        if count % 2 == 0:
            spectrum[-1] = spectrum[-1].real * math.sqrt(2)
        samples += np.fft.irfft(spectrum, n=count)
    return samples


# edge record

def edges(time, difference):
    """Return the zero crossings of a differential phase in both directions, in time order.

    The crossings must alternate in direction; a record where they do not is garbled."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or time.shape != difference.shape or time.size < 3:
        raise WalkError("time and phase differ in shape or hold fewer than three samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise WalkError("the phase record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WalkError("the phase record's time does not increase")
    found = []
    for sign in (1, -1):
        value = sign * difference
        index = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
        fraction = -value[index] / (value[index + 1] - value[index])
        found += [(moment, sign) for moment in time[index] + fraction * (time[index + 1] - time[index])]
    found.sort()
    if len(found) < 2:
        raise WalkError(f"{len(found)} zero crossings in the phase record")
    directions = np.array([sign for _, sign in found])
    if np.any(directions[1:] == directions[:-1]):
        raise WalkError("the phase record's crossings do not alternate in direction")
    return np.array([moment for moment, _ in found])


def phase_error(crossings):
    """Return each crossing's error against the mean period and a fixed duty offset, and the period."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 * MIN_CYCLES + 1:
        raise WalkError(f"{crossings.size} crossings, need {2 * MIN_CYCLES + 1} ({MIN_CYCLES} cycles)")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise WalkError("the crossings are not finite and rising")
    index = np.arange(crossings.size)
    design = np.column_stack([np.ones(crossings.size), index, index % 2])
    fit = np.linalg.lstsq(design, crossings, rcond=None)[0]
    half = fit[1]

    # reject a record with a missing or extra crossing
    spans = np.diff(crossings)
    if np.max(np.abs(spans / half - 1)) > SPACING_LIMIT + abs(fit[2]) / half:
        raise WalkError("a half period differs from the mean by more than 20 %; a crossing is missing or extra")
    return crossings - design @ fit, 2 * half


def long_run_variance(series, reach):
    """Return the long-run variance of a series from its autocovariances up to reach, Bartlett-weighted."""
    centred = series - series.mean()
    total = float(np.mean(centred * centred))
    for lag in range(1, min(reach, centred.size - 1) + 1):
        total += 2 * (1 - lag / (reach + 1)) * float(np.mean(centred[lag:] * centred[:-lag]))
    return max(total, 0.0)


def walk(crossings, fit_half_cycles=FIT_HALF_CYCLES):
    """Return the random walk of a record of alternating zero crossings of one differential phase.

    The phase error's variance over a lag grows as kappa^2 times the lag in cycles, plus a constant
    for what does not accumulate (the simulator's edge error, noise at the crossing itself). kappa^2
    is the least-squares slope over lags of 1 to fit_half_cycles half cycles, written as the mean of
    one term per start crossing, so its standard error follows from that series' long-run variance."""
    error, period = phase_error(crossings)
    lags = np.arange(1, fit_half_cycles + 1)
    cycles = lags / 2
    weights = (cycles - cycles.mean()) / np.sum((cycles - cycles.mean()) ** 2)
    count = error.size - fit_half_cycles
    terms = sum(weight * (error[lag:lag + count] - error[:count]) ** 2 for weight, lag in zip(weights, lags))
    slope = float(terms.mean())
    standard = math.sqrt(long_run_variance(terms, 2 * fit_half_cycles) / count)

    # Show longer lags for the flicker part, up to a quarter of the record, since the fitted mean
    # period takes variance out of lags near the record's length
    variances = {}
    for shown in SHOWN_CYCLES:
        lag = int(round(2 * shown))
        if lag <= error.size // 4:
            variances[shown] = float(np.mean((error[lag:] - error[:-lag]) ** 2))
    return {"kappa2": slope, "kappa2_error": standard, "period": period, "cycles": (error.size - 1) / 2,
            "variances": variances}


def net_walk(noisy, floor):
    """Return kappa, its one-sigma relative error and the floor's kappa, the floor taken off in power.

    A floor whose slope comes out negative is taken as zero; its error still counts."""
    floor_power = max(floor["kappa2"], 0.0)
    power = noisy["kappa2"] - floor_power
    standard = math.hypot(noisy["kappa2_error"], floor["kappa2_error"])
    if not power > 0:
        raise WalkError(f"the walk {noisy['kappa2']:.3g} s^2 a cycle does not rise above the floor "
                        f"{floor['kappa2']:.3g}")
    return {"kappa": math.sqrt(power), "relative_error": 0.5 * standard / power,
            "floor": math.sqrt(floor_power), "floor_share": floor_power / noisy["kappa2"]}


# stage and ring netlists

def subckt_ports(text, name):
    """Return the port names of one .subckt in a netlist text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise WalkError(f"expected one .subckt {name}, found {len(found)}")
    return [word for word in found[0].split() if "=" not in word]


def instances(text, prefix, cell):
    """Return {instance: nets} of every instance of cell whose name starts with prefix."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 2 and words[0].lower().startswith(prefix.lower()) and words[-1] == cell:
            found[words[0]] = words[1:-1]
    if not found:
        raise WalkError(f"no instance {prefix}* of {cell}")
    return found
