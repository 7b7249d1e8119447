"""Channel loss and pulse response."""
import numpy as np

from revolvingphase import spice


def _checked(frequency, s21):
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != s21.shape or frequency.size < 2:
        raise ValueError(f"frequency {frequency.shape} and S21 {s21.shape} must be equal vectors of 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s21))):
        raise ValueError("frequency or S21 holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise ValueError("frequency must rise from zero or above")
    return frequency, s21


def s21_from_table(table):
    """Return frequency and complex S21 from a read_table result with columns re and im."""
    return _checked(table["time"], np.asarray(table["re"]) + 1j * np.asarray(table["im"]))


def read_s21(path, stop):
    """Read S21 from a wrdata file of re(s21) and im(s21), failing unless the sweep reached stop."""
    return s21_from_table(spice.read_table(path, ["re", "im"], stop=stop))


def loss_db(frequency, s21, at):
    """Return the insertion loss in positive dB at one frequency, interpolated in dB."""
    frequency, s21 = _checked(frequency, s21)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    magnitude = np.abs(s21)
    if np.any(magnitude <= 0):
        raise ValueError("S21 is zero somewhere in the sweep")
    return float(np.interp(at, frequency, -20 * np.log10(magnitude)))


def trapezoid(time, amplitude, start, rise, width, fall):
    """Return a pulse of the given 50 % width whose edges are linear ramps of full duration rise and fall."""
    if rise <= 0 or fall <= 0 or width < (rise + fall) / 2:
        raise ValueError("edges must be positive and no longer than the pulse")
    corners = [start, start + rise, start + width - fall / 2 + rise / 2, start + width + rise / 2 + fall / 2]
    return np.interp(np.asarray(time, dtype=float), corners, [0, amplitude, amplitude, 0], left=0, right=0)


def trapezoid_corners(amplitude, start, rise, width, fall):
    """Return the (time, volts) corners of the same pulse, for a PWL source."""
    return [(0.0, 0.0), (start, 0.0), (start + rise, amplitude),
            (start + width - fall / 2 + rise / 2, amplitude), (start + width + rise / 2 + fall / 2, 0.0)]


def pulse_response(frequency, s21, step, points, source):
    """Return the load voltage for an open-circuit source waveform behind a matched source impedance.

    The source is sampled at step from time zero over points samples, and the load voltage is
    S21 times half the source voltage. The frequency grid must start at 0 Hz, and S21 is taken
    as zero above its last frequency.
    """
    frequency, s21 = _checked(frequency, s21)
    if frequency[0] != 0:
        raise ValueError("the sweep must include 0 Hz")
    source = np.asarray(source, dtype=float)
    if source.shape != (points,):
        raise ValueError(f"source holds {source.shape} samples, expected {points}")
    spacing = np.diff(frequency)
    if spacing.max() * points * step > 1.0 + 1e-9:
        raise ValueError("the sweep is too coarse for the record: the response would wrap around")

    # Interpolate S21 on the FFT bins by magnitude and unwrapped phase
    bins = np.fft.rfftfreq(points, step)
    inside = bins <= frequency[-1]
    magnitude = np.interp(bins[inside], frequency, np.abs(s21))
    phase = np.interp(bins[inside], frequency, np.unwrap(np.angle(s21)))
    response = np.zeros(bins.size, dtype=complex)
    response[inside] = magnitude * np.exp(1j * phase)

    return np.fft.irfft(np.fft.rfft(source) * response / 2, points)


def pulse_error_pct(time, simulated, predicted_time, predicted):
    """Return the worst difference between two pulses in percent of the predicted peak."""
    time = np.asarray(time, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    predicted_time = np.asarray(predicted_time, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if time.size < 2 or time.shape != simulated.shape or predicted_time.shape != predicted.shape:
        raise ValueError("pulse vectors are empty or of unequal length")
    if not all(np.all(np.isfinite(vector)) for vector in (time, simulated, predicted_time, predicted)):
        raise ValueError("a pulse holds a value that is not finite")
    if time[0] < predicted_time[0] or time[-1] > predicted_time[-1]:
        raise ValueError("the prediction does not cover the simulated time")
    peak = np.max(np.abs(predicted))
    if peak == 0:
        raise ValueError("the predicted pulse is zero")
    difference = simulated - np.interp(time, predicted_time, predicted)
    return float(100 * np.max(np.abs(difference)) / peak)


def peak_delay(time, pulse, source_centre):
    """Return the time from the source pulse's centre to the received pulse's peak."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.size < 2 or time.shape != pulse.shape:
        raise ValueError("pulse vectors are empty or of unequal length")
    return float(time[np.argmax(pulse)] - source_centre)
