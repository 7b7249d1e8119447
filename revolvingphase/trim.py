"""Trim thresholds from a servo record."""
import math

import numpy as np


class TrimError(ValueError):
    """A servo record that cannot give a threshold: missing, garbled or never turning."""


def servo_threshold(inputs, decisions):
    """Return (threshold, hysteresis) from one servo segment, in the units of inputs.

    inputs holds the differential input at each decision and decisions the sampler's output (0 or 1).
    The servo lowers the input after a 1 and raises it after a 0, so the decisions turn over and over.
    Each turn from 0 to 1 brackets the rising threshold between two inputs, and each turn from 1 to 0
    the falling one. The threshold is the mean of the two, and the hysteresis their difference.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 3:
        raise TrimError("inputs and decisions must be records of equal length, three or more")
    if not np.all(np.isfinite(inputs)):
        raise TrimError("an input is not a finite number")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise TrimError("a decision is neither 0 nor 1")
    previous, current = decisions[:-1], decisions[1:]
    middle = (inputs[:-1] + inputs[1:]) / 2
    rising = middle[(previous == 0) & (current == 1)]
    falling = middle[(previous == 1) & (current == 0)]
    if rising.size == 0 or falling.size == 0:
        raise TrimError(f"the decisions turned {rising.size} times up and {falling.size} times down; "
                        "a threshold needs both")
    return (rising.mean() + falling.mean()) / 2, rising.mean() - falling.mean()


def step_and_reach(thresholds, lsb_codes, reach_codes):
    """Return (step per code, reach) from thresholds by code.

    The step is the threshold's slope between the two lsb_codes. The reach is the smaller of the
    thresholds at the two reach_codes, taken as distances from zero, so that it is the offset the trim
    cancels in either direction."""
    for code in (*lsb_codes, *reach_codes):
        if code not in thresholds or not math.isfinite(thresholds[code]):
            raise TrimError(f"no threshold for code {code}")
    low, high = sorted(lsb_codes)
    if low == high:
        raise TrimError("the step needs two different codes")
    step = (thresholds[high] - thresholds[low]) / (high - low)
    negative, positive = sorted(reach_codes)
    if negative >= 0 or positive < 0:
        raise TrimError("the reach needs a negative and a positive code")
    reach = min(thresholds[positive], -thresholds[negative])
    return step, reach
