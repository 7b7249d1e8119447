"""Energy per bit."""
import numpy as np

BIT_RATE = 16e9


def _value_at(time, value, at, side):
    """Interpolate at a time that may repeat in the series, taking the limit from side."""
    index = int(np.searchsorted(time, at, side=side))
    low = min(max(index - 1, 0), time.size - 2)
    span = time[low + 1] - time[low]
    if span == 0:
        return value[low + 1] if side == "right" else value[low]
    return value[low] + (value[low + 1] - value[low]) * (at - time[low]) / span


def mean_current(time, current, start, stop):
    """Return the time average of current between start and stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be equal 1-D series of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside {time[0]:.4g} to {time[-1]:.4g} s")

    # Integrate over the window with its ends interpolated from the inside
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([_value_at(time, current, start, "right")], current[inside],
                                     [_value_at(time, current, stop, "left")]))
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    return charge / (stop - start)


def energy_per_bit(time, current, vdd, start, stop, bit_rate=BIT_RATE):
    """Return vdd times the mean supply current over the window, per bit, in pJ.

    current is the current drawn from the supply, positive. ngspice gives a source's branch
    current with the opposite sign, so the bench negates i(vdd) before it calls this.
    """
    if not vdd > 0 or not bit_rate > 0:
        raise ValueError("supply and bit rate must be positive")
    average = mean_current(time, current, start, stop)
    if not average > 0:
        raise ValueError(f"mean supply current {average:.4g} A is not positive (sign or missing source)")
    return vdd * average / bit_rate * 1e12
