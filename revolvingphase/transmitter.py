"""Bench transmitter."""
from dataclasses import dataclass

from revolvingphase import prbs

NOMINAL_UI = 62.5e-12


def unit_interval(ppm):
    """Return the transmitter's UI in seconds for a rate offset in ppm."""
    return NOMINAL_UI / (1 + ppm * 1e-6)


@dataclass(frozen=True)
class Transmission:
    positive: str
    negative: str
    sent: list
    ui: float
    prbs_first: int
    prbs_count: int
    stop: float

    @property
    def bits(self):
        return [bit for bit, _ in self.sent]

    @property
    def starts(self):
        return [start for _, start in self.sent]

    def prbs_window(self):
        """Return the start and end time of the PRBS period as sent."""
        first = self.sent[self.prbs_first][1]
        return first, first + self.prbs_count * self.ui


def pwl(points):
    """Format (time, volts) points as an ngspice PWL value with continuation lines."""
    pairs = [f"{time:.9e} {volts:.6f}" for time, volts in points]
    lines = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def transmit(common_mode, ppm=300.0, preamble_ui=160, flush_bits=64, swing=0.4, edge=20e-12,
             start=200e-12, seed=prbs.SEED):
    """Return both sides of the open-circuit transmitter and the bits it sends.

    Each side swings common_mode +- swing behind its own 50 ohm, so 0.4 V gives 800 mVppd
    into a matched 100 ohm load. Edges are linear ramps whose full 0-100 % duration is edge,
    centred on the bit boundary, so every zero crossing falls at a bit's start time.
    """
    ui = unit_interval(ppm)
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must be shorter than the UI {ui}")
    if flush_bits < 0 or start < edge / 2:
        raise ValueError("flush_bits must not be negative and the first edge must start after zero")

    # Lay out preamble, one period and the flush
    bits = prbs.preamble(preamble_ui) + prbs.prbs7(prbs.PERIOD + flush_bits, seed)
    sent = [(bit, start + index * ui) for index, bit in enumerate(bits)]

    # Ramp only where the bit changes
    level = [common_mode - swing + 2 * swing * bit for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            boundary = sent[index][1]
            points.append((boundary - edge / 2, level[index - 1]))
            points.append((boundary + edge / 2, level[index]))
    stop = start + len(bits) * ui
    points.append((stop, level[-1]))
    mirrored = [(time, 2 * common_mode - volts) for time, volts in points]

    return Transmission(positive=pwl(points), negative=pwl(mirrored), sent=sent, ui=ui,
                        prbs_first=preamble_ui, prbs_count=prbs.PERIOD, stop=stop)
