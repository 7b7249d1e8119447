"""Model figures from block simulations"""
import ast
import math
import re
from pathlib import Path

import numpy as np

from revolvingphase import channel, ring
from revolvingphase import lane as lanes

BIT_SWING = 0.8
EDGE = 20e-12
TAIL_FRACTION = 2e-3
TAIL_UI = 48
PULSE_STEP = 0.5e-12
PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "revolvingphase_pkg.sv"
DAC_BITS = re.compile(r"^\s*localparam\s+int\s+DAC_BITS\s*=\s*(\d+)\s*;", re.MULTILINE)
LOGIC_BENCH = Path(__file__).resolve().parent.parent / "tb" / "lane_bench.py"
UNLOCKED = re.compile(r"\b(ended|still) in (RESET|TRIM|BAND|DAC|LOCK|FAIL)\b")


class MeasurementError(ValueError):
    """A block simulation that gives no trustworthy model figure."""


def dac_bits(path=PACKAGE):
    """Return N from the line `localparam int DAC_BITS = N;` of the logic's package."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no package file {path}")
    found = DAC_BITS.findall(path.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path} holds {len(found)} DAC_BITS lines, not one")
    return int(found[0])


def pulse_response(frequency, transfer, ui, step=PULSE_STEP, swing=BIT_SWING, edge=EDGE):
    """Return (start, values) of the pulse response at the sampler inputs, from a transfer function.

    transfer is the differential voltage at the sampler inputs over the open-circuit differential
    voltage of the bench transmitter, on a grid from 0 Hz. The pulse is one bit of swing with linear
    edges of full duration edge centred on its boundaries, so h = (v(lone one) - v(all zeros)) / 2.
    The response is kept from 4 UI before its peak until it stays under TAIL_FRACTION of the peak,
    and for at least TAIL_UI after the peak; start is its first time after the bit's start."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 16:
        raise MeasurementError("frequency and transfer must be equal vectors of 16 points or more")
    if not 0 < step <= ui / 16:
        raise MeasurementError(f"step {step} must be a sixteenth of the UI or less")

    # Drive the transfer with one trapezoidal bit over the sweep's record
    points = int(np.floor(1.0 / (frequency[1] - frequency[0]) / step))
    moments = np.arange(points) * step
    boundary = 4 * ui
    source = channel.trapezoid(moments, swing, boundary - edge / 2, edge, ui, edge)
    try:
        response = channel.pulse_response(frequency, 2 * transfer, step, points, source)
    except ValueError as failure:
        raise MeasurementError(f"pulse response: {failure}") from None

    # Keep the part around the peak
    peak = int(np.argmax(response))
    if not response[peak] > abs(response.min()):
        raise MeasurementError("the pulse response has no positive peak above its largest negative lobe")
    first = max(0, peak - int(round(4 * ui / step)))
    large = np.nonzero(np.abs(response) > TAIL_FRACTION * response[peak])[0]
    last = max(large[-1], peak + int(round(TAIL_UI * ui / step)))
    if last >= points - int(round(ui / step)):
        raise MeasurementError("the pulse response has not settled within the record")
    return moments[first] - boundary, response[first:last + 1]


