"""Latch input noise."""
from pathlib import Path

import numpy as np

from revolvingphase.beat import MeasurementError


def read_spectrum(path):
    """Return frequency, input and output densities (V/sqrt(Hz)) from a wrdata of a .noise run."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path.name}: {error}") from None
    if data.shape[0] < 8 or data.shape[1] != 4:
        raise MeasurementError(f"{path.name}: expected two noise vectors over 8 frequencies or more, read {data.shape}")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise MeasurementError(f"{path.name}: the two vectors have different frequencies")
    return data[:, 0], data[:, 1], data[:, 3]


def _check(frequency, input_density, output_density):
    frequency = np.asarray(frequency, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != input_density.shape or frequency.shape != output_density.shape:
        raise MeasurementError("frequency and densities must be one-dimensional records of equal length")
    if frequency.size < 8:
        raise MeasurementError("a spectrum needs 8 frequencies or more")
    for values in (frequency, input_density, output_density):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasurementError("a frequency or density is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    return frequency, input_density, output_density


def _power_between(frequency, density, low, high):
    """Integrate density squared from low to high, log-log between the points."""
    grid = np.geomspace(low, high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    return float(np.trapezoid(power, grid))


def size(frequency, input_density, output_density, low, high):
    """Return the input-referred noise of an amplifier from its .noise spectra.

    The input density is fitted as white plus flicker, S(f) = white^2 (1 + corner / f), over the
    band where the gain is within 3 dB of its low-frequency value. The rms is the output noise
    from low to high over that low-frequency gain, so the amplifier's own bandwidth sets the upper
    edge of the band when high lies well beyond it."""
    frequency, input_density, output_density = _check(frequency, input_density, output_density)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise MeasurementError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum "
                               f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    gain = output_density / input_density
    flat = gain[0]
    inside = gain >= flat / np.sqrt(2)
    if inside.all():
        raise MeasurementError("the gain never falls 3 dB, so the spectrum ends inside the amplifier's band")
    if inside.sum() < 4:
        raise MeasurementError("fewer than 4 frequencies lie inside the amplifier's band")

    # Fit white and flicker power, each point weighted by its own power
    power = input_density[inside] ** 2
    basis = np.column_stack([np.ones(power.size), 1 / frequency[inside]]) / power[:, None]
    (white_power, flicker), *_ = np.linalg.lstsq(basis, np.ones(power.size), rcond=None)
    if white_power <= 0:
        raise MeasurementError("the input density has no white floor")
    flicker = max(float(flicker), 0.0)

    bandwidth = np.trapezoid((gain / flat) ** 2, frequency)
    rms = np.sqrt(_power_between(frequency, output_density, low, high)) / flat
    return {
        "white": float(np.sqrt(white_power)),
        "corner": flicker / float(white_power),
        "gain": float(flat),
        "bandwidth": float(bandwidth),
        "rms": float(rms),
    }


def joined_fraction(frequency, output_density, step, low, high):
    """Return the part of the output noise from low to high that a PWL of samples step apart keeps.

    Linear joins weight the density by sinc^4 (f step), and the samples hold nothing above 1 / (2 step)."""
    frequency, _, output_density = _check(frequency, output_density, output_density)
    if not step > 0:
        raise MeasurementError("the step must be positive")
    top = min(high, 0.5 / step)
    if not (frequency[0] <= low < top <= frequency[-1]):
        raise MeasurementError(f"band {low:.3g} to {top:.3g} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(output_density)))
    kept = np.where(grid <= top, np.sinc(grid * step) ** 4, 0.0)
    return float(np.trapezoid(power * kept, grid) / np.trapezoid(power, grid))


def draw(white, corner, step, count, seed):
    """Return count samples, step seconds apart, of noise whose one-sided density is white^2 (1 + corner / f).

    The samples are drawn from a fixed seed, white at variance white^2 / (2 step), and shaped in
    frequency for the flicker part. The mean over the record is zero, so noise slower than the
    record is left out. Joined linearly as a PWL, the samples lose sinc^2 (f step) of their density."""
    if not (white >= 0 and corner >= 0 and step > 0 and np.isfinite(white + corner + step)):
        raise MeasurementError("density, corner and step must be finite, the step positive")
    if int(count) != count or count < 16:
        raise MeasurementError("a noise record needs 16 samples or more")
    count = int(count)
    generator = np.random.default_rng(seed)
    samples = generator.standard_normal(count) * white / np.sqrt(2 * step)
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(count, step)
    shape = np.zeros(frequency.size)
    shape[1:] = np.sqrt(1 + corner / frequency[1:])
    return np.fft.irfft(spectrum * shape, count)


def density(samples, step, low, high):
    """Return the mean one-sided density (V/sqrt(Hz)) of samples between low and high, by periodogram."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 or not np.all(np.isfinite(samples)):
        raise MeasurementError("a noise record must be 16 finite samples or more")
    frequency = np.fft.rfftfreq(samples.size, step)
    periodogram = 2 * step * np.abs(np.fft.rfft(samples)) ** 2 / samples.size
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 4:
        raise MeasurementError("fewer than 4 frequencies of the record lie in the band")
    return float(np.sqrt(np.mean(periodogram[inside])))
