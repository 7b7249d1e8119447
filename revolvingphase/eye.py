"""Eye at the sampler inputs."""
from dataclasses import dataclass

import numpy as np

FINEST_STEP = 0.25e-12


@dataclass(frozen=True)
class Eye:
    height: float
    width_ui: float
    delay: float
    phase_ui: float
    centre: float


def resample(time, value, step=FINEST_STEP):
    """Return the start time and the waveform on a uniform grid of step, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D series of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    if not 0 < step <= FINEST_STEP:
        raise ValueError(f"step {step} must lie in (0, {FINEST_STEP}] s")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")

    # Keep the last of repeated time points, as ngspice writes at a breakpoint
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise ValueError("the waveform spans no time")
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid = time[0] + step * np.arange(count)
    return time[0], np.interp(grid, time, value)


def measure(time, differential, bits, starts, ui, step=FINEST_STEP, max_delay=4e-9):
    """Return the eye of a differential waveform over the bits sent at starts.

    The bits are folded at their own start times plus one common delay, which is scanned
    from -1 UI to max_delay. Height is the lowest one minus the highest zero at the delay
    that maximises it. Width is the longest run of delays within 1 UI of that one at which
    every one is above zero and every zero below, in UI, and centre is the middle of that run
    (nan when the eye is closed at zero).
    """
    bits = np.asarray(bits, dtype=int)
    starts = np.asarray(starts, dtype=float)
    if bits.ndim != 1 or bits.shape != starts.shape or bits.size < 2:
        raise ValueError("bits and starts must be equal 1-D lists of at least two")
    if not np.isin(bits, (0, 1)).all() or bits.min() == bits.max():
        raise ValueError("the bits must hold both ones and zeros, and nothing else")
    if not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise ValueError("bit start times must increase")
    if not ui > 0:
        raise ValueError(f"UI {ui} must be positive")
    origin, values = resample(time, differential, step)

    # Bound the delays to those whose samples all lie on the grid
    last = origin + (values.size - 2) * step
    first_delay = max(-ui, origin - starts[0])
    last_delay = min(max_delay, last - starts[-1])
    if last_delay - first_delay < 2 * ui:
        raise ValueError("the waveform does not cover the bits with two UI of delay to spare")
    delays = first_delay + step * np.arange(int(np.floor((last_delay - first_delay) / step)) + 1)

    # Sample every bit at every delay, interpolating between grid points
    position = (starts + first_delay - origin) / step
    base = np.floor(position).astype(int)
    fraction = position - base
    index = base[None, :] + np.arange(delays.size)[:, None]
    samples = values[index] * (1 - fraction) + values[index + 1] * fraction
    lowest_one = samples[:, bits == 1].min(axis=1)
    highest_zero = samples[:, bits == 0].max(axis=1)

    # Take the height at the best delay
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))

    # Take the width from the longest open run near it
    near = np.abs(delays - delays[best]) <= ui
    open_zero = (lowest_one > 0) & (highest_zero < 0) & near
    longest = run = 0
    touches_end = False
    centre = float("nan")
    for position_index, is_open in enumerate(open_zero):
        run = run + 1 if is_open else 0
        if run > longest:
            longest = run
            touches_end = position_index == delays.size - 1 or position_index + 1 == run
            centre = float(delays[position_index] - (run - 1) * step / 2)
    if longest and touches_end:
        raise ValueError("the open eye reaches the end of the delay scan; widen max_delay")

    return Eye(height=float(opening[best]), width_ui=longest * step / ui, delay=float(delays[best]),
               phase_ui=float((delays[best] / ui) % 1.0), centre=centre)
