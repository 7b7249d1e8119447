"""Pull-in of the proportional path"""
import math
from dataclasses import dataclass

import numpy as np

from model.eye import locking_codes
from model.lane import LaneModel

START_UI = 0.25
RING_OFFSET = 1e-3
PPM = 300.0
LIMIT_CYCLES = 1024
HOLD_CYCLES = 256
TOLERANCE_UI = 0.03
SLIP_UI = 0.25
REFERENCE_CYCLES = 768
SEED = 1
PATTERNS = ("1010", "prbs7")


@dataclass(frozen=True)
class PullIn:
    pattern: str
    start_ui: float
    ring_offset: float
    locked: bool
    pull_in_ui: float
    pull_in_ns: float
    final_phase_ui: float
    reference_phase_ui: float
    hold_span_ui: float
    errors: int
    bits: int


def data_phase(positions):
    """Return the unwrapped phase (UI) of data sampler D0 against its nearest cursor, one a ring cycle."""
    positions = np.asarray(positions, dtype=float)
    if positions.ndim != 2 or positions.shape[0] < 2 or not np.all(np.isfinite(positions)):
        raise ValueError("the trace holds no finite positions of two cycles or more")
    return np.unwrap(positions[:, 0] - np.round(positions[:, 0]), period=1.0)


def settle_index(phase, final, tolerance):
    """Return the first index from which phase stays within tolerance of final, or None."""
    outside = np.nonzero(np.abs(np.asarray(phase) - final) > tolerance)[0]
    if outside.size == 0:
        return 0
    return int(outside[-1]) + 1 if outside[-1] + 1 < len(phase) else None


def run(parameters, codes, pattern, ppm, anchor, scale, cycles, seed=SEED):
    """Run a lane at codes on pattern from D0 at anchor (UI) with the ring scaled, and return
    (times, positions, decisions, lane) one row a ring cycle."""
    lane = LaneModel(parameters.with_ring_scale(scale), seed)
    lane.set_controls(codes["band"], codes["dac"], codes["trims"], True)
    lane.anchor_position = anchor
    lane.set_line(pattern, ppm)
    lane.trace = []
    times, decisions = [], []
    for _ in range(cycles):
        times.append(lane.time)
        decisions.append(lane.cycle())
    return np.array(times), np.array(lane.trace), np.array(decisions), lane


def reference_phase(parameters, codes, pattern, ppm, seed=SEED):
    """Return D0's mean phase (UI) in lock at the codes on the pattern, with the ring unscaled."""
    _, positions, _, _ = run(parameters, codes, pattern, ppm, 0.0, 1.0, REFERENCE_CYCLES, seed)
    phase = data_phase(positions)[-HOLD_CYCLES:]
    return float(np.mean(phase) - math.floor(np.mean(phase) + 0.5))


def pull_in(parameters, pattern="prbs7", direction=1, start_ui=START_UI, ring_offset=RING_OFFSET, ppm=PPM,
            cycles=LIMIT_CYCLES, seed=SEED):
    """Start D0 start_ui late (direction 1) or early (-1) of its locked phase, with the ring
    ring_offset slow or fast so that it drifts against the pull-in, and return how long the
    proportional path takes to bring D0 into its lock band for good.

    The lock band is the mean phase of the last HOLD_CYCLES, plus and minus half the phase's span
    over them and TOLERANCE_UI. The lane counts as locked when D0 enters the band no later than
    HOLD_CYCLES before the end, spans less than SLIP_UI over the hold, lies within the band of the
    unscaled ring's lock, and decides every data bit of the hold right."""
    if direction not in (1, -1):
        raise ValueError(f"direction {direction!r} must be 1 (late) or -1 (early)")
    if not 0 < start_ui < 0.5 or not 0 <= ring_offset < 0.01 or cycles <= HOLD_CYCLES:
        raise ValueError("the start must lie within half a UI, the ring within 1 %, and the run exceed the hold")
    codes = locking_codes(parameters, ppm)
    reference = reference_phase(parameters, codes, pattern, ppm, seed)

    # Start off the lock, with the ring drifting the same way
    times, positions, decisions, lane = run(parameters, codes, pattern, ppm, reference + direction * start_ui,
                                            1 - direction * ring_offset, cycles, seed)
    phase = data_phase(positions)
    hold = phase[-HOLD_CYCLES:]
    final = float(np.mean(hold))
    span = float(np.ptp(hold))
    band = TOLERANCE_UI + span / 2
    settled = settle_index(phase, final, band)
    wrapped = final - math.floor(final + 0.5)

    # Check the data samplers' decisions over the hold against the line's bits
    data = positions[-HOLD_CYCLES:, :4]
    expected = lane.line.levels(np.round(data).astype(np.int64)) > 0
    errors = int(np.count_nonzero(decisions[-HOLD_CYCLES:, :4] != expected))
    locked = (settled is not None and settled <= cycles - HOLD_CYCLES and span < SLIP_UI
              and abs(wrapped - reference) <= band and errors == 0)
    index = settled if locked else cycles - 1
    return PullIn(pattern=pattern, start_ui=direction * start_ui, ring_offset=-direction * ring_offset,
                  locked=locked, pull_in_ui=float(positions[index, 0] - positions[0, 0]),
                  pull_in_ns=float((times[index] - times[0]) * 1e9), final_phase_ui=wrapped,
                  reference_phase_ui=reference, hold_span_ui=span, errors=errors, bits=int(expected.size))


def unlocked(pattern="prbs7", cycles=LIMIT_CYCLES):
    """Return the result of a lane that cannot run at all, counted as never locking."""
    return PullIn(pattern=pattern, start_ui=START_UI, ring_offset=-RING_OFFSET, locked=False,
                  pull_in_ui=4.0 * cycles, pull_in_ns=cycles * 0.25, final_phase_ui=float("nan"),
                  reference_phase_ui=float("nan"), hold_span_ui=float("nan"), errors=0, bits=0)


def cases(parameters, patterns=PATTERNS, **options):
    """Return the pull-in from a late and from an early start on each pattern."""
    return [pull_in(parameters, pattern, direction, **options) for pattern in patterns for direction in (1, -1)]


def slowest(results):
    """Return the case that locked last, or the first that did not lock at all."""
    if not results:
        raise ValueError("no pull-in case to take the slowest of")
    failed = [result for result in results if not result.locked]
    if failed:
        return failed[0]
    return max(results, key=lambda result: result.pull_in_ui)
