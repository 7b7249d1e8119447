"""Block figures of one corner"""
import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 8
SAMPLERS = ("d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3")
PHASES = 8
NOMINAL_UI = 62.5e-12


class ParameterError(ValueError):
    """A parameter set that is missing, incomplete or inconsistent."""


@dataclass
class LaneParameters:
    """Figures of the lane's blocks at one corner, as the model uses them.

    Frequencies are in Hz, times in seconds and voltages in volts, differential at the sampler
    inputs. band_table[band][i] is the ring frequency at DAC code band_codes[i]; the model
    interpolates linearly between codes. prop_step is the fractional change of ring frequency for
    one net vote of the proportional path. pulse_response is half the difference between the
    responses to a lone one and to all zeros from the bench transmitter, sampled every pulse_step
    from pulse_start after the start of the bit. phase_errors are the eight phases' departures from
    k T/8. offsets and trim_step are input-referred: a sampler decides one when its input plus its
    offset less code times trim_step is above zero.

    The last six figures, where present, describe the front end as a chain: the pulse response at
    stage 1's output, stage 1's curve [linear output, actual output], stage 2's impulse response
    (1/s, from second_stage_start) and stage 2's curve. Empty, they leave the front end linear.

    prop_step_up is the fractional speed-up of one up unit and prop_step_down the fractional slow-down
    of one dn unit, each signed, so a ring whose units act the wrong way gives negative figures. Left
    out, both are prop_step, which is otherwise their mean. hysteresis is the distance in volts
    between a sampler's two turns, one figure for all or one a sampler, and ring_walk the ring's own
    random walk in seconds per square root of a cycle. supply_pushing lists [frequency, fraction of
    ring frequency per volt of vdd] at fixed codes, frequency 0 standing for DC.
    """
    generated: str
    corner: str
    wire_scale: float
    dac_bits: int
    band_codes: list
    band_table: list
    prop_step: float
    prop_latency_cycles: float
    phase_errors: list
    activity_shift: float
    ui: float
    pulse_start: float
    pulse_step: float
    pulse_response: list
    noise_rms: float
    aperture: float
    offsets: list
    trim_step: float
    clock_to_output: float
    middle_pulse_start: float = 0.0
    middle_pulse_response: list = field(default_factory=list)
    first_stage_curve: list = field(default_factory=list)
    second_stage_curve: list = field(default_factory=list)
    second_stage_start: float = 0.0
    second_stage_response: list = field(default_factory=list)
    prop_step_up: float = None
    prop_step_down: float = None
    hysteresis: object = 0.0
    ring_walk: float = 0.0
    supply_pushing: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.validate()

    # checks

    def validate(self):
        """Raise ParameterError unless every figure is present, finite and consistent."""
        if not isinstance(self.dac_bits, int) or not 1 <= self.dac_bits <= 16:
            raise ParameterError(f"dac_bits {self.dac_bits!r} is not a width between 1 and 16")
        top = 2 ** self.dac_bits - 1
        codes = _vector("band_codes", self.band_codes)
        if codes.size < 2 or codes[0] != 0 or codes[-1] != top or np.any(np.diff(codes) <= 0):
            raise ParameterError(f"band_codes {self.band_codes} must rise from 0 to {top}")
        if np.any(codes != np.round(codes)):
            raise ParameterError("band_codes must be whole codes")
        table = _vector("band_table", self.band_table, shape=(BANDS, codes.size))
        if np.any(table <= 0) or np.any(np.diff(table, axis=1) <= 0):
            raise ParameterError("every band's frequency must be positive and rise with the DAC code")
        _vector("phase_errors", self.phase_errors, shape=(PHASES,))
        _vector("offsets", self.offsets, shape=(len(SAMPLERS),))
        pulse = _vector("pulse_response", self.pulse_response)
        if pulse.size < 16 or not np.max(np.abs(pulse)) > 0:
            raise ParameterError("pulse_response holds fewer than 16 points or is zero")
        for name in ("wire_scale", "prop_step", "prop_latency_cycles", "activity_shift", "ui", "pulse_start",
                     "pulse_step", "noise_rms", "aperture", "trim_step", "clock_to_output"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} {value!r} is not a finite number")
        for name in ("ui", "pulse_step", "trim_step", "prop_latency_cycles"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("noise_rms", "aperture"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        if not isinstance(self.generated, str) or not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("generated and corner must be text, and corner must name a corner")
        if not isinstance(self.notes, dict):
            raise ParameterError("notes must be a table of text")
        self.validate_chain()
        self.validate_additions()

    def validate_additions(self):
        steps = [self.prop_step_up, self.prop_step_down]
        if any(step is not None for step in steps):
            if any(step is None or isinstance(step, bool) or not isinstance(step, (int, float))
                   or not math.isfinite(step) for step in steps):
                raise ParameterError("prop_step_up and prop_step_down must both be finite numbers, or both left out")
            mean = (steps[0] + steps[1]) / 2
            if abs(self.prop_step - mean) > 1e-5 * max(abs(steps[0]), abs(steps[1]), 1e-12):
                raise ParameterError(f"prop_step {self.prop_step!r} is not the mean of the up and down steps {steps}")
        hysteresis = _vector("hysteresis", [self.hysteresis]) if not isinstance(self.hysteresis, list) \
            else _vector("hysteresis", self.hysteresis, shape=(len(SAMPLERS),))
        if np.any(hysteresis < 0):
            raise ParameterError("hysteresis must not be negative")
        value = self.ring_walk
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParameterError(f"ring_walk {value!r} is not a finite figure of zero or more")
        if self.supply_pushing:
            table = _vector("supply_pushing", self.supply_pushing)
            if table.ndim != 2 or table.shape[1] != 2:
                raise ParameterError("supply_pushing must list pairs of [frequency, fraction per volt]")
            if table[0, 0] < 0 or np.any(np.diff(table[:, 0]) <= 0):
                raise ParameterError("supply_pushing's frequencies must rise from 0 Hz or more")

    # proportional path

    @property
    def step_up(self):
        """Return the fractional speed-up of one up unit."""
        return self.prop_step if self.prop_step_up is None else self.prop_step_up

    @property
    def step_down(self):
        """Return the fractional slow-down of one dn unit."""
        return self.prop_step if self.prop_step_down is None else self.prop_step_down

    def sampler_hysteresis(self):
        """Return the eight samplers' hysteresis in volts, d0..d3 e0..e3."""
        if isinstance(self.hysteresis, list):
            return [float(value) for value in self.hysteresis]
        return [float(self.hysteresis)] * len(SAMPLERS)

    # supply

    def pushing(self, frequency):
        """Return the ring's fractional frequency change a volt of vdd at a ripple frequency.

        Between positive frequencies the table is interpolated in log frequency, between DC and the
        lowest positive frequency linearly in frequency, and beyond its ends it holds its end values.
        An empty table gives zero."""
        if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or not frequency >= 0 \
                or not math.isfinite(frequency):
            raise ParameterError(f"ripple frequency {frequency!r} is not a finite figure of zero or more")
        if not self.supply_pushing:
            return 0.0
        table = np.asarray(self.supply_pushing, dtype=float)
        rates, values = table[:, 0], table[:, 1]
        positive = rates > 0
        if not positive.any():
            return float(values[0])
        lowest = rates[positive][0]
        if frequency < lowest:
            if rates[0] == 0:
                return float(np.interp(frequency, [0.0, lowest], [values[0], values[positive][0]]))
            return float(values[positive][0])
        return float(np.interp(math.log10(frequency), np.log10(rates[positive]), values[positive]))

    def validate_chain(self):
        parts = [self.middle_pulse_response, self.first_stage_curve, self.second_stage_curve,
                 self.second_stage_response]
        if not any(len(part) for part in parts):
            return
        if not all(len(part) for part in parts):
            raise ParameterError("the front end's chain is only partly given")
        for name in ("middle_pulse_start", "second_stage_start"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} {value!r} is not a finite number")
        middle = _vector("middle_pulse_response", self.middle_pulse_response)
        kernel = _vector("second_stage_response", self.second_stage_response)
        if middle.size < 16 or kernel.size < 16 or not np.max(middle) > 0:
            raise ParameterError("the chain's responses hold fewer than 16 points or no positive peak")
        for name in ("first_stage_curve", "second_stage_curve"):
            curve = np.asarray(getattr(self, name), dtype=float) if _vector(name, getattr(self, name)).ndim == 2 \
                else None
            if curve is None or curve.shape[0] != 2 or curve.shape[1] < 3 or np.any(np.diff(curve[0]) <= 0) \
                    or np.any(np.diff(curve[1]) < 0):
                raise ParameterError(f"{name} must be two rows, rising inputs and outputs that never fall")

    # ring

    @property
    def top_code(self):
        return 2 ** self.dac_bits - 1

    @property
    def mid_code(self):
        return 2 ** (self.dac_bits - 1)

    def frequency(self, band, dac):
        """Return the ring frequency at band and DAC code, Hz, interpolated between measured codes."""
        if not 0 <= band < BANDS or not 0 <= dac <= self.top_code:
            raise ParameterError(f"band {band} or DAC code {dac} is out of range")
        return float(np.interp(dac, self.band_codes, self.band_table[band]))

    def dac_slope(self, band):
        """Return the mean DAC slope of a band, Hz per code."""
        row = self.band_table[band]
        return (row[-1] - row[0]) / self.top_code

    def band_centres(self):
        """Return the mid-code frequency of each band, Hz."""
        return [self.frequency(band, self.mid_code) for band in range(BANDS)]

    def with_ring_scale(self, factor):
        """Return a copy with every ring frequency multiplied by factor."""
        if not factor > 0:
            raise ParameterError(f"ring scale {factor} must be positive")
        table = [[value * factor for value in row] for row in self.band_table]
        return dataclasses.replace(self, band_table=table)

    # front end

    def pulse(self):
        """Return the times after the bit's start and the values of the pulse response."""
        values = np.asarray(self.pulse_response, dtype=float)
        return self.pulse_start + self.pulse_step * np.arange(values.size), values

    @property
    def compressed(self):
        """True where the parameter set holds the front end's chain."""
        return len(self.middle_pulse_response) > 0

    def middle_pulse(self):
        """Return the times after the bit's start and the values of stage 1's pulse response."""
        values = np.asarray(self.middle_pulse_response, dtype=float)
        return self.middle_pulse_start + self.pulse_step * np.arange(values.size), values

    def second_stage_impulse(self):
        """Return the times and values (1/s) of stage 2's impulse response."""
        values = np.asarray(self.second_stage_response, dtype=float)
        return self.second_stage_start + self.pulse_step * np.arange(values.size), values

    # files

    @classmethod
    def load(cls, path):
        """Read a set written by save."""
        return load(path)

    def save(self, path):
        """Write the set as JSON, generated first and one field a line."""
        lines = [f" {json.dumps(item.name)}: {json.dumps(_rounded(getattr(self, item.name)))}"
                 for item in dataclasses.fields(self)]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.7g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


def _vector(name, value, shape=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a list of numbers") from None
    if isinstance(value, (str, bytes)) or array.ndim == 0:
        raise ParameterError(f"{name} is not a list of numbers")
    if shape is not None and array.shape != shape:
        raise ParameterError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    return array


def load(path):
    """Read a parameter set written by save, failing on a missing, extra or garbled field."""
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"no parameter file {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as failure:
        raise ParameterError(f"{path}: not JSON: {failure}") from None
    if not isinstance(record, dict):
        raise ParameterError(f"{path}: not a table of figures")
    fields = dataclasses.fields(LaneParameters)
    names = [item.name for item in fields]
    required = [item.name for item in fields
                if item.default is dataclasses.MISSING and item.default_factory is dataclasses.MISSING]
    missing = [name for name in required if name not in record]
    extra = [name for name in record if name not in names]
    if missing or extra:
        raise ParameterError(f"{path}: missing {missing}, unknown {extra}")
    return LaneParameters(**record)
