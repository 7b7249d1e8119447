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
HOLD_CYCLES = 4096
TOLERANCE_UI = 0.03
WANDER_BAND = 3.0
SLIP_UI = 0.5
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
    wander_ui: float
    band_ui: float
    crossings: int
    errors: int
    bits: int


@dataclass(frozen=True)
class Lock:
    locked: bool
    reached: object
    held_phase: float
    band: float
    crossings: int


def data_phase(positions):
    """Return the unwrapped phase (UI) of data sampler D0 against its nearest cursor, one a ring cycle."""
    positions = np.asarray(positions, dtype=float)
    if positions.ndim != 2 or positions.shape[0] < 2 or not np.all(np.isfinite(positions)):
        raise ValueError("the trace holds no finite positions of two cycles or more")
    return np.unwrap(positions[:, 0] - np.round(positions[:, 0]), period=1.0)


def reach_index(phase, target):
    """Return the first index at which phase reaches target from the side it starts on, or None."""
    phase = np.asarray(phase, dtype=float)
    side = math.copysign(1.0, phase[0] - target)
    reached = np.nonzero(side * (phase - target) <= 0)[0]
    return int(reached[0]) if reached.size else None


def count_crossings(phase, reference):
    """Return how often phase crosses half a UI from reference or from a lock point whole UI from it."""
    branch = np.floor(np.asarray(phase, dtype=float) - reference + SLIP_UI)
    return int(np.count_nonzero(np.diff(branch))) + int(branch[0] != 0)


def judge(phase, reference, wander, hold=HOLD_CYCLES):
    """Judge D0's phase trace (UI, one a ring cycle) against the reference run's lock point and wander.

    The trace is locked when it never comes half a UI from the reference, reaches its own held mean
    (the mean of the last hold cycles) at least hold cycles before the end, and that mean lies no further
    from the reference than TOLERANCE_UI plus WANDER_BAND times the reference run's wander."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size <= hold or not np.all(np.isfinite(phase)):
        raise ValueError(f"the phase trace must be {hold + 1} or more finite figures")
    if not (math.isfinite(reference) and math.isfinite(wander) and wander >= 0):
        raise ValueError(f"reference {reference!r} UI and wander {wander!r} UI must be finite, the wander not negative")
    held = float(np.mean(phase[-hold:]))
    band = TOLERANCE_UI + WANDER_BAND * wander
    crossings = count_crossings(phase, reference)
    reached = reach_index(phase, held)
    locked = (crossings == 0 and reached is not None and reached <= phase.size - hold
              and abs(held - reference) <= band)
    return Lock(locked=locked, reached=reached, held_phase=held, band=band, crossings=crossings)


def run(parameters, codes, pattern, ppm, anchor, scale, cycles, seed=SEED, proportional=True):
    """Run a lane at codes on pattern from D0 at anchor (UI) with the ring scaled, and return
    (times, positions, decisions, lane) one row a ring cycle."""
    lane = LaneModel(parameters.with_ring_scale(scale), seed)
    lane.set_controls(codes["band"], codes["dac"], codes["trims"], proportional)
    lane.anchor_position = anchor
    lane.set_line(pattern, ppm)
    lane.trace = []
    times, decisions = [], []
    for _ in range(cycles):
        times.append(lane.time)
        decisions.append(lane.cycle())
    return np.array(times), np.array(lane.trace), np.array(decisions), lane


def reference_lock(parameters, codes, pattern, ppm, seed=SEED, proportional=True):
    """Return D0's lock point and wander (UI), the mean and rms of its phase over the hold with the ring
    unscaled, from the same seed and so the same walk as the pull-in run; a lane that slips in its own
    hold has no lock point, so its wander is infinite."""
    _, positions, _, _ = run(parameters, codes, pattern, ppm, 0.0, 1.0, LIMIT_CYCLES + HOLD_CYCLES, seed, proportional)
    hold = data_phase(positions)[-HOLD_CYCLES:]
    centre = float(np.mean(hold))
    wander = float(np.std(hold)) if count_crossings(hold, centre) == 0 else math.inf
    return centre - math.floor(centre + 0.5), wander


def pull_in(parameters, pattern="prbs7", direction=1, start_ui=START_UI, ring_offset=RING_OFFSET, ppm=PPM,
            seed=SEED, proportional=True):
    """Start D0 start_ui late (direction 1) or early (-1) of its lock point, with the ring ring_offset
    slow or fast so that it drifts against the pull-in, and return how long D0 takes to reach the
    phase it then holds, and whether the lane holds it.

    The lane is locked when the phase trace passes judge against the reference run's lock point and
    wander, and every data decision of the hold matches the bit on the line."""
    if direction not in (1, -1):
        raise ValueError(f"direction {direction!r} must be 1 (late) or -1 (early)")
    if not 0 < start_ui < 0.5 or not 0 <= ring_offset < 0.01:
        raise ValueError("the start must lie within half a UI and the ring within 1 %")
    codes = locking_codes(parameters, ppm)
    reference, wander = reference_lock(parameters, codes, pattern, ppm, seed, proportional)

    # Start off the lock, with the ring drifting the same way
    start = reference + direction * start_ui
    times, positions, decisions, lane = run(parameters, codes, pattern, ppm, start, 1 - direction * ring_offset,
                                            LIMIT_CYCLES + HOLD_CYCLES, seed, proportional)
    phase = data_phase(positions)
    phase += round(start - phase[0])
    lock = judge(phase, reference, wander if math.isfinite(wander) else 0.0)

    # Check the data samplers' decisions over the hold against the line's bits
    data = positions[-HOLD_CYCLES:, :4]
    expected = lane.line.levels(np.round(data).astype(np.int64)) > 0
    errors = int(np.count_nonzero(decisions[-HOLD_CYCLES:, :4] != expected))
    locked = lock.locked and math.isfinite(wander) and errors == 0
    index = lock.reached if locked else LIMIT_CYCLES - 1
    return PullIn(pattern=pattern, start_ui=direction * start_ui, ring_offset=-direction * ring_offset,
                  locked=locked, pull_in_ui=float(positions[index, 0] - positions[0, 0]),
                  pull_in_ns=float((times[index] - times[0]) * 1e9), final_phase_ui=lock.held_phase,
                  reference_phase_ui=reference, wander_ui=wander, band_ui=lock.band, crossings=lock.crossings,
                  errors=errors, bits=int(expected.size))


def unlocked(pattern="prbs7"):
    """Return the result of a lane that cannot run at all, counted as never locking."""
    nan = float("nan")
    return PullIn(pattern=pattern, start_ui=START_UI, ring_offset=-RING_OFFSET, locked=False,
                  pull_in_ui=4.0 * LIMIT_CYCLES, pull_in_ns=LIMIT_CYCLES * 0.25, final_phase_ui=nan,
                  reference_phase_ui=nan, wander_ui=nan, band_ui=nan, crossings=0, errors=0, bits=0)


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
