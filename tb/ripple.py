"""Supply ripple on the tracked lane"""
import math
from contextlib import contextmanager

import numpy as np

from model import eye as model_eye

RIPPLE_VPP = 0.010
PPM = 300
START_BAND = 0
RIPPLE_BITS = 100_000
RIPPLE_PERIODS = 3
SETTLE_NS = 250
MARGIN_UI = 0.3


class RippleError(ValueError):
    """A parameter set or record that a ripple case cannot judge."""


def pushing_of(parameters, frequency):
    """Return the set's supply pushing at a ripple frequency (fraction of ring frequency a volt), failing where
    the set holds no pushing table."""
    if not parameters.supply_pushing:
        raise RippleError(f"the parameter set of {parameters.corner} holds no measured supply pushing")
    return parameters.pushing(frequency)


def tracked_seconds(frequency, ui, bits=RIPPLE_BITS, periods=RIPPLE_PERIODS):
    """Return the tracked record's length: the longer of bits data decisions and periods of the ripple."""
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(ui) and ui > 0):
        raise RippleError(f"ripple at {frequency!r} Hz or a UI of {ui!r} s gives no record")
    return max(bits * ui, periods / frequency)


def start_record(lane):
    """Start recording the lane's clean sampling positions, with the decisions that precede the record."""
    lane.previous_at_trace = list(lane.previous)
    lane.trace = []


@contextmanager
def _recorded(positions, first, lane):
    # The model's eye takes its positions from a run of its own, so that run is replaced by the record
    own = model_eye.tracked_positions
    model_eye.tracked_positions = lambda *arguments, **options: (positions, first, lane)
    try:
        yield
    finally:
        model_eye.tracked_positions = own


def tracked_eye(parameters, lane, positions, first):
    """Return the model's tracked eye at 1e-12 over recorded data-sampler positions of a lane.

    positions holds one row of d0..d3 line positions (UI) a ring cycle, first the PRBS7 period's first
    bit, and the lane its thresholds and UI."""
    positions = np.asarray(positions, dtype=float)
    if positions.ndim != 2 or positions.shape[1] != 4 or positions.shape[0] < 2:
        raise RippleError(f"recorded positions of shape {positions.shape}, expected rows of four data samplers")
    if not np.all(np.isfinite(positions)) or np.any(np.diff(positions[:, 0]) <= 0):
        raise RippleError("recorded positions must be finite and rise from cycle to cycle")
    if not isinstance(first, (int, np.integer)) or first > positions[0, 0]:
        raise RippleError(f"the PRBS period's first bit {first!r} does not lie before the record")
    codes = {"band": lane.band, "dac": lane.dac, "trims": list(lane.trims)}
    with _recorded(positions, first, lane):
        return model_eye.tracked_eye(parameters, lane.ppm, codes, bits=positions.size)
