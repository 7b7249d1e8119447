"""Sampler offset from threshold searches, and the trim's model."""
import math
from dataclasses import dataclass

import numpy as np

CODE_MIN = -64
CODE_MAX = 63
BITS = 7
SIGN_BIT = 6
RISING = 0
FALLING = 1


class OffsetError(ValueError):
    """A record, transfer or model that cannot give an offset."""


def code_bits(code):
    """Return the seven trim levels of a code in two's complement, bit 0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not CODE_MIN <= code <= CODE_MAX:
        raise OffsetError(f"trim code {code!r} is not an integer from {CODE_MIN} to {CODE_MAX}")
    return [(int(code) & 0x7F) >> bit & 1 for bit in range(BITS)]


def decisions(levels, vdd):
    """Return the bits of CMOS output levels; a level between 30 and 70 % of vdd fails as undecided."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise OffsetError("no output levels, or a level that is not a number")
    undecided = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise OffsetError(f"output level {levels[first]:.3f} V in cycle {first} is neither 0 nor 1")
    return (levels >= 0.7 * vdd).astype(int)


@dataclass
class Bracket:
    """An edge that lies between low and high; an end that no decision set is infinite."""
    low: float = -math.inf
    high: float = math.inf

    @property
    def open_low(self):
        return math.isinf(self.low)

    @property
    def open_high(self):
        return math.isinf(self.high)

    @property
    def closed(self):
        return not (self.open_low or self.open_high)

    @property
    def middle(self):
        return 0.5 * (self.low + self.high)

    @property
    def width(self):
        return self.high - self.low


def edge_brackets(records, tolerance=0.0, ordered=False):
    """Return the rising and falling decision edges that a sequence of decisions brackets.

    records holds (input, decision) in cycle order. A latch that remembers its last decision has
    two edges: after a 0 it decides 1 only above the rising edge, and after a 1 it decides 0 only
    below the falling edge. The first record only sets the state. Decisions further back can move
    an edge a little; where they put it both above one input and below another that lies lower, by
    no more than tolerance, the edge is taken to lie between the two.

    With ordered, the falling edge is known to lie below the rising one, so an end of one edge that
    no decision set takes the other edge's bound: the rising edge's lower end the falling edge's,
    and the falling edge's upper end the rising edge's. A latch whose edges lie the other way round
    then fails as contradicting decisions, unless every end was set."""
    records = [(float(level), decision) for level, decision in records]
    if len(records) < 2:
        raise OffsetError("a search needs at least two decisions")
    if not all(decision in (0, 1) and not isinstance(decision, bool) for _, decision in records):
        raise OffsetError("a decision is not a bit")
    if not all(math.isfinite(level) for level, _ in records):
        raise OffsetError("an input level is not a number")
    brackets = {RISING: Bracket(), FALLING: Bracket()}
    for (_, previous), (level, decision) in zip(records, records[1:]):
        edge = brackets[RISING if previous == 0 else FALLING]
        if decision == 1:
            edge.high = min(edge.high, level)
        else:
            edge.low = max(edge.low, level)

    if ordered:
        rising, falling = brackets[RISING], brackets[FALLING]
        if rising.open_low:
            rising.low = falling.low
        if falling.open_high:
            falling.high = rising.high

    # Let an edge that older decisions move by up to the tolerance span its conflicting inputs
    for edge, name in ((brackets[RISING], "rising"), (brackets[FALLING], "falling")):
        if edge.low >= edge.high:
            if edge.low - edge.high > tolerance:
                raise OffsetError(f"the decisions put the {name} edge both above {edge.low * 1e3:.2f} mV and below "
                                  f"{edge.high * 1e3:.2f} mV, so the latch remembers more than its last decision")
            edge.low, edge.high = edge.high, edge.low
    return brackets[RISING], brackets[FALLING]


def edge_value(bracket):
    """Return (value, bound): the middle of a closed bracket, else its closed end, beyond which the edge lies.

    A bracket that no decision closed at either end gives (None, True)."""
    if bracket.closed:
        return bracket.middle, False
    if bracket.open_low and bracket.open_high:
        return None, True
    return (bracket.low if bracket.open_high else bracket.high), True


def edge_values(rising, falling):
    """Return (rising, falling, bound); an edge that no decision tested takes the other edge's value."""
    rising_value, rising_bound = edge_value(rising)
    falling_value, falling_bound = edge_value(falling)
    if rising_value is None and falling_value is None:
        raise OffsetError("no decision tested either edge")
    rising_value = falling_value if rising_value is None else rising_value
    falling_value = rising_value if falling_value is None else falling_value
    return rising_value, falling_value, rising_bound or falling_bound


def held_against(records, direction):
    """Return how far the input went against a code's push while the decisions still followed the code.

    A code that raises the threshold (direction 1) makes the sampler decide 0 below the threshold,
    so the result is the largest input that still gave a 0; a code that lowers it (direction -1)
    gives the smallest input that still gave a 1. The second value says what the result is:
    "beyond" where no input past it was tried, so the threshold may lie further still, "short"
    where no decision followed the code, so the result is the nearest input against it and the
    threshold lies short of it, and "within" otherwise. The first record only sets the state."""
    if direction not in (1, -1):
        raise OffsetError(f"direction {direction} is neither 1 nor -1")
    records = [(float(level), decision) for level, decision in records[1:]]
    if not records or not all(decision in (0, 1) and math.isfinite(level) for level, decision in records):
        raise OffsetError("no decisions after the first, or a garbled one")
    following = [direction * level for level, decision in records if decision == (0 if direction > 0 else 1)]
    other = [direction * level for level, decision in records if decision != (0 if direction > 0 else 1)]
    if not following:
        return direction * min(other), "short"
    value = max(following)
    return direction * value, ("beyond" if not any(level > value for level in other) else "within")