def impulse_response(frequency, transfer, step=PULSE_STEP, taper=(40e9, 80e9), lead=100e-12, floor=1e-3,
                     shortest=200e-12):
    """Return (start, values in 1/s) of the impulse response of a transfer on a grid from 0 Hz.

    The transfer is rolled off by a raised cosine between the two taper frequencies, because stage 2
    alone passes the whole sweep and would ring at its end; stage 1 ahead of it passes nothing there.
    The response is kept from lead before zero until it stays under floor times its peak, and for at
    least shortest."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 16 or frequency[0] != 0:
        raise MeasurementError("frequency and transfer must be equal vectors from 0 Hz, 16 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the transfer is not finite on a rising sweep")
    points = int(np.floor(1.0 / (frequency[1] - frequency[0]) / step))
    bins = np.fft.rfftfreq(points, step)
    inside = bins <= frequency[-1]
    spectrum = np.zeros(bins.size, dtype=complex)
    spectrum[inside] = (np.interp(bins[inside], frequency, np.abs(transfer))
                        * np.exp(1j * np.interp(bins[inside], frequency, np.unwrap(np.angle(transfer)))))
    low, high = taper
    spectrum *= np.where(bins < low, 1.0, np.where(bins > high, 0.0,
                                                    0.5 * (1 + np.cos(np.pi * (bins - low) / (high - low)))))
    response = np.fft.irfft(spectrum, points) / step
    lead_points = int(round(lead / step))
    response = np.roll(response, lead_points)
    large = np.abs(response) > floor * np.abs(response).max()
    if large[0] or large[points // 2:].any():
        raise MeasurementError("the impulse response has not settled within the record")
    last = max(np.nonzero(large)[0][-1], lead_points + int(round(shortest / step)))
    return -lead_points * step, response[:last + 1]


def stage_curve(inputs, outputs):
    """Return a stage's DC curve as [linear output, actual output] from a sweep of its input.

    The linear output is the input times the slope at zero input. Points on the flat ends, where
    the input no longer rises, are dropped; an output that falls anywhere fails."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 5:
        raise MeasurementError("the sweep's inputs and outputs must be equal vectors of five points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("the sweep holds a value that is not finite")
    if not inputs.min() < 0 < inputs.max():
        raise MeasurementError("the sweep does not cross zero input")
    keep = inputs > np.maximum.accumulate(np.append(-np.inf, inputs[:-1]))
    inputs, outputs = inputs[keep], outputs[keep]
    if np.any(np.diff(outputs) < 0):
        raise MeasurementError("the stage's output falls somewhere in the sweep")
    centre = int(np.argmin(np.abs(inputs)))
    low, high = max(centre - 1, 0), min(centre + 1, inputs.size - 1)
    slope = (outputs[high] - outputs[low]) / (inputs[high] - inputs[low])
    if not slope > 0:
        raise MeasurementError("the stage does not amplify at zero input")
    return [list(slope * inputs), list(outputs)]


def chain_error(start, pulse, middle_start, middle, kernel_start, kernel, step=PULSE_STEP):
    """Return the largest difference, as a fraction of the peak, between a pulse response and stage 1's
    pulse response convolved with stage 2's impulse response, all on one grid of step."""
    pulse, middle, kernel = (np.asarray(item, dtype=float) for item in (pulse, middle, kernel))
    chained = np.convolve(middle, kernel) * step
    chained_start = middle_start + kernel_start
    times = start + step * np.arange(pulse.size)
    found = np.interp(times, chained_start + step * np.arange(chained.size), chained, left=0.0, right=0.0)
    return float(np.max(np.abs(found - pulse)) / np.max(pulse))


def integrated_noise(frequency, density, stop):
    """Return the rms voltage of a noise density (V/sqrt(Hz)) integrated from its first point to stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density must be equal vectors of two points or more")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise density is not finite and positive on a rising sweep")
    if not frequency[0] < stop <= frequency[-1]:
        raise MeasurementError(f"stop {stop:.3g} Hz lies outside the sweep")
    inside = frequency < stop
    band = np.append(frequency[inside], stop)
    power = np.append(density[inside] ** 2, np.interp(stop, frequency, density ** 2))
    return float(np.sqrt(np.trapezoid(power, band)))


def turning_input(inputs, decisions):
    """Return the input at which a sampler on a rising input turns from zero to one.

    The decisions must read zeros, at most one undecided sample, then ones; the turn is placed
    midway between the last input that gave zero and the first that gave one."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = list(decisions)
    if inputs.ndim != 1 or inputs.size != len(decisions) or inputs.size < 3:
        raise MeasurementError("inputs and decisions must be equal lists of three or more")
    if not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise MeasurementError("the inputs are not finite and rising")
    if any(bit not in (0, 1, None) for bit in decisions):
        raise MeasurementError("a decision is neither 0, 1 nor undecided")
    last_zero = max((index for index, bit in enumerate(decisions) if bit == 0), default=None)
    first_one = min((index for index, bit in enumerate(decisions) if bit == 1), default=None)
    if last_zero is None or first_one is None:
        raise MeasurementError("the sampler never turns within the ramp")
    expected = [0] * (last_zero + 1) + [None] * (first_one - last_zero - 1) + [1] * (len(decisions) - first_one)
    if decisions != expected or first_one - last_zero > 2:
        raise MeasurementError(f"the decisions {decisions} do not turn once from zero to one")
    return float((inputs[last_zero] + inputs[first_one]) / 2)


def trim_figures(rising, falling, probe, code):
    """Return (offset, trim step, hysteresis) from the inputs at which samplers turn.

    rising and falling are where the sampler at trim code 0 turns on a rising and on a falling
    input, and probe where one at the given code turns on a rising input. A sampler decides one when
    its input plus offset less code times step is above zero, so its threshold lies at
    code x step - offset; the mean of the rising and falling turns is taken as the threshold at code 0."""
    if not all(np.isfinite([rising, falling, probe])) or code == 0:
        raise MeasurementError("trim figures need finite turning inputs and a probe code other than 0")
    if falling > rising:
        raise MeasurementError(f"the sampler turns at {falling * 1e3:.2f} mV falling, above "
                               f"{rising * 1e3:.2f} mV rising")
    step = (probe - rising) / code
    if not step > 0:
        raise MeasurementError(f"trim code {code} moves the turn by {(probe - rising) * 1e3:+.2f} mV, so the "
                               "trim acts as a positive input offset")
    return float(-(rising + falling) / 2), float(step), float(rising - falling)


def phase_errors(time, phases, begin, end, frequency):
    """Return each phase's departure (s) from k T/8, less their mean, from rising crossings of the mean level."""
    if len(phases) != 8:
        raise MeasurementError(f"{len(phases)} phases, expected 8")
    if not frequency > 0:
        raise MeasurementError(f"ring frequency {frequency} is not positive")
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    common = float(np.mean([np.mean(np.asarray(phase)[inside]) for phase in phases]))
    try:
        edges = [ring.crossings(time[inside], np.asarray(phase)[inside], common) for phase in phases]
    except ring.RingError as failure:
        raise MeasurementError(f"phase spacing: {failure}") from None
    if any(found.size < 1 for found in edges):
        raise MeasurementError("a phase never rises in its window")
    period = 1.0 / frequency
    reference = edges[0][0]
    errors = []
    for k, found in enumerate(edges):
        lag = (found - reference - k * period / 8 + period / 2) % period - period / 2
        errors.append(float(np.mean(lag)))
    return [error - float(np.mean(errors)) for error in errors]


def proportional_step(faster, slower, units):
    """Return the signed fractional change of ring frequency for one net vote.

    faster is the ring's frequency with every up unit on and slower with every dn unit on, so the
    two settings lie 2 x units votes apart. A ring whose up units slow it gives a negative step."""
    values = np.array([faster, slower], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise MeasurementError(f"proportional step: frequencies {faster!r} and {slower!r} are not positive")
    if isinstance(units, bool) or not isinstance(units, (int, np.integer)) or units < 1:
        raise MeasurementError(f"proportional step: {units!r} units is not a positive count")
    return lanes.unit_step(faster, slower, units)


def case_time_out(path=LOGIC_BENCH, function="acquire", argument="limit_us"):
    """Return the microseconds an acquisition case waits for its training to end.

    That is the default of the limit argument of the logic bench's acquire, a number or the name of
    a number assigned once at the top of the file."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no logic bench {path}")
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as failure:
        raise MeasurementError(f"{path.name}: {failure}") from None
    found = [node for node in ast.walk(tree)
             if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name == function]
    if len(found) != 1:
        raise MeasurementError(f"{path.name} defines {function} {len(found)} times, not once")

    # Find the argument's default
    arguments = found[0].args
    positional = arguments.posonlyargs + arguments.args
    defaults = dict(zip([item.arg for item in positional[len(positional) - len(arguments.defaults):]],
                        arguments.defaults))
    defaults.update({item.arg: value for item, value in zip(arguments.kwonlyargs, arguments.kw_defaults)
                     if value is not None})
    value = defaults.get(argument)

    # Follow a name to its one assignment at the top of the file
    if isinstance(value, ast.Name):
        assigned = [node.value for node in tree.body if isinstance(node, ast.Assign)
                    and any(isinstance(target, ast.Name) and target.id == value.id for target in node.targets)]
        if len(assigned) != 1:
            raise MeasurementError(f"{path.name} assigns {value.id} {len(assigned)} times at its top, not once")
        value = assigned[0]
    if not isinstance(value, ast.Constant) or isinstance(value.value, bool) \
            or not isinstance(value.value, (int, float)) or not math.isfinite(value.value) or value.value <= 0:
        raise MeasurementError(f"{path.name}: {function} gives {argument} no positive number as its default")
    return float(value.value)


def worst_acquisition(results, names, time_out):
    """Return (name, microseconds, missed names) of the slowest of the named acquisition cases.

    A case whose training ended in FAIL, or had not ended when the case stopped waiting, counts at
    the case's time-out, which time_out() returns, so a loop that cannot lock misses with a figure. A case that locked and missed a later check counts
    at its lock time, and is named among the missed. A case that left no result or stopped before
    its end is a broken run and fails."""
    if not names:
        raise MeasurementError("no acquisition case named")
    found = {result.get("name"): result for result in results}
    slowest, missed = None, []
    for name in names:
        result = found.get(name)
        if result is None:
            raise MeasurementError(f"acquisition case {name} left no result")
        detail = str(result.get("detail"))
        figures = result.get("figures")
        if not isinstance(figures, dict):
            raise MeasurementError(f"acquisition case {name} holds no table of figures")
        value = figures.get("acquisition_us")
        if not result.get("passed"):
            missed.append(name)
            if value is None and ("fail_us" in figures or UNLOCKED.search(detail)):
                value = time_out()
            elif value is None:
                raise MeasurementError(f"acquisition case {name} failed: {detail}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"acquisition case {name} gives no acquisition time")
        if slowest is None or value > slowest[1]:
            slowest = (name, float(value))
    return slowest[0], slowest[1], missed


def step_time(crossings, before, after):
    """Return (time, frequency before, frequency after) of a ring's frequency step, from its rising crossings.

    A straight line of crossing count against time is fitted over each window (start, stop), one
    before the step and one after it has settled; they meet at the step's equivalent time. For a
    step that settles as a delay d and a first-order lag tau, that time lies d + tau after the cause."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 6 or not np.all(np.isfinite(crossings)) \
            or np.any(np.diff(crossings) <= 0):
        raise MeasurementError("the ring's crossings are not six or more rising times")
    lines = []
    for name, (start, stop) in (("before", before), ("after", after)):
        inside = np.nonzero((crossings >= start) & (crossings <= stop))[0]
        if inside.size < 3:
            raise MeasurementError(f"{inside.size} crossings in the window {name} the step, need 3")
        slope, offset = np.polyfit(crossings[inside], inside.astype(float), 1)
        lines.append((slope, offset))
    (first, first_offset), (second, second_offset) = lines
    if not (first > 0 and second > 0):
        raise MeasurementError("the ring's frequency is not positive on both sides of the step")
    if abs(second / first - 1) < 1e-5:
        raise MeasurementError(f"the ring moved only {second / first - 1:+.2e} across the step, too little to place it")
    return float((first_offset - second_offset) / (second - first)), float(first), float(second)


def vote_deficit(units):
    """Return the cycles by which a change of the model's proportional units lags a clean step.

    units lists the units' weighted sum (up step x U - down step x D) of the cycle before the
    change and of every cycle from the change on, the last being the settled value."""
    units = np.asarray(units, dtype=float)
    if units.ndim != 1 or units.size < 2 or not np.all(np.isfinite(units)):
        raise MeasurementError("the units of a vote change are not two or more finite figures")
    change = units[-1] - units[0]
    if change == 0:
        raise MeasurementError("the units before and after the change are equal")
    return float(np.sum(units[-1] - units[1:]) / change)


def latency_cycles(step, sample, period, deficit):
    """Return the proportional latency in ring cycles: from the sampling edge of the first changed
    cycle to the ring's equivalent step, less the lag that the model's own vote order adds."""
    figures = np.array([step, sample, period, deficit], dtype=float)
    if not np.all(np.isfinite(figures)) or not period > 0:
        raise MeasurementError("latency figures are not finite, or the period is not positive")
    return float((step - sample) / period - deficit)


def pushing_response(times, fractions, start, volts, frequencies, settled):
    """Return the ring's pushing (fraction a volt) at each frequency from its response to a supply step.

    fractions is the ring's fractional frequency change at times after a step of volts at start,
    one a ring period, and settled the DC pushing from a run at the stepped supply. Beyond the
    record the response is taken to approach settled exponentially, at the time constant that its
    last value and slope give, or at the record's length where they give none. The transfer is
    H(f) = j w Int p(t) exp(-j w t) dt, whose magnitude is given with the sign of settled, since the
    model applies it in phase with the ripple; at 0 Hz it is settled."""
    if not (isinstance(volts, (int, float)) and math.isfinite(volts) and volts != 0):
        raise MeasurementError(f"supply step {volts!r} is not a number other than zero")
    if not (isinstance(settled, (int, float)) and math.isfinite(settled)):
        raise MeasurementError(f"DC pushing {settled!r} is not a number")
    times = np.asarray(times, dtype=float) - start
    fractions = np.asarray(fractions, dtype=float) / volts
    if times.ndim != 1 or times.shape != fractions.shape or times.size < 8:
        raise MeasurementError("the step response needs eight or more periods and a supply step")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(fractions))) or times[0] < 0 \
            or np.any(np.diff(times) <= 0):
        raise MeasurementError("the step response is not finite and in time order after the step")
    grid = np.concatenate([[0.0], times])
    response = np.concatenate([[fractions[0]], fractions])

    # Extend the record towards the DC value
    tail = times > times[-1] - 0.25 * times[-1]
    slope, last = np.polyfit(times[tail] - times[-1], fractions[tail], 1)
    remaining = settled - last
    lag = remaining / slope if slope * remaining > 0 else times[-1]
    lag = float(min(max(lag, 0.1 * times[-1]), 10 * times[-1]))
    found = []
    for frequency in frequencies:
        if frequency == 0:
            found.append(float(settled))
            continue
        angular = 2 * np.pi * frequency
        pole = 1 / lag + 1j * angular
        transfer = 1j * angular * np.trapezoid(response * np.exp(-1j * angular * grid), grid) \
            + np.exp(-1j * angular * grid[-1]) * (settled - remaining * 1j * angular / pole)
        found.append(float(np.copysign(abs(transfer), settled)))
    return found


def step_centroid(time, signal, start, stop):
    """Return the equivalent time of a step of signal between start and stop.

    The signal is normalised to its values at start and stop, and the time is start plus the
    integral of the part still to come, so a linear ramp gives its midpoint and a first-order
    lag its time constant after the step."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3 or np.any(np.diff(time) <= 0) \
            or not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the step's record is not finite and in time order")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the step's window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    change = values[-1] - values[0]
    if change == 0:
        raise MeasurementError("the signal does not change across the step's window")
    return float(start + np.trapezoid((values[-1] - values) / change, grid))