@dataclass
class Transfer:
    """The differential output of a stage against its differential input, from a DC sweep."""
    inputs: np.ndarray
    outputs: np.ndarray

    def __post_init__(self):
        self.inputs = np.asarray(self.inputs, dtype=float)
        self.outputs = np.asarray(self.outputs, dtype=float)
        if self.inputs.ndim != 1 or self.inputs.shape != self.outputs.shape or self.inputs.size < 3:
            raise OffsetError("a transfer needs at least three points of input and output")
        if not (np.all(np.isfinite(self.inputs)) and np.all(np.isfinite(self.outputs))):
            raise OffsetError("a transfer point is not a number")
        if np.any(np.diff(self.inputs) <= 0):
            raise OffsetError("transfer inputs do not rise")
        middle = np.interp(0.0, self.inputs, self.outputs)
        if not (self.inputs[0] < 0 < self.inputs[-1] and self.outputs[0] < middle < self.outputs[-1]):
            raise OffsetError("the sweep does not span zero input, or the stage's output does not rise through it")

    def __call__(self, level):
        level = np.asarray(level, dtype=float)
        if np.any(level < self.inputs[0]) or np.any(level > self.inputs[-1]):
            raise OffsetError(f"input {float(np.max(np.abs(level))):.3f} V lies outside the swept "
                              f"{self.inputs[0]:.3f} to {self.inputs[-1]:.3f} V")
        return np.interp(level, self.inputs, self.outputs)

    def referred(self, level):
        """Return the output step from zero input to level: the offset seen after this stage."""
        return float(self(level) - self(0.0))


@dataclass
class TrimModel:
    """One sampler's decision edges against trim code, from code 0 and a measured code on each side.

    The design puts 2c + 1 units more into the master's outp than into its outn at code c, so away
    from code 0 each edge moves in proportion to that count. The scale on each side comes from a
    code measured on that side, given as (code, rising, falling); a side without one borrows the
    other side's scale. A measured code with the wrong sign gives a model with the wrong sign, as
    the circuit has it. Mismatch between the DAC's own cells is not in the model."""
    zero: tuple
    negative: tuple = None
    positive: tuple = None

    def __post_init__(self):
        if self.zero is None or len(self.zero) != 2 or not all(math.isfinite(float(value)) for value in self.zero):
            raise OffsetError(f"code 0 needs a rising and a falling edge, got {self.zero}")
        self.zero = (float(self.zero[0]), float(self.zero[1]))
        if self.negative is None and self.positive is None:
            raise OffsetError("a trim model needs a measured code besides 0")
        for name, side in (("negative", -1), ("positive", 1)):
            point = getattr(self, name)
            if point is None:
                continue
            if len(point) != 3 or not all(math.isfinite(float(value)) for value in point):
                raise OffsetError(f"the {name} point needs a code, a rising and a falling edge, got {point}")
            code = int(point[0])
            if code != point[0] or code * side <= 0:
                raise OffsetError(f"the {name} point's code {point[0]} does not lie on that side of 0")
            code_bits(code)
            setattr(self, name, (code, float(point[1]), float(point[2])))

    @staticmethod
    def units(code):
        """Return the design's units into outp less outn at a code."""
        code_bits(code)
        return 2 * int(code) + 1

    def _slope(self, edge, side):
        point = self.positive if side > 0 else self.negative
        if point is None:
            point = self.negative if side > 0 else self.positive
        code, *edges = point
        return (edges[edge] - self.zero[edge]) / (self.units(code) - self.units(0))

    def threshold(self, code, edge):
        """Return the rising (edge 0) or falling (edge 1) edge at a code, as the stage input in volts."""
        step = self.units(code) - self.units(0)
        return self.zero[edge] + self._slope(edge, 1 if code >= 0 else -1) * step

    def centre(self, code):
        return 0.5 * (self.threshold(code, RISING) + self.threshold(code, FALLING))

    def decide(self, code, state, level=0.0):
        """Return the next decision at an input level, after a decision equal to state."""
        if state == 0:
            return int(level > self.threshold(code, RISING))
        return int(not level < self.threshold(code, FALLING))

    def as_dict(self):
        return {"zero": list(self.zero),
                "negative": None if self.negative is None else list(self.negative),
                "positive": None if self.positive is None else list(self.positive)}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls(data["zero"], data.get("negative"), data.get("positive"))
        except (KeyError, TypeError) as missing:
            raise OffsetError(f"trim model entry is incomplete: {missing}") from None


def centre_offset(rising, falling, transfer):
    """Return the decision offset after the stage (volts): the middle of the two edges, referred."""
    return 0.5 * (transfer.referred(rising) + transfer.referred(falling))


def largest_step(model, transfer):
    """Return the largest change of the referred offset between neighbouring codes (volts)."""
    codes = range(CODE_MIN, CODE_MAX + 1)
    centres = np.array([transfer.referred(model.centre(code)) for code in codes])
    return float(np.max(np.abs(np.diff(centres))))


def step_spread(steps):
    """Return (smallest, mean, largest, sigma over mean) of the seeds' trim steps.

    Every step must be a positive number: a trim whose step vanishes or turns over has no spread to
    speak of, and fails here."""
    steps = np.asarray(steps, dtype=float)
    if steps.size < 2 or not np.all(np.isfinite(steps)):
        raise OffsetError("a spread needs two or more steps, each a number")
    if np.any(steps <= 0):
        raise OffsetError(f"a step of {steps.min() * 1e3:.3f} mV does not move the decision the code's way")
    mean = float(np.mean(steps))
    return float(steps.min()), mean, float(steps.max()), float(np.std(steps)) / mean


def worst(values):
    """Return (index, value) of the value with the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no values, or a value that is not a number")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
